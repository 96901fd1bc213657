Bandgap, bias, DAC and pump
===========================

Mirror ratio set by finger width
--------------------------------

The first tail sink came out at 2.45 mA instead of 1.70 mA. Its diode had 4 um
fingers and the sinks 10 um fingers, and the PSP model gives narrow fingers a
noticeably higher threshold, so the width ratio was not the current ratio. Every
mirror now uses one finger width per family, and ratios are set by finger count.
Seen in a hand run of the bias at the typical corner with ideal tail sources.

Level shifter too slow for pump pulses
--------------------------------------

The first pump drove its hv NMOS switches through cross-coupled hv level
shifters to vdda. The hv PMOS pull-ups are so weak that a 1 ns up pulse left the
switch gates unchanged and a 150 ps pulse could never pass. The switches are now
hv NMOS gated directly by vddd-level drivers, which satisfies the level rules
without a shifter in the pulse path. Seen in a hand transient of the pump at the
typical corner, and in a level shifter test with 150 ps and 1 ns pulses.

Pump sense cascode in triode
----------------------------

The standing PMOS source came out 16% low because the hv PMOS placed above its
reference NMOS, gate on vss, needed more than 1 V of source-gate voltage and left
the NMOS at 0.13 V drain voltage. The reference NMOS is now protected by an hv
NMOS cascode with its gate on vdda, and the PMOS ratio absorbs the remaining
drain-voltage difference. Seen in the pump operating point at the typical corner.

Pump charge lost to common-node shift
-------------------------------------

With the pump dumps tied to vdda, up delivered 10% less charge than dn for 1 ns
pulses. The sink drain node of each steering pair settled 25 mV apart in the tail
and dump states, and that charge moved at each edge in the direction that shortens
up and lengthens dn. The dumps now go to an npn emitter a Vbe below vdda, close to
the tail level, which halved the error. About 7 fC per pulse remains, see the pump
bench.

DAC bowed by its output diode
-----------------------------

The first DAC had an integral nonlinearity of 20 LSB. At low codes its output
diode ran in weak inversion at 0.25 V drain voltage while the tail outputs sat at
0.5 V, which raised the low-code gain by more than half. A 32 LSB pedestal keeps
the diode in moderate inversion, the bias tails give up the same 75 uA, and a
source follower now lifts the diode drain above its gate. The integral
nonlinearity is 1.4 LSB. Seen in the DAC bench static sweep at the typical corner.

Fold mirror out of saturation
-----------------------------

The DAC top codes were compressed because the fold PMOS fed an hv PMOS cascode
that needed 1.2 V of source-gate voltage at 140 uA, which left the mirror with
0.3 V across it. The cascode and the fold pair were widened. Seen in the DAC
operating point at code 255, typical corner.

Operating point at the slow, cold crossing
------------------------------------------

At ss and -40 C the bias bench operating point did not converge and ngspice fell
back to an all-off state, although the transient start-up from a supply ramp
came up correctly. The benches now set a 1 TOhm shunt on every node, with which
the operating point converges at every corner tried. The level shift pull-up in
the bandgap and bias was also made stronger at the same time. Seen in the bias
bench at ss, 1.425 V, -40 C.

Pass gate overshoot at the fast corner
--------------------------------------

At ff, 1.575 V and 1.26 V, the largest sg13_lv terminal voltage in the pump bench
was 1.34 V. The small pass gate that balances the two drive paths let its output
and the nand2 output ring about 70 mV beyond the vddd rails. A pass gate three
times wider holds the overshoot to about 50 mV and the largest terminal voltage to
1.31 V. Seen in the pump bench at the fast corner.
