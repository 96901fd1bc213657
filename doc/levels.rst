Nets between blocks
===================

Supplies are vdda (1.5 V, analog), vddd (1.2 V, logic) and vss, each +-5%.
Levels below are at the typical corner, mid band and mid DAC code, 3.2 GHz,
from the block benches on the schematics. Currents named "sink" are pulled out
of the named pin by the block that drives it.

Subcircuit ports
----------------

Every block is one file ``circuits/NAME.spice`` holding ``.subckt NAME``
with exactly these ports, in this order.

=========== ==================================================================================
Block       Ports
=========== ==================================================================================
bandgap     pd vbg vdda vss
bias        pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda vss
ring        tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda vss
replica     tailr vpl ib_sw ib_amp vdda vss
pump        up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd vss
dac         d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd vss
pfd         ref fb rst_n up dn up_first dn_logic vddd vss
bbpd        ref fb early vddd vss
div2        ckp ckn d2p d2n ib_div vdda vss
cml2cmos    d2p d2n ck vdda vddd vss
prescaler   ck mc pck vddd vss
swallow     pck r0 r1 mc fb vddd vss
outbuf      bufp bufn en outp outn ib_buf vdda vddd vss
=========== ==================================================================================

Net levels
----------

=================== ========= ============================== ======================================
Net                 Domain    DC level and swing             Notes
=================== ========= ============================== ======================================
tail0..2            vdda      0.45 to 0.6 V, 2.0 mA sink     common emitters of each ring stage;
                                                             sinks: bias 1.625 mA, DAC 0.075 to
                                                             0.67 mA (a 32-LSB pedestal), pump
                                                             +-alpha times the sum
tailr               vdda      same as tail0, quarter current replica stage tail, every sink / 4
vpl                 vdda      0.3 to 0.7 V                   PMOS load gates, driven by the replica
ckp/ckn, bufp/bufn  vdda      1.23 to 1.45 V, 0.18 to 0.21   ring outputs at speed (ring bench,
                              V single-ended swing           tt); the replica holds 0.4 V at DC
ib_sw               vdda      ~1.2 V, 100 uA sink            swing reference current into replica
ib_amp, ib_div,     vdda      0.5 to 0.9 V, 50 uA sink each  into a diode-connected PMOS in the
ib_buf                                                       consuming block (ib_buf 0.68 V)
ib_dac, ib_pump     vdda      about vdda-0.7 V, 20 uA and    reference currents of the DAC and
                              33.7 uA sink                   the pump
idac_ref            vdda      1/48 of a DAC tail, sink       lets the pump copy the total tail
                                                             current (bias + DAC)
vbg                 vdda      0.81 V                         bandgap voltage into bias
d2p/d2n             vdda      CML, 0.28 V swing, 1.6 GHz     divide-by-2 output
ck, pck, fb, mc     vddd      0 to vddd                      CMOS, 1.6 GHz, 0.53 to 0.8 GHz, 100 MHz
ref                 vddd      0 to vddd                      100 MHz reference
pump_up, pump_dn    vddd      0 to vddd                      PFD outputs into the pump (the
                                                             pfd's and the pump's up and dn)
up_first, dn        vddd      0 to vddd                      PFD outputs to the logic, top-level
                                                             ports (dn is pump_dn behind the
                                                             PFD's tap buffer, dn_logic)
early               vddd      0 to vddd                      BBPD decision, 1 when fb led ref
d0..d7, b0..b4,     vddd      0 to vddd, static or 100 MHz   DSM code, band, pump ratio and enable
a0..a2, pump_en,                                             from the logic
r0, r1, en, pd,
rst_n
outp/outn           vdda      CML, 0.3 V single-ended swing  into the next stage
=================== ========= ============================== ======================================

Bias settling
-------------

The bias has five filtered nodes, and the replica adds a sixth. In a deck started
from its operating point every one of them is settled at time zero, so only two
events move them: pd falling, which restarts the bandgap and everything behind it,
and the ring starting to oscillate. When the ring leaves its static state the
average level of its tails shifts by 7 to 60 mV, depending on how the deck starts
it, and that step reaches every gate whose drain sits on a tail.

After pd falls, three things would hold the bias back: the bandgap filter
(260 kOhm, 2.4 pF) charged from vbg, the reference amplifier's output o, which
sits at vdda in power-down and must then move about 0.85 V with the 12 pF noise
filter behind xrot, and the hv group's 100 kOhm filter. We start all of them
quickly with a start-up window in the bias. The power-down level shifter's run
node drives two RC delays (260 kOhm with 1.9 pF, then 200 kOhm with 1.35 pF), and
two NOR gates turn them into two windows that open when pd falls and close
about 0.5 us (wa) and 0.8 us (wl) later at tt. Both are low in power-down and in
the operating point, and the gates draw no current once they have closed.

While wa is high, a 4.5 kOhm resistor adds some tens of uA to the amplifier's
5 uA tail, xrot is bypassed, and an hv PMOS diode with a sink behind it pulls ot down from vdda while
the bandgap starts, and it fades as ot nears its final level. The amplifier
finishes the approach. wl
bypasses xrf and xrhf, and it keeps a small switch across xrot for another
0.3 us, so the amplifier settles at its normal tail with both filter nodes
still joined before they separate. The bandgap's output stage is eight core
units wide (43 uA), which gives vbg a source of about 6 kOhm, so vbg and the
filter capacitor reach 0.05% within 0.44 to 0.73 us. In normal operation every
filter has its own corner (xrf and xcf at 250 kHz, xrot and xcot near 0.7 MHz).

The lv bypass switches never see more than 1.1 V. Their gates are held at 0 in
power-down, where vbgf and gh sit at 0, and the two switches across xrot take
their gates from ot one hv PMOS threshold down while ot starts from vdda.

=========== ============================== ======== ======== ======== ========
Node        Filter                         tt       slow     fast     Band
=========== ============================== ======== ======== ======== ========
vbgf        260 kOhm, 2.4 pF               0.53 us  0.73 us  0.44 us  0.05%
o           0.6 pF dominant pole           0.91 us  1.87 us  0.98 us  50 uV
ot          20 kOhm, 12 pF                 1.22 us  2.48 us  1.52 us  50 uV
gt          160 uA diode, no filter        0.56 us  1.46 us  1.00 us  50 uV
gr          replica group diode            1.07 us  2.09 us  1.39 us  50 uV
gh          100 kOhm, 1.35 pF and gates    0.95 us  1.08 us  0.63 us  50 uV
=========== ============================== ======== ======== ======== ========

The figures are the time from pd falling to the last moment outside the band
(core bias bench, schematic, pd high from 25 to 30 us after the supply ramp, runs
at tt, slow and fast). A band of 50 uV at gt is about 0.05% of the tail current.
At ot the same band is tighter, since 1 mV there moves the tails by about 0.25%.

The tails themselves, from the same runs:

=========================== ============= ============= =============
Figure                      tt            slow          fast
=========================== ============= ============= =============
tail0 within 1%             0.43 us       0.63 us       0.46 us
tail0 within 0.1%           0.54 us       1.08 us       0.93 us
tail0 within 0.05%          0.83 us       1.50 us       1.14 us
tailr within 1%             0.44 us       0.64 us       0.47 us
tailr within 0.1%           0.54 us       1.12 us       0.95 us
tailr within 0.05%          0.59 us       1.54 us       1.16 us
tail0 at 0.5 / 1.0 us       100.60 /      89.60 /       99.35 /
                            99.98%        99.91%        99.92%
tail0 at 1.5 / 2.0 us       100.00 /      99.95 /       99.99 /
                            100.00%       99.98%        100.00%
tailr at 0.5 / 1.0 us       100.71 /      88.24 /       99.29 /
                            99.97%        99.90%        99.92%
=========================== ============= ============= =============

A share is the current over its value 14.9 us after pd falls. At tt the tails
overshoot by 0.6 to 0.7% while wa is high, because the boosted amplifier has a
smaller offset than at its normal tail. At slow the amplifier approaches last,
so the tails reach 1% only at 0.63 us, and the 0.05% band takes 1.5 us. The
replica's ref (10 kOhm, 16 pF) has not been run again with this bias.

At the ring start the tail sink gate gt is the node that matters, because the
frequency moves by about 0.8% for each mV on gt. It is driven by its mirror diode
with no series resistor, so a kick through the sinks' gate-drain capacitance
decays with about 450 Ohm times the gate capacitance. The DAC's own 10 MHz filter
and the replica's vpl move as well and take longer.

=========== ============== ================================ ==========================================
Node        Peak shift     Back within band                 Run
=========== ============== ================================ ==========================================
gt          0.45 mV        6 ns (50 uV)                     drift deck from its operating point, tt
gd (DAC)    0.59 mV        28 ns (50 uV)                    same run
vpl         1.9 mV         22 ns (100 uV)                   same run
=========== ============== ================================ ==========================================

The drift bench (``make drift``) runs the ring with its bias, replica, DAC, pump
(pump_en low), divider and buffer for 1.5 us from the operating point and prints
the frequency of every 10 ns window. Its short reading is taken as the ring bench
takes it, over ten periods once the swing holds within 2% over five. The settled
frequency is the mean of the last 100 ns. The short reading sits high while the
DAC filter and vpl recover, and at fast the swing settles within 2 ns, well before
them. A reading taken 40 ns or more after the start is within 0.05% of the settled
frequency at every corner run, and from 1 us on the ring holds within 0.001%.

=========== ========= ============ ========== ============= ============== ============ =======
Corner      Band,     Settled      Short      Short vs      First window   Largest      CPU
            code      frequency    reading    settled       (10 to 20 ns)  after 1 us   minutes
=========== ========= ============ ========== ============= ============== ============ =======
tt          21, 140   3.3225 GHz   at 3.2 ns  +0.213%       +0.041%        -0.0001%     75
slow        8, 140    4.0032 GHz   at 5.5 ns  +0.055%       +0.011%        -0.0001%     61
fast        21, 140   3.5741 GHz   at 1.8 ns  +1.245%       +0.260%        -0.0005%     95
=========== ========= ============ ========== ============= ============== ============ =======

At slow the first ring does not oscillate at band 21, so band 8 was run. The tt
and fast runs went through ``make drift``, the slow run was the same deck by hand
with the corner's models. The tt and slow runs had the first ring, replica and
divide-by-2, and the fast run an intermediate version of the re-sized ones. At
fast the sink gate settles 1.3 mV below its operating point within 10 ns of the
start and stays there, which the other runs do not show and which is not
explained yet. All figures are from the schematic.
