Design failures
===============

Each entry is a design or bench failure met while bringing up a block or the
loop, with its cause, the fix, and the run that showed it. Every run named here
was a schematic run.

Oscillator and replica
----------------------

Single-ended band switches starved the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bank switched every cap_cmim bit to vss through its own sg13_hv_nmos.
With a 1.2 V gate the switch resistance times the bit capacitance came to about
15 ps, and with all bits on the ring either stopped or ran at 4.4 GHz with 62 mV
of swing instead of near 2.5 GHz. Each bit now switches a pair of caps between
the two outputs of a stage, so each side sees half the switch resistance, and
the switch widths were sized for about 10 ps a side.

Shown by a hand run of the ring with an ideal vpl source at codes 0 and 31
(schematic, typical corner).

Replica output stage could not pull vpl down fast enough
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 50 uA output tail and a 24 kOhm pull-up on vpl, a 13% tail-current step
took 2.8 ns to settle within 3 mV. The stage sat at about 75% steering, which
left only 13 uA to discharge the load gates. The tail was raised to 150 uA with
an 8 kOhm pull-up, so the floor of vpl stays 1.2 V below vdda, and the step now
settles in 0.8 ns.

Shown by a hand run of ring and replica with a 13% step on every tail for 4 ns
(schematic, typical corner).

Bias mirror noise reached vpl
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output stage runs unbalanced, so noise on its tail current goes straight to
vpl. The 50 uA mirror and the tail device added about 10 nV/rtHz at the
amplifier input at 10 MHz. An RC filter (50 kOhm, 4 pF) now sits between the
mirror diode and the tail gates, and the mirror devices use L=1u, which brings
the amplifier alone to about 3.7 nV/rtHz.

Shown by .noise of the replica loop opened at the replica load gate
(schematic, typical corner).

Ring bench measure failed after a band change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench sets each transient from the period measured in the run before. Moving
from the greatest DAC current of one band to the least of the next made the
stop time too short, so the tenth rising crossing was not found and the band
was lost. The stop time now covers 16 periods of the previous run, and a failed
measure is counted and suppresses the figures.

Shown by a trial of the ring bench on bands 0 and 1 (schematic, typical corner).

Bandgap, bias, DAC and pump
---------------------------

Mirror ratio set by finger width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tail sink came out at 2.45 mA instead of 1.70 mA. Its diode had 4 um
fingers and the sinks 10 um fingers, and the PSP model gives narrow fingers a
noticeably higher threshold, so the width ratio was not the current ratio. Every
mirror now uses one finger width per family, and ratios are set by finger count.
Seen in a hand run of the bias at the typical corner with ideal tail sources.

Level shifter too slow for pump pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pump drove its hv NMOS switches through cross-coupled hv level
shifters to vdda. The hv PMOS pull-ups are so weak that a 1 ns up pulse left the
switch gates unchanged and a 150 ps pulse could never pass. The switches are now
hv NMOS gated directly by vddd-level drivers, which satisfies the level rules
without a shifter in the pulse path. Seen in a hand transient of the pump at the
typical corner, and in a level shifter test with 150 ps and 1 ns pulses.

Pump sense cascode in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The standing PMOS source came out 16% low because the hv PMOS placed above its
reference NMOS, gate on vss, needed more than 1 V of source-gate voltage and left
the NMOS at 0.13 V drain voltage. The reference NMOS is now protected by an hv
NMOS cascode with its gate on vdda, and the PMOS ratio absorbs the remaining
drain-voltage difference. Seen in the pump operating point at the typical corner.

Pump charge lost to common-node shift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pump dumps tied to vdda, up delivered 10% less charge than dn for 1 ns
pulses. The sink drain node of each steering pair settled 25 mV apart in the tail
and dump states, and that charge moved at each edge in the direction that shortens
up and lengthens dn. The dumps now go to an npn emitter a Vbe below vdda, close to
the tail level, which halved the error. About 7 fC per pulse remains, see the pump
bench.

DAC bowed by its output diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DAC had an integral nonlinearity of 20 LSB. At low codes its output
diode ran in weak inversion at 0.25 V drain voltage while the tail outputs sat at
0.5 V, which raised the low-code gain by more than half. A 32 LSB pedestal keeps
the diode in moderate inversion, the bias tails give up the same 75 uA, and a
source follower now lifts the diode drain above its gate. The integral
nonlinearity is 1.4 LSB. Seen in the DAC bench static sweep at the typical corner.

Fold mirror out of saturation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC top codes were compressed because the fold PMOS fed an hv PMOS cascode
that needed 1.2 V of source-gate voltage at 140 uA, which left the mirror with
0.3 V across it. The cascode and the fold pair were widened. Seen in the DAC
operating point at code 255, typical corner.

Operating point at the slow, cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and -40 C the bias bench operating point did not converge and ngspice fell
back to an all-off state, although the transient start-up from a supply ramp
came up correctly. The benches now set a 1 TOhm shunt on every node, with which
the operating point converges at every corner tried. The level shift pull-up in
the bandgap and bias was also made stronger at the same time. Seen in the bias
bench at ss, 1.425 V, -40 C.

Pass gate overshoot at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 1.575 V and 1.26 V, the largest sg13_lv terminal voltage in the pump bench
was 1.34 V. The small pass gate that balances the two drive paths let its output
and the nand2 output ring about 70 mV beyond the vddd rails. A pass gate three
times wider holds the overshoot to about 50 mV and the largest terminal voltage to
1.31 V. Seen in the pump bench at the fast corner.

Detectors
---------

Plain delayed reset gave a 500 ps overlap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first PFD reset its two sg13g2_dfrbp_1 flops through a NAND, two inverters
and an AND, and took up and dn straight from the flop outputs. The flop needs
about 300 ps from RESET_B to Q, so up and dn overlapped for 500 ps at zero
offset instead of about 150 ps. The outputs are now gated by the delayed reset
itself through an AND each, with four inverters in the chain, and the overlap
came to 170 ps on up and 166 ps on dn.

Shown by a hand run of the sweep deck with the first PFD at zero offset, and by
the pfd_sweep bench for the figure after the fix (schematic, typical corner).

A 170 ps overlap left a dead zone in the pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pump on up and dn, the net charge stayed within 1 fC for every offset
from -16 ps to +16 ps. The pump's switch drivers shortened a 176 ps up pulse to
53 ps at the switch gates, and a 165 ps dn pulse lifted its switch gate to
0.34 V only. The reset chain was lengthened to eight inverters, which sets the
overlap near 280 ps, and both switch gates then reach the full 1.2 V with
widths within 7 ps of the PFD pulses. The longer overlap raises the charge
that the mismatch of the pump's up and dn currents leaves at zero offset in
proportion.

Shown by the detector bench and a hand run of it at offsets of -16, 0 and
+16 ps, both with the pump (schematic, typical corner).

First-edge flag from up and dn inherits the blind zone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flag was a kit flop clocked by dn that sampled up. A ref edge that
arrives while the phase flops are being reset is lost, so with fb about a
period late the PFD pairs each fb edge with the next ref edge and reports the
wrong order. With the plain delayed reset the flag was wrong at +9.0, +9.5,
+9.7 and +9.9 ns and at -9.7 ns. The flag now counts edges in its own toggle
flops, as in the next entry. The pump outputs keep the blind zone, which the
pfd_sweep bench reports as pump_sign_errors.

Shown by the pfd_sweep bench run with the first PFD at six offsets (schematic,
typical corner).

Toggle parity sampled by kit flops depended on the edge direction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flag was then taken from toggle flops on ref and fb that only rst_n
clears, with a kit flop sampling the ref toggle at each fb toggle. The
aperture of a kit flop differs by about 60 ps between a rising and a falling D,
and near zero and near a full period the ref toggle moves in opposite
directions. The flag flipped at +16 ps and +13 ps of offset near zero but at
-46 ps and +79 ps from a full period, so an offset 30 ps short of a period read
the wrong sign. Each toggle now has a twin flop that holds its previous state,
and a sense amplifier compares the complementary pair at each fb toggle, so
both directions see the same crossing. The four apertures then lay between
-5 ps and +3 ps.

Shown by a hand bisection deck of the PFD and BBPD at the first, second and
third edge pairs near zero and near one period (schematic, typical corner).

Sense amplifier against a mid-rail reference decided too late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first BBPD compared fb with a 0.5 V reference from a self-biased inverter.
With the reference transistor barely above threshold the latch resolved up to
340 ps after the clock, and fb still won when it arrived 100 ps after ref. The
sense pair now takes fb and its complement from the data buffer chain, which
decides within about 70 ps of the clock. The data chain was then lengthened to
six inverters and a cap_cmim trim was placed on the clock buffer to bring the
decision onto the zero net charge point of PFD and pump.

Shown by a hand run of the BBPD alone with kit inverter drivers, offsets from
-100 ps to +200 ps (schematic, typical corner).

Coarse time steps moved the edges by several picoseconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 50 ps step limit and default tolerances over 22 ns runs, the PFD's
output edges moved by up to 5 ps from one offset to the next and the net
charge was not monotonic in the offset. The benches now set trtol=1 and
measure one edge pair shortly after reset release, and the edge times then
agreed within 1 ps with a run at a 5 ps step limit.

Shown by hand runs of the detector bench with a stand-in load for the pump at
offsets of 0, 4 ps and 8 ps (schematic, typical corner).

Feedback divider
----------------

Converter dummy input below ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first converter balanced the divider outputs with a dummy gate load on d2n whose input was
tied to vss through a resistor. The coupled swing then took that input to -0.19 V, and the dummy
PMOS saw 1.39 V from gate to source. The dummy is now a copy of the self-biased first stage, so
its input sits near vddd/2 like the real one.

Run: divider bench at tt, schematic, hand run.

Prescaler stack nodes kicked beyond the rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first TSPC prescaler the clocked devices sat next to the dynamic nodes. Clock edges pushed
a1 to -0.28 V and q2 to 1.46 V, so 1.48 V appeared across sg13_lv devices on a 1.2 V supply. The
clocked devices now sit at the rail end of each stack, the clocked NMOS is half the width of the
data NMOS above it, and the dynamic nodes carry their wire loads, which brought the figure to
1.38 V. Moving the clocked NMOS to the output end instead made it worse (1.49 V). The remaining
kicks land on the floating nodes between stacked devices and still exceed 1.32 V at tt and ff.

Run: divider bench at tt, schematic, hand runs with a per-pair printout.

Modulus control too late
~~~~~~~~~~~~~~~~~~~~~~~~

mc was first decoded from the counter flops through an a22oi and a nor2. The prescaler reads mc
about two input periods after its output edge, and with the flop delay and the two gates mc fell
too late, so one extra divide-by-3 cycle gave 17 instead of 16 at 3.35 GHz (tt) and 2.6 GHz (ss)
into the prescaler. mc is now decoded one state ahead and registered in a fifth kit flop, and the
pck buffer is stronger. The prescaler with the counter then divided correctly up to 3.6 GHz at tt
and 2.6 GHz at ss.

Run: prescaler and swallow driven through kit inverters at tt and ss, schematic, hand runs.

Slow corner lost its 2.6 GHz point again
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the divider tails were given the finger width of their reference diode, the converter
output edges moved a little and the chain divided by 36 instead of 32 at 5.2 GHz (ss). The margin
on the mc path was only one gate delay. The mc flop is now the double-drive kit flop, the q2b and
mc PMOS are narrower to lighten mc, and the q1 pull-up is wider. The chain divides by 32 at
5.2 GHz again and fails at 5.6 GHz (ss), so the margin is still small.

Run: divider bench at ss, schematic, hand runs (sweep points 5.2 and 5.6 GHz).

Ratio measured during counter recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first frequency sweep measured fb over the first period after 6 ns. At the slow corner and
2.2 GHz the counter was still leaving its power-up state then, and the bench printed a ratio of
20. The bench now measures the last whole fb period of each run, and a hand run from the state
1001 showed fb periodic from its third edge.

Run: divider bench at ss, schematic, hand run (sweep point 2.2 GHz).

Divide-by-2 free-running on the real ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divide-by-2 was sized for a 0.3 V clock, but the ring swings about 90 mV a side. Coupled
straight onto the tail gates, that swing could not pull the latches off their own oscillation
near 4.8 GHz, so at 3.3 GHz (tt) the outputs ran free and the ratio was 0.69. The ring now drives
one npn13G2 pair at 0.4 mA with resistive loads, and its 0.3 V outputs are coupled to the tails
instead. The ratio is 2 at both ring points at tt and ff, and the converter duty at the top point
rose from 35% to 46% at tt.

Run: divider and ring bench at tt and ff, schematic, hand runs.

Output buffer
-------------

Coupled clock gates started off centre
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first buffer bench drove the clock from a pulse source, which starts at its low level, so
the operating point charged the coupling caps in the buffer with the full clock offset. The
NMOS clock pairs then switched off centre until the gate bias had settled, with a time constant
of about 12 ns, and low output pulses fell to 23% of a period in the first enable burst. The
bench clock now starts at its common mode on a repeating PWL source, and the gate bias
resistors were halved to 10k.

Run: buffer bench at tt, schematic, hand run (min_pulse_pct 22.9).

Tail mirror off its ratio
~~~~~~~~~~~~~~~~~~~~~~~~~

The output tail was drawn with 13 um fingers and copied a diode with a single 4 um finger. The
different finger width most likely moved the threshold, and the tail gave 1.56 mA where 1.3 mA
was meant, so the buffer drew 4.05 mA from vdda (6.1 mW). The diode and every tail source now
use 2 um fingers, and the output tail was sized from the measured current.

Run: operating point of outbuf at tt, schematic, hand run.

Output clock pair steered only in part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.8 mA in the clock receiver and 17 um coupling caps, the output clock pair saw 0.18 V at
its gates and left about a tenth of its current on the wrong side. The enabled output swung
0.225 V instead of 0.3 V. The receiver now runs at 1 mA, the coupling caps are 22 um square and
the clock pair is 60 um wide.

Run: buffer bench at tt, schematic, hand run (swing_v 0.225).

Level shifter kicked above vdda
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hv NMOS pair of the enable level shifter was widened to 10 um for tail headroom at the slow
corner. Its gate to drain capacitance then kicked the 6k loads 0.15 V above vdda on each enable
edge, and the first master latch saw 0.48 V of forward base to collector bias with 0.16 V
across collector and emitter. The pair went back to 4 um and each shifter output got a 40 fF
cap_cmim to vdda, which holds the kick near 20 mV.

Run: buffer bench at ss (1.425 V, 125 C), schematic, hand run of the first 20 ns with the HBT
node voltages logged.

Loop bring-up
-------------

Behavioural PFD ignored its reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first behavioural loop held the pump off for 60 ns, but the stand-in PFD
did not use rst_n, so dn was still high from the last feedback edge when the
pump opened. The first reference edge then cleared the state, and the loop saw
a lead of 8.5 ns where the step was a lag of 1.5 ns and slowed the ring for a
whole cycle. The stand-in now clears both flops on rst_n, as the transistor PFD
does, and the bench releases rst_n 2 ns before the pump opens.

Run: behavioural loop bench at typical (fb drifted from 1.5 ns late to 0.8 ns early in 20 cycles).

DAC started from an unknown code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The integral path's outputs were unknown at the operating point, so the DAC
filter started far from the preset and settled over 80 ns, well into the closed
loop. The bench wrapper of the logic now drives the preset code until the word
is loaded on the second feedback edge, and the loop closes at 60 ns, after
about four filter time constants.

Run: behavioural loop bench at typical (DAC filter at 93 LSB 30 ns into a run preset to 115).

Time step collapsed at source corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs stopped with "timestep too small" at the bench supply, first at the
corners of pulse and pwl sources, then at edges of kit cells driven from the
bridges. Gear integration cleared the source corners but not the rest. The
bench sources are now smooth functions of time (tanh steps and a tanh-squared
sine for the reference) with no breakpoints, the code bits reach the DAC
through 500 ohm rather than kit buffers, and the logic takes the reference from
the source side.

Run: behavioural and part-transistor loop benches at typical (failures at 60, 240, 260 and 445 ns).

Operating point of the whole deck failed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole deck found no operating point, with the npn self-heating model
receiving NaN during source stepping. Without the prescaler it converged. The
converter's self-biased inverters put the prescaler clock at the TSPC's trip
point, where the dynamic stages have no stable DC state. The bench now holds the
prescaler clock low for the operating point with an initial condition, which
is released at the first time step.

Run: operating point of the whole transistor deck at typical, and the same deck with blocks removed one at a time.

Divider miscounted the real ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole-deck lock run never locked: the ring ran at 3.2 to 3.47 GHz
while fb came every 10.6 to 11.8 ns, so the divider was dividing by about 36.
The divide-by-2 had been designed for a 0.3 V clock, and the ring swings only
about 90 mV a side at 3.2 GHz, so its latches free-ran. The divide-by-2 now has
an npn input amplifier, and a bench that drives it from the ring itself shows a
ratio of exactly 2 at typical and fast.

Run: whole-deck lock run at typical by hand, and the ring-driven divider bench at tt, ss and ff.

Bandgap fell into its dead state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Some ring runs of the preset search, one mismatch sample of the ring bench and
one of the detector bench found no operating point: the npn self-heating model
received NaN and the bandgap sat at zero current. A nodeset on vbg fixed the ring
runs but broke the whole deck's operating point, which converged again with
noopiter. The benches now start Newton with noopiter and the nodeset, and the
loop bench tries the other ways in turn when a deck finds no operating point.

Run: ring run at band 21, code 192 (typical), ring bench sample 5 and detector bench sample 6 in the sign-off run, whole-deck operating point by hand.

Slow-corner ring dies in the slower bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow (ss, 1.425 V, 125 C) the ring does not sustain oscillation at band 21
and slower: the start-up ringing decays from 6.5 mV to 0.9 mV in 14 ns, and
the first ring bench measured that ring-down as a frequency. The bench now
counts a point only when the swing over its last three periods is 20 mV or
more, and the loop bench refuses a ring-down the same way. The ring itself is
not fixed yet: the slow corner needs more loop gain at low tail current.

Run: ring bench at slow in the sign-off run, and the ring-driven divider bench at ss.

Whole-deck loop does not hold lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the divider fixed, the typical-corner lock run pulls a 959 ps step
through zero in 12 cycles, but the ring then stays 0.3 to 0.8% fast and fb
drifts on to 1.6 ns early. A static dn slows the ring by 10% in a ring run, so
the suspects are the dn path between the PFD and the pump's tails in the loop
(pulse shaping of the drivers, the gating by pump_en) and the reset overlap
leaving a net up charge. Not fixed yet.

Run: loop bench at typical by hand (phase error 1607 ps, static offset -1232 ps).
