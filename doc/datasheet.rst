Nilpace datasheet
=================

Nilpace multiplies a 100 MHz reference by N = 28, 30 or 32 on IHP SG13G2. Its
proportional path is a tri-state PFD driving a charge pump straight into the
tails of a three-stage npn13G2 CML ring, with the pump current mirrored from
the total tail current, so the phase correction per cycle (alpha times gamma)
is set by a current ratio. Its integral path is an edge-arbiter BBPD, a
22-bit integral word updated once per reference cycle, a MASH 1-1 modulator and
an 8-bit current DAC, RC filtered near 10 MHz, into the same tails.

Ports
-----

============== ========== ============ ===========================================
Port           Direction  Level        Description
============== ========== ============ ===========================================
vdda           supply     1.5 V +-5%   analog supply
vddd           supply     1.2 V +-5%   logic supply
vss            supply     0            ground
pd             in         vddd CMOS    power-down of bandgap and bias
rst_n          in         vddd CMOS    clears the PFD
ref            in         vddd CMOS    100 MHz reference
fb             out        vddd CMOS    divided feedback clock, the logic's clock
early          out        vddd CMOS    BBPD decision, 1 when fb led ref
up_first       out        vddd CMOS    PFD first-edge flag, 1 when ref came first
d0..d7         in         vddd CMOS    DAC code from the modulator
b0..b4         in         vddd CMOS    band, 0 is the fastest band
a0..a2         in         vddd CMOS    pump ratio alpha, 0.062 to 0.167 in 8 steps
pump_en        in         vddd CMOS    enables the pump
r0, r1         in         vddd CMOS    feedback ratio: 00 N = 28, 01 N = 30, 10 N = 32
en             in         vddd CMOS    output enable, glitch free
outp, outn     out        CML, vdda    output clock
============== ========== ============ ===========================================

The logic drives d0..d7, b0..b4, a0..a2, pump_en and r0, r1. Its own ports,
the register map and the start-up sequence that a PHY integrator follows are
in doc/logic.rst. In the lock runs the integral path runs in Icarus through
d_cosim and the static controls come from the bench.

Block figures
-------------

The rows below come from the block benches on the present circuits: the
full-size replica, its sink and the swing reference on their own bias diode,
and the DAC and pump mirrors with source resistors, with the pump's standing
source at 37 units (Design failures, Pump standing source 9% under the dn
sink). The core bias, DAC and pump benches and the replica loop bench are not
configured in sign-off, so they were run by hand with the corner header that
``signoff sim`` writes and the cells of circuits/ (the replica loop bench with
the extracted ring of ``make extract``). The tail headroom and pulse benches
ran through ``signoff sim`` on the extracted ring. Every other block is its
schematic. The core benches hold the tails at 0.5 V with ideal sources. Slow
is ss at 1.425 V and 125 C with wcs passives, and fast is ff at 1.575 V and
-40 C with bcs passives.

Bias, from the core bias bench:

========================================= ============= ============= =============
Figure                                    tt            slow          fast
========================================= ============= ============= =============
Bandgap output                            0.813 V       0.815 V       0.807 V
Bias settled after pd falls               5.9 to 7.5 us 7.2 to 9.4 us 4.9 to 6.2 us
Ring tail, tail at 0.4 / 0.5 / 0.6 V      1.499 / 1.593 1.331 / 1.408 1.683 / 1.792
                                          / 1.681 mA    / 1.480 mA    / 1.894 mA
tailr, tail at 0.4 / 0.5 / 0.6 V          1.534 / 1.562 1.349 / 1.376 1.719 / 1.749
                                          / 1.587 mA    / 1.399 mA    / 1.775 mA
tailr over a ring tail, both at 0.5 V     0.980         0.977         0.976
ib_sw, and its drop on the 515 Ohm load   783 uA,       676 uA,       891 uA,
                                          0.402 V       0.385 V       0.413 V
ib_amp                                    48.8 uA       41.8 uA       55.8 uA
ib_dac                                    19.1 uA       16.3 uA       21.9 uA
ib_pump                                   33.2 uA       28.3 uA       39.3 uA
ib_div, ib_buf                            49.9 uA       43.5 uA       56.4 uA
tail0, tailr in power-down                0.10, 0.38 uA 1.37, 4.69 uA 0.01, 0.05 uA
Largest sg13_lv voltage, pd included      1.155 V       1.094 V       1.242 V
========================================= ============= ============= =============

The settling figure is the last node (vbgf, o, ot, gt, gr, gh) to come within
its band after pd falls. The replica group (gr) runs 2 to 5% under its
resistor ratios, and tailr sits 2% under a ring tail at the same drain
voltage. The replica's emitter sits about 0.1 V above the ring's tails (0.51
against 0.39 to 0.41 V at the lowest points of the headroom run), and with
tailr at 0.6 V against a ring tail at 0.5 V the two agree within 0.4% at tt.
ib_dac is 4.6% under its 20 uA at tt (Design failures, Replica group sinks
under their ratios).

DAC, from the core DAC bench, and pump, from the core pump bench:

========================================= ============= ============= =============
Figure                                    tt            slow          fast
========================================= ============= ============= =============
DAC current into a tail, codes 0 / 128    72.6 / 352.6  not read      91.3 / 446.3
/ 255                                     / 584.9 uA                  / 748.3 uA
DAC LSB                                   2.01 uA       not read      2.58 uA
DAC DNL                                   -0.28 to      not read      -0.20 to
                                          +0.12 LSB                   +0.11 LSB
DAC INL                                   11.7 LSB      not read      9.9 LSB
DAC monotonic, tailr step over a tail's   yes, 1.000    not read      yes, 1.000
DAC step 128 to 0, 10 to 90% time         96 ns         136 ns        71 ns
DAC filter corner from the 63% point      2.25 MHz      1.60 MHz      3.00 MHz
DAC largest sg13_lv voltage               1.116 V       1.029 V       1.121 V
Pump alpha, codes 0 to 7                  0.062 to      0.058 to      0.070 to
                                          0.168         0.148         0.189
Pump tailr over tail0, every code         1.000         1.000         1.000
Pump idle current drawn from each tail    6.0 uA        2.6 uA        2.4 uA
Pump up/dn mismatch, 1 / 0.5 / 0.2 ns,    -3.9 / -7.4 / -9.5 / -18.5%  -3.1 / -5.6 /
alpha code 6                              -13.5%        / no charge   -12.1%
Pump up and dn current, alpha code 6      298, 299 uA   234, 232 uA   385, 387 uA
Pump largest sg13_lv voltage              1.252 V       1.186 V       1.314 V
========================================= ============= ============= =============

The DAC misses its old figures (2.33 uA LSB, 1.4 LSB INL, 10.5 MHz) because of
the new source resistors. The 80 uA reference PMOS runs in triode and gives 71
uA at tt, and the fold diode's resistor pulls the unit cells' drains down by
0.48 V over the codes, which bows the transfer. With the fold pair on vdda and
everything else unchanged, a hand run at tt gives INL 1.27 LSB. The 8.9 pF
filter capacitor is discharged by the follower's 9 uA bias when the code
falls, so a large step is slew-limited. At slow the transfer sweep finds no
operating point at code 130 and the bench gives no transfer figures, so the
slow DAC voltage covers the 130 codes solved and the step run. At slow a 0.2
ns pulse delivers no charge. With xpc at 40 units, as the change brought it,
the standing source ran 9% under the dn sink and the idle pump drew 27.6 uA
from each tail at tt (19.6 uA at slow, 30.4 uA at fast), where the pump before
the change drew 8.0 uA at tt. The other pump rows moved by no more than one in
their last digit (Design failures, Bandgap, bias, DAC and pump).

Replica loop and load share, from the replica loop bench at DAC codes 0, 128
and 255, each with the pump off, held up and held down at alpha code 7:

========================================= ============= ============= =============
Figure                                    tt            slow          fast
========================================= ============= ============= =============
Unity-gain frequency, least to greatest   0.40 to       0.13 to       0.90 to
                                          0.66 GHz      0.29 GHz      1.23 GHz
Least phase margin                        70 deg        86 deg        53 deg
Loop gain at 1 kHz                        17 to 24 dB   9 to 17 dB    24 to 29 dB
PMOS share, code 128, pump off            0.411         0.396         0.425
Least PMOS share, pump off                0.318         0.319         0.318
Least PMOS share, pump held up            0.409         0.394         0.423
Least PMOS share, pump held down          0.192         0.218         0.164
Share the plan needs, down / up           0.392 / 0.357 0.351 / 0.311 0.439 / 0.404
Least vpl (code 255, pump up)             0.536 V       0.475 V       0.627 V
CPU minutes                               4.2           5.4           6.2
========================================= ============= ============= =============

The loop is broken at the replica's own load gate. vpl keeps the six ring load
gates and a dummy of the replica's load, and the gate is driven through 1 F
from the AC source while 1 GH closes the loop at DC. The bench holds a second,
closed copy of every block, and the opened copy must sit at the closed copy's
operating point within 1 mV. The least gain is at code 255 with the pump held
up at every corner, where vpl is lowest, and so is the least unity gain at tt
and slow (at fast it is at code 0 with the pump held down). The old figures
(0.68 to 2.1 GHz, 78 deg or more) were taken on the quarter-size replica with
its 0.15 pF on vpl (Design failures, Replica loop slowed by the larger load
gates).

The share is the PMOS current over the PMOS and rppd current of the replica's
load. The plan's need is read in the same deck: the load current that the DAC
(code 128 to 0, or to 255) and the pump (held down, or up) move, over the load
current at code 128, divided by 0.8. At code 128 the share meets it at tt and
slow and falls 0.014 short at fast. At code 0 with the pump held down the PMOS
still carries 16 to 22% of the load, so it never cuts off. Note that the DAC's
reach here is that of the present DAC, whose LSB is 14% under its former
value. At the former LSB the need would be about 0.03 higher.

Tail headroom at the cold low-supply crossing (``make headroom``: ss, 1.425 V,
-40 C, wcs, extracted ring, code 253, pump at alpha code 7):

========================================= ============= =============
Figure                                    band 0        band 31
========================================= ============= =============
Frequency, pump off                       3.924 GHz     1.600 GHz
Least ring tail voltage, pump off, up, dn 0.401 V       0.393 V
Least tailr voltage                       0.513 V       0.513 V
Least saturation margin, bias sinks       0.252 V       0.252 V
Least saturation margin, DAC outputs      0.241 V       0.234 V
Least saturation margin, pump sinks       5.5 mV        5.0 mV
alpha times gamma, pump held up / down    0.100 / 0.113 0.116 / 0.132
========================================= ============= =============

The margin is the least of vds less the model's vdss over periods 25 to 35 of
each run. Every sink, DAC output and pump sink stays in saturation, the bias
sinks and DAC outputs by more than 0.23 V, but the pump's lv sinks (xsa, xsb,
which have no source resistor) by only 5 mV.

Pulse bench at tt (``make pulse``, alpha code 6, band 21, code 140, extracted
ring), in 23.5 CPU minutes: the pump held up or down moves the ring by 0.128
and 0.145 (alpha times gamma). A net pulse moves the ring, as a share of what
that static figure predicts, by 0.70 (up) and 1.51 (dn) at 100 ps, 0.61 and
1.90 at 300 ps, 0.78 and 1.34 at 1 ns and 0.89 and 1.17 at 2 ns, and a 20 ps
pulse does not move it. At alpha code 4 on the earlier circuits the bench gave
0.093 and 0.102, and 0.81 to 0.84 (up) and 1.92 to 2.32 (dn) for 100 to 300
ps. A tapered drive and a DAC whose output gate the tails cannot kick have
been designed and measured by hand (Design failures), but neither has been run
in the loop yet, so neither is in the product.

Other block figures, not run again on the present circuits:

==================================== =================== =========================================
Figure                               Value               Run
==================================== =================== =========================================
Replica amplifier input noise        2.8 nV/rtHz, 10 MHz replica .noise run, quarter-size replica
Output buffer power                  5.17 mW             buffer bench
==================================== =================== =========================================

Band plan
---------

The ring bench runs the least and greatest DAC code of all 32 bands, each
point until its amplitude holds within 2% over five periods, with frequency
over the next ten. The figures are from the extracted ring (32u/0.26u loads)
with the full-size replica and every other block on the schematic, by
``signoff sim signoff/nilpace.toml ring --samples 0`` on the commit that set
the swing reference to 0.34 V. Every one of the 64 points oscillates at every
corner.

=================================== ============ ============ ============
Figure                              tt           slow         fast
=================================== ============ ============ ============
Lowest band, least code (f_low)     1.684 GHz    1.269 GHz    2.232 GHz
Highest band, greatest code         5.085 GHz    3.709 GHz    6.872 GHz
Least overlap of adjacent bands     17.9%        13.8%        21.7%
Least DAC span over a band          22.4%        18.4%        26.1%
Least settled swing, a side         0.171 V      0.161 V      0.177 V
gamma, band 0 to band 31            0.80 to 0.92 0.74 to 0.83 0.82 to 0.97
CPU minutes of the run              12.4         13.4         17.5
=================================== ============ ============ ============

The mismatch samples were not run with these circuits. The top band at mid
code reaches 3.45 GHz at slow (model bench ring points), against the plan's
3.3 GHz. The buffer and divider benches are driven at the least swing of each
corner. The tuning curves are in doc/plots/tuning_tt.png, tuning_slow.png and
tuning_fast.png, drawn from these runs' logs.

With the first ring loads (16u/0.13u) and the quarter-size replica, the last
whole sign-off run gave 1.674 to 5.417 GHz at tt, 1.238 to 3.941 GHz at slow
and 2.302 to 7.462 GHz at fast, with overlaps of 21.6, 19.2 and 24.2% and a
least swing of 0.183 to 0.185 V a side. The quarter replica set the ring's
loads 4 to 12% too strong, so the ring ran faster and at a smaller swing than
its swing reference asked for (Design failures, Full-size replica put the top
band at slow at 3.2 GHz).

Ring layout
-----------

The ring is the one drawn block. layout/ring.py places the kit's PCells
(npn13G2, pmos, nmos, rppd, cmim, ntap1, ptap1 and via stacks) and draws every
wire as a hand-placed box; ``make layout`` writes build/layout/ring.gds and
``make layout-plot`` draws doc/plots/ring_layout.png from it with
layout/plot.py.

The cell is 131 by 237 um (31,156 um2). Stages 1 and 2 sit side by side at
the top and stage 3 below them, turned upside down, so that the three npn13G2
pairs face one routing channel about 38 um deep and each stage-to-stage link
is about 70 um of Metal5, the two wires of a link within 7 um of each other.
Each stage is 63 by 95 um and mirrored about its own vertical axis. The pair
sits at the channel edge with its tail strap between the emitters, and the
PMOS and rppd loads of each side sit above it under the vpl and vdda rails.
The PMOS (32u/0.26u in eight 4 um fingers) is 5.4 um across, with the rppd
beside it, and the output rises on Metal3 from the pair's output tap past both
loads to its column. The larger loads fit in the stage without growing it.
Above the loads each output has one column of MIM capacitors, the 244 fF load
capacitor first and then the bank from bit 4 to bit 0, with the top plates
joined on TopMetal1. The bank switches sit on the stage axis between the two
capacitors of their bit, beside the band-bit lines and substrate ties, and the
20 kOhm bank resistors run along the outer edges. The band bits run round the
left side of the cell.

Sign-off of the drawing is its own configuration, signoff/ring.toml: the
kit's KLayout deck finds no DRC error, Magic and netgen match 101 devices and
15 ports, and the capacitance-only extraction holds 835.5 fF of wiring. Magic
writes each gate stripe as its own device, 234 PSP instances where the
schematic has 21, which on the first drawing made the ring bench take 2.4
times as long. ``make extract`` therefore joins fingers that share nets, sizes
and junctions into one instance with m set to their count
(nilpace/merge_fingers.py, 39 devices), and both configurations simulate that
netlist. On the ring-alone
bench at tt it reads the same 5.0483 GHz as Magic's netlist, in 31 CPU seconds
against 86. Folding the fingers into ng instead read 3% high on the first
drawing, because the kit's model splits the junction perimeter by finger
count.

Wiring capacitance on each ring node, from the extraction of the drawing with
32u/0.26u loads (``make extract``, then ``python3 -m nilpace.node_caps
build/extracted/ring.spice``):

============================ ================ ===================
Node                         Extracted        Schematic estimate
============================ ================ ===================
ckp, ckn, bufp, bufn         24.6 to 25.1 fF  6 fF
ring3p, ring3n               27.3, 26.7 fF    11 fF
tail0, tail1, tail2          4.6 to 4.7 fF    5 fF
vpl                          47.1 fF          10 fF
============================ ================ ===================

About 12 fF of an output's wiring is the capacitor column itself (the MIM top
plates to the substrate and to the bottom plates), 3.8 fF the PMOS load's
fingers and drain comb against vdda and vpl, and 4 fF the channel link.
Against the first drawing (23.4 to 26.0 fF) every output gained 1.25 fF,
which is 0.9 fF more to vdda and 0.5 fF more to vpl in the longer device, less
0.1 fF to vss. The routed wire of an output is shorter than before. The riser
now starts on the output tap instead of a collector tap of its own, and its
Metal2 strap to the drain comb is 2.4 um long instead of 3.4 um.

The ring-alone bench (benches/ringcell.sp, row ring_range_high) feeds each
tail 2.295 mA, the bias sink and the DAC at code 253, from ideal sinks with
the capacitance of the real sink devices, sets vpl with the replica, and loads
the outputs as the divider and buffer inputs do.

=================================== ============ ============ ============
Figure                              tt           slow         fast
=================================== ============ ============ ============
Top band, schematic                 5.744 GHz    4.439 GHz    7.366 GHz
Top band, extracted                 5.048 GHz    3.918 GHz    6.455 GHz
Layout factor                       0.879        0.883        0.876
=================================== ============ ============ ============

These are from ``signoff run signoff/ring.toml`` (extracted) and ``signoff sim
signoff/ring.toml ringcell --schematic`` at the three corners, with the loads
at 32u/0.26u. With the first loads (16u/0.13u) the same bench gave 5.942,
4.553 and 7.673 GHz on the schematic and 5.180, 3.987 and 6.668 GHz extracted.

With the first loads, the layout factor over the band plan, from the ring
bench at tt (extracted against schematic, both without estimated wire loads),
was 0.869 and 0.872 at band 0 (codes 1 and 253), 0.940 and 0.942 at band 16,
and 0.978 at band 31, so the R1 target of at least 0.85 held. It has not been
run over the band plan with the new loads. The loss at band 0 is mostly the
wiring of the bank's bottom-plate nodes seen through the switched-off band
capacitors: with those capacitors removed from the extracted netlist the top
band read 5.644 GHz instead of 5.180 GHz. With the estimated wire loads
doubled, the schematic lost 1.8% at the top of the range (5.991 against 6.102
GHz); the extraction lost 11.2% against the schematic with estimated wires,
so doubling the estimate understated the top-band loss about sixfold. At the
bottom of the range the extraction was 1.5% below it. The extracted netlist
writes no le on the npn13G2; the kit's model scales with Nx alone, and a hand
run with le = 2u gave the same frequency.

Lock
----

The loop bench runs two runs at each corner at N = 32 (``make lock`` at tt).
The settling run holds the bandgap, bias, replica, pump, DAC, PFD and BBPD on
transistors and the integral path in Icarus, with a behavioural oscillator and
dividers fitted to ring points that the same bench measures first on the
extracted ring. It starts from the preset with a 1 ns phase step and runs 130
reference cycles. The ten-cycle run holds every block on transistors, the ring
extracted, trims the word from the whole deck's own free-running period, runs
three locked cycles and then a 200 ps phase step. The settling run's divider
delay and fb rise come from a short run of the ten-cycle deck that ends 1 ns
after the loop closes, so the two long runs go side by side. The slow column is from the
last whole sign-off run, tt and fast from ``signoff sim`` of the mended bench
on the same extraction (noiseless runs); doc/plots/lock_tt.png, lock_slow.png
and lock_fast.png show the edge offsets of both runs.

================================== ============ ============ ============
Figure                             tt           slow         fast
================================== ============ ============ ============
Settling run, last 20 cycles       22.0 ps      31.5 ps      25.1 ps
Handover to the BBPD               251 ns       281 ns       241 ns
Halvings of the step after it      4            4            4
Trim error before closing          -0.343 LSB   -0.174 LSB   -0.418 LSB
Count errors / sign errors         0 / 0        0 / 0        0 / 0
Spur, locked cycles                -38.6 dBc    -38.2 dBc    -45.9 dBc
Power, both supplies               22.4 mW      18.6 mW      27.2 mW
Largest sg13_lv voltage            1.380 V      1.298 V      1.458 V
Model against the ten-cycle run    8.1%         19.1%        5.8%
CPU minutes, whole bench           57.6         55.5         69.0
================================== ============ ============ ============

The settling run's integral is the logic's own, with the time gear: after the
handover the step halved every 28 updates in these runs, down to the tracking
step, so the four halvings after the handover brought it to 1/128 LSB within
the 130 cycles. These runs were made with the pump at alpha code 4. The
settling run now takes 25 updates, the logic's count at its reset code 6,
and the loop bench has not been run at code 6.
With the edge-arbiter BBPD, whose decision does not depend on its history, the
phase settles within the limit at every corner. The model's agreement is the
largest difference, as a share of the 200 ps step, between the ten-cycle run's
edge offsets and those of the loop model fitted to the same bench's ring
points and held tail currents (nilpace/agreement.py). The model stays above
the transistors in every cycle at every corner, and on the extracted ring it
meets the 20% row everywhere, with slow the closest at 19.1%; on the schematic
with estimated wire loads slow had missed it at 23.3%.

Loop model
----------

The model bench measures the ring, pump and DAC at each corner, fits the
edge-by-edge model (doc/model.rst), and runs it with the logic in Icarus under
cocotb. Its block runs hold the extracted ring; tt and slow are from the last
whole sign-off run and fast from ``signoff sim`` of the mended bench.
Bandwidth and peaking are the worst over the corner's least and greatest gamma
and sigma_t at half and twice the estimate, and do not depend on N. The lock,
loss-of-reference, holdover and relock figures are given for N = 28, 30 and
32. The jitter is an estimate from the ring's impulse sensitivity and .noise
(doc/jitter.rst), at N = 32, not a transient measurement.

=================================== ================ ================ ================
Figure                              tt               slow             fast
=================================== ================ ================ ================
alpha times gamma, up / dn          0.0982 / 0.1000  0.0817 / 0.0836  0.1174 / 0.1189
DAC filter                          17.3 ns          19.9 ns          16.0 ns
Bandwidth, least to greatest        1.581 to         1.364 to         1.785 to
                                    1.781 MHz        1.526 MHz        2.059 MHz
Peaking                             0.15 dB          0.18 dB          0.14 dB
Lock after rst_n, N = 28, 30, 32    7.34, 7.32,      8.18, 8.15,      7.32, 7.20,
                                    9.15 us          9.76 us          8.56 us
Loss of reference flagged           5.33 periods     5.27 periods     5.40 periods
Holdover error over 20 us           0.026 to 0.032%  0.023%  0.035 to 0.037%
Relock after the reference returns  1.78 to 1.81 us  2.57 to 2.58 us  1.61 to 1.66 us
Jitter estimate, 10 kHz to 50 MHz   28.9 ps          30.3 ps          26.8 ps
CPU minutes                         14.4             16.5             22.1
=================================== ================ ================ ================

These runs were made with the pump at alpha code 4, and bandwidth misses its
row at slow because alpha times gamma at that code is 0.082 there against the
plan's 0.115. The logic now resets the pump to code 6. At that code the model
bench at tt (``signoff sim``, extracted ring, 14.4 CPU minutes) gives alpha
times gamma of 0.1209 up and 0.1236 down, a bandwidth of 1.972 to 2.219 MHz,
0.12 dB of peaking, lock 7.41, 7.41 and 8.80 us after rst_n release at
N = 28, 30 and 32, loss of reference flagged at 5.42 periods, a holdover
error of 0.029 to 0.034%, relock in 1.62 to 1.66 us and a jitter estimate of
24.3 ps. Slow and fast have not been run at code 6. The jitter estimate
misses its row by more than three times at every corner, almost all of it
from the replica's load and the bias mirrors as frequency noise; a candidate
with longer loads reaches 14 to 17 ps (candidates/replica_ring_noise.patch).
Relock misses its stretch row at slow. doc/plots/phase_noise.png shows the
phase noise by source at tt.

Logic
-----

The logic bench runs the logic in Icarus around the model's typical fit
(tests/cases/model_tt.json) through every case of doc/logic.rst, in 0.85 CPU
minutes, and reports no failure in the last whole sign-off run. Its main
figures are lock at 7.5, 8.1 and 8.2 us after rst_n release for N = 28, 30
and 32, cal_fail raised with lock low when no band can reach the target, lock
7.3 to 8.0 us after the reference returns when it arrives late or is removed
during any search step or acquisition, loss of reference at 5.33 periods from
every phase of the divide-by-4 counter with the pump off at least a cycle
before, 1024 integral updates in 1024 reference cycles, and lock 8.8 us after
release for a target midway between bands on the least-gamma fit. The reset
test finds no unknown output. These figures are from the logic at alpha code
4. At its reset code 6 (``signoff sim`` of the logic bench, 0.87 CPU minutes)
the bench again reports no failure and no unknown output, with lock at 7.3,
7.3 and 8.1 us after rst_n release for N = 28, 30 and 32, loss of reference
at 5.42 periods and lock 8.5 us after release in the midway case.

Device voltage
--------------

Largest voltage between any two terminals of an sg13_lv device, limit 1.32 V,
from hand runs of the divider chain and the detectors driven as in the loop.

=========== ========== ========== ========== ====================================
Block       tt         slow       fast       Largest pair
=========== ========== ========== ========== ====================================
div2        0.823 V    0.848 V    0.924 V    xpm d-s
cml2cmos    1.250 V    1.189 V    1.317 V    xn4 d-s (ck, vss)
prescaler   1.379 V    1.389 V    1.542 V    xp23 d-g (b2, ck), xn14 d-s
swallow     1.254 V    1.189 V    1.316 V    xmcnb d-s (mcn_s, vss)
pfd         1.253 V    1.193 V    1.316 V    xmux_ab d-s at fast
bbpd        1.262 V    1.193 V    1.319 V    NOR stack at fast (loop-like drive)
pump        not run    not run    1.320 V    xgupn.xp1 g-s (pump_en, vddd)
=========== ========== ========== ========== ====================================

The prescaler misses the limit at every corner, and pump, PFD, BBPD, swallow
and converter have 0 to 5 mV of margin at fast. The BBPD figures are from the
edge arbiter, driven with the PFD and pump behind 50 ohm and kit cells.

Recorded runs outside sign-off
------------------------------

These benches carry no row of the specification, so sign-off does not run
them. They run with the make targets of the same names.

================================================== ============ ============ ============
Figure                                             tt           slow         fast
================================================== ============ ============ ============
Divider chain ratio at r = 14, 15, 16, 3.2 GHz     28, 30, 32   28, 30, 32   28, 30, 32
Feedback duty at r = 14, 15, 16                    42.6 to      42.2 to      42.7 to
                                                   49.7%        49.4%        49.8%
Divide-by-2 ratio from the ring, top and middle    2.000        2.000        2.000
Divide-by-2 ratio from the ring, least swing       2.0005       1.78         2.0002
Least HBT Vce in the divide-by-2 (ring driven)     0.450 V      0.382 V      0.500 V
Output buffer shortest pulse at the least swing    48.75%       47.95%       48.97%
BBPD decision minus zero net charge                -0.85 ps     +1.91 ps     +2.46 ps
BBPD decision from an early and a late history     -1 to -0.5   -1 to -0.5   -1 to -0.5
                                                   ps, both     ps, both     ps, both
First-edge flag decision point                     +4.7 ps      +35.9 ps     -39.1 ps
================================================== ============ ============ ============

Two divider limits remain. At slow the divide-by-2 runs on its own below about
1.6 GHz (least-swing point band 24, code 1, 1.53 GHz), and the own-gate
swallow counter divides at 3.2 GHz but not at 4.2 GHz. The band search aims at
2.8 GHz or more, so neither is in the path of a lock, but the search's first
trials must stay inside the range where the chain divides.

The BBPD is an edge arbiter whose decision is latched in a window of eleven
gate delays, and it decides the same way from either history at every corner.
The first-edge flag of the PFD has not been reworked, so it sits 35 to 40 ps
from the BBPD at slow and fast against the plan's 20 ps. The BBPD rows come
from the detector bench at each corner (no mismatch) and a BBPD-only hand deck
in which each te is preceded by a pair at -150 ps and one at +150 ps.

Other recorded runs, all schematic:

* Start without a kick at slow (125 C), band 31, code 1: the ring starts from
  its operating point, reaches 20 mV at 6.2 ns and settles at 0.187 V a side
  and 1.2554 GHz, against 1.2556 GHz from the bench.
* Tail headroom at the cold low-supply crossing (ss, 1.425 V, -40 C, wcs,
  ``make headroom``) on the circuits before the full-size replica, pump at
  its largest ratio: least tail voltage 0.396 V
  (band 0) and 0.384 V (band 31); alpha times gamma with the pump held up and
  down 0.092 and 0.105 (band 0), 0.109 and 0.123 (band 31).
* L2 covering run at tt, band 12, code 253, 150 ns: settled at 3.75063 GHz,
  the bench reads 3.74988 GHz (0.020% low). At fast the first point of a run
  reads 0.110% high (5.28107 against 5.2752 GHz).
* Drift bench (``make drift``): the ring's frequency moves by less than
  0.0005% after 1 us at tt, slow and fast. These runs were made while the
  ring was being re-sized and have not been repeated on the final ring.

Crossings
---------

The drawn ring was run at the four crossings that the specification's ranges
allow, on its extraction, with every other block on the schematic. The ring
keeps a wide margin to both range rows at every crossing. The top band at the
greatest code reaches 4.34 GHz at the slow, cold crossing, 36% above the 3.2
GHz that range_high asks for, and the bottom band at the least code comes down
to 2.04 GHz at most, 27% under the 2.8 GHz of range_low at the fast, hot
low-supply crossing. Every point settled. The two 125 C crossings read a
reduced set of bands (0 to 3, 12 to 15, 20 to 23 and 28 to 31), so their
overlap was not measured.

=================== =========== =========== =========== ===========
Figure              ss 1.425 V  ff 1.425 V  ss 1.425 V  ff 1.575 V
                    -40 C wcs   125 C bcs   125 C bcs   -40 C wcs
=================== =========== =========== =========== ===========
Band 0, code 253    4.341 GHz   6.146 GHz   5.368 GHz   4.862 GHz
Band 31, code 1     1.271 GHz   2.035 GHz   1.861 GHz   1.382 GHz
Least overlap       19.7%       not run     not run     23.6%
Least swing a side  0.181 V     0.176 V     0.185 V     0.178 V
Point failures      0 of 64     0 of 32     0 of 32     0 of 64
Run                 signoff sim hand header hand header hand header
=================== =========== =========== =========== ===========

The slow, cold column comes from ``signoff sim`` of the ring bench with
``--at temp=-40``, and the others from corner headers written by hand with the
cell netlists of such runs. The first and last columns simulated Magic's
extraction with its fingers apart, and the middle two the netlist with the
fingers joined; the GDS was written again by the same script between them,
with no change in its geometry. At the cold low-supply crossing (ss, 1.425 V,
-40 C, wcs) the headroom bench on the extracted ring, with the pump at its
largest ratio and the circuits before the full-size replica, kept every tail
at 0.394 V or more at band 0 and 0.385 V at band 31. Alpha times gamma with the pump held up and down was 0.093 and 0.106
at band 0 and 0.108 and 0.124 at band 31, within 2% of the schematic run. The
same bench on the present circuits is under Block figures.

Each other block's shortest bench was run once at the same crossings, on the
schematic. The temperature and supply crossings ran through ``signoff sim
--at``, and the passive crossings with corner headers written by hand. Not
every bench ran at every crossing, and the table says so. The detector rows
were run with the sense-amplifier BBPD that the edge arbiter has since
replaced.

============ ======================= =========== =========== =========== ===========
Bench        Figure                  ss 1.425 V  ff 1.425 V  ss 1.425 V  ff 1.575 V
                                     -40 C wcs   125 C bcs   125 C bcs   -40 C wcs
============ ======================= =========== =========== =========== ===========
buffer       shortest pulse          48.63%      48.07%      48.04%      48.5%
buffer       swing                   0.306 V     0.244 V     0.232 V     0.319 V
detector     te                      15.9 ps     31.3 ps     17.4 ps     6.3 ps
detector     spur                    -44.7 dBc   -38.8 dBc   -43.9 dBc   -52.6 dBc
core_bias    vbg                     0.812 V     0.809 V     0.808 V     0.813 V
core_bias    tail0 current           1.423 mA    1.824 mA    1.724 mA    1.520 mA
core_bias    vbg at 95%              8.25 us     7.20 us     7.82 us     6.97 us
core_bias    tail0 in power-down     0.2 nA      14.5 uA     1.37 uA     11.7 nA
core_bias    largest sg13_lv         1.020 V     1.146 V     1.080 V     1.236 V
core_dac     LSB, INL                1.73 uA,    not run     not run     not run
                                     0.86 LSB
core_dac     filter corner           10.6 MHz    not run     not run     not run
divider      ratio at r = 14, 15, 16 no op       28, 30, 32  not run     not run
divider      prescaler sg13_lv       no op       1.314 V     not run     not run
first_edge   whole bench             measure     not run     not run     not run
                                     failed
============ ======================= =========== =========== =========== ===========

The buffer keeps its shortest pulse above 45% and the detector its spur under
-32 dBc at every crossing. The core_bias and core_dac rows were run on the
bias and DAC before the full-size replica and their source resistors. Two failures are open: the divider bench finds no
operating point at slow and cold (it runs with noopiter, which points at the
divide-by-2's bias start), and the first_edge bench lost its closing measure
at slow and cold. core_pump, divider_ring and pulse have not been run at the
crossings. These crossings stay open in signoff/pending.
