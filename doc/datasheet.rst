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
dn             out        vddd CMOS    PFD dn level, buffered from the pump's drive
d0..d7         in         vddd CMOS    DAC code from the modulator
b0..b4         in         vddd CMOS    band, 0 is the fastest band
a0..a2         in         vddd CMOS    pump ratio alpha, 0.062 to 0.167 in 8 steps
pump_en        in         vddd CMOS    enables the pump
r0, r1         in         vddd CMOS    feedback ratio: 00 N = 28, 01 N = 30, 10 N = 32
en             in         vddd CMOS    output enable, glitch free
outp, outn     out        CML, vdda    output clock
============== ========== ============ ===========================================

The logic drives d0..d7, b0..b4, a0..a2, pump_en, r0, r1, en and rst_n, and
reads ref, fb, early, up_first and dn. Its own ports, the register map and the
start-up sequence that a PHY integrator follows are in doc/logic.rst. In the
lock runs the integral path runs in Icarus through d_cosim and the static
controls come from the bench.

The PFD's dn is brought out through a pair of minimum inverters inside the
PFD, and up carries an identical pair as a dummy, so the logic's input and
wire stay off the pump's switch drive and up and dn stay equally loaded.

Logic connections
-----------------

Every port of the logic top and the top-level port that it is joined to on
the chip. Buses are listed from the most significant bit down. Ports marked
chip pin are not on the analog top level. The logic bench drives the logic's
inputs from the analog side through these top-level ports only, and its case
top_level_ports fails when one of them is missing from the top level.

=========== ========= ======================= =========== ==========================================
Logic port  Direction Top-level port          Polarity    Notes
=========== ========= ======================= =========== ==========================================
ref_clk     in        ref                     same        shared with the reference input
fb          in        fb                      same
early       in        early                   same
up_first    in        up_first                same
dn          in        dn                      same
pd          in        pd                      same        chip pin, shared with the analog side
rst_n       in        none                    none        chip pin
sclk        in        none                    none        chip pin
csn         in        none                    none        chip pin
mosi        in        none                    none        chip pin
miso        out       none                    none        chip pin
band        out       b4 b3 b2 b1 b0          same
code        out       d7 d6 d5 d4 d3 d2 d1 d0 same
alpha       out       a2 a1 a0                same
pump_en     out       pump_en                 same
pfd_reset   out       rst_n                   inverted    pfd_reset high holds the PFD in reset,
                                                          rst_n low clears it
ratio       out       r1 r0                   same        codes 0, 1, 2 are decoded by the swallow
                                                          counter as N = 28, 30, 32
out_en      out       en                      same
lock        out       none                    none        chip pin
lor         out       none                    none        chip pin
cal_fail    out       none                    none        chip pin
=========== ========= ======================= =========== ==========================================

Block figures
-------------

The rows below come from the block benches on the present circuits. The
replica's swing reference is 0.34 V (437 Ohm rppd at 0.78 mA, from a swing
sink of 370u with 184 Ohm, half the replica sink), and its output stage runs
200 uA into 6 kOhm. The DAC's fold pair is 96u/2u on source resistors of 690
Ohm that drop 0.1 V, its reference pair is 16u/4u and drops 0.15 V with xc1 at
8 units, and its filter is 4.5 kOhm and 0.6 pF. The level shifters of the
three upper bits are scaled 2, 4 and 8 times, each behind a kit inverter of
the same strength (inv_2, inv_4 and inv_8). The pump's switches are 48u, twice
their first width, with the drive at its first size. Its sinks are 192u/1u at
12 times the alpha diode (11.5 times before the bandwidth was centred, which
the pump figures below were run on), xna and xnc are 16u/1u, and the standing
source xpc has 40 units. The core bias, DAC and pump benches and the replica loop
bench are not configured in sign-off, so they were run by hand at tt, slow and
fast, each in a folder of its own with the corner header that ``signoff sim``
writes, the cells of circuits/ and the kit's .spiceinit. These blocks are
schematics, and the replica loop bench holds the extracted ring of ``make
extract``. The core benches hold the tails at 0.5 V with ideal sources and
load ib_sw with the replica's 437 Ohm rppd. Slow is ss at 1.425 V and 125 C
with wcs passives, and fast is ff at 1.575 V and -40 C with bcs passives.

The tail headroom and pulse figures further down have not been run again on
these circuits. They come from an earlier configuration: swing reference 0.37
V on 937 Ohm, output stage 300 uA into 4 kOhm, DAC fold without source
resistors, and pump sinks at l=1u and 12 times the alpha diode with the
switches at their first size.

Bias, from the core bias bench:

========================================= ============= ============= =============
Figure                                    tt            slow          fast
========================================= ============= ============= =============
Bandgap output                            0.813 V       0.815 V       0.807 V
Tails within 1% after pd falls            0.44 us       0.64 us       0.47 us
Tails within 0.1% after pd falls          0.54 us       1.12 us       0.95 us
Bias settled after pd falls               1.22 us       2.48 us       1.52 us
Ring tail, tail at 0.4 / 0.5 / 0.6 V      1.498 / 1.592 1.330 / 1.407 1.681 / 1.790
                                          / 1.680 mA    / 1.479 mA    / 1.892 mA
tailr, tail at 0.4 / 0.5 / 0.6 V          1.534 / 1.562 1.349 / 1.376 1.719 / 1.749
                                          / 1.587 mA    / 1.399 mA    / 1.775 mA
tailr over a ring tail, both at 0.5 V     0.981         0.978         0.977
ib_sw, and its drop on the 437 Ohm load   783 uA,       677 uA,       891 uA,
                                          0.341 V       0.326 V       0.351 V
ib_amp                                    48.8 uA       41.8 uA       55.8 uA
ib_dac                                    19.4 uA       16.3 uA       21.9 uA
ib_pump                                   33.2 uA       28.3 uA       39.3 uA
ib_div, ib_buf                            49.7, 49.3 uA 43.5 uA       56.4 uA
tail0, tailr in power-down                0.10, 0.38 uA 1.38, 4.69 uA 0.01, 0.05 uA
Largest sg13_lv voltage, pd included      0.979 V       0.921 V       1.071 V
========================================= ============= ============= =============

The tail rows take the later of tail0 and tailr, and the settling figure is the
last node (vbgf, o, ot, gt, gr, gh) to come within its band after pd falls
(Nets between blocks, section Bias settling). These rows, the bandgap power of 93 uW
at tt (86 to 104 uW over the corners, with the output stage eight units wide)
and the largest sg13_lv voltage come from the core bias bench run with
``signoff sim`` at tt, slow and fast on the present bandgap and bias
(schematic). Power-down current is unchanged at 2.9 uA into each of the bandgap
and the bias at tt (1.8 to 4.7 uA over the corners). The replica group (gr) runs 2 to 5% under its
resistor ratios, and tailr sits 2% under a ring tail at the same drain
voltage. With tailr at 0.6 V against a ring tail at 0.5 V the two agree within
0.4% at tt. ib_dac is 3% under its 20 uA at tt (Design failures, Replica
group sinks under their ratios). The swing sink, now half the replica sink,
gives 783 uA at tt against its nominal 0.78 mA, so the drop on the 437 Ohm
rppd is 0.341 V at tt, 0.326 V at slow and 0.351 V at fast. Every other bias
figure is the same as on the earlier configuration to the digits shown, since
only the swing sink and its load changed in this bench. The bench then loaded
ib_dac, ib_div and ib_buf with diodes of earlier blocks; it now loads each
with its block's own diode (the DAC's 16u/4u on 7.5 kOhm, div2's 4u/0.5u and
the output buffer's hv 28u/0.45u). A hand run at tt with those loads gives
ib_dac 19.4 uA, ib_div 49.7 uA and ib_buf 49.3 uA, and moves no other figure
in the table. The slow and fast columns of those two rows are from the runs
with the earlier loads, which have not been run again.

DAC, from the core DAC bench, and pump, from the core pump bench:

========================================= ============= ============= =============
Figure                                    tt            slow          fast
========================================= ============= ============= =============
DAC current into a tail, codes 0 / 128 /  77.2 / 381.9  66.6 / 317.6  93.3 / 465.3
255                                       / 661.1 uA    / 532.9 uA    / 808.6 uA
DAC LSB                                   2.29 uA       1.83 uA       2.81 uA
DAC DNL                                   -0.15 to      -0.36 to      -0.08 to
                                          +0.05 LSB     +0.10 LSB     +0.05 LSB
DAC INL                                   5.20 LSB      9.80 LSB      4.64 LSB
DAC monotonic, tailr step over a tail's   yes, 1.000    yes, 1.000    yes, 1.000
DAC step 128 to 0, 10 to 90% time         26.3 ns       34.0 ns       22.1 ns
DAC filter corner from the 63% point      6.22 MHz      4.74 MHz      7.59 MHz
DAC largest sg13_lv voltage               1.023 V       1.024 V       0.999 V
Pump alpha, codes 0 to 7                  0.064 to      0.060 to      0.071 to
                                          0.177         0.165         0.195
Pump tailr over tail0, every code         1.000         1.000         1.000
Pump idle current fed into each tail      39.5 uA       38.3 uA       40.0 uA
Pump up/dn mismatch, 1 / 0.5 / 0.2 ns,    -5.1 / -9.8 / -9.3 / -17.4% -5.0 / -9.2 /
alpha code 6                              -17.5%        / no charge   -20.6%
Pump up and dn current, alpha code 6      317, 318 uA   299, 261 uA   399, 402 uA
Pump largest sg13_lv voltage              1.252 V       1.186 V       1.314 V
========================================= ============= ============= =============

The DAC is monotonic at every corner, with its least step 1.94 uA at tt, 1.16
uA at slow and 2.57 uA at fast, but its transfer bows far more than on the
earlier configuration. The INL is 5.20 LSB at tt, 9.80 LSB at slow and 4.64
LSB at fast, against 1.58, 5.04 and 1.21 LSB before and the first DAC's 1.4
LSB at tt, while the DNL stays within -0.36 to +0.10 LSB. The upper codes take
the smaller steps, so at slow code 128 stands 9 LSB above the straight line
from code 0 to code 255. We probed the same deck's operating point at codes 0,
128 and 255 at every corner (hand runs) to find the cause. As the code rises
the node y under the output fold's hv cascode xc3 climbs from 0.69 to 0.93 V
at tt, xc3 leaves saturation from mid code, and the drain of xp3 follows it
up. The vds of xc3 less the model's vdss is -19 and -94 mV at codes 128 and
255 at tt, -59 and -162 mV at slow and +17 and -58 mV at fast. xp3 itself is
left with 38 mV at code 255 at tt and 0.12 V at fast, and at slow it is out
of saturation by 40 mV there. At slow the reference pair's xp1 is only 8 mV in
saturation at every code. These are open faults of the present DAC, and
circuits/ has not been changed for them. The unit cells and the output sinks
stay in saturation by 0.19 V or more at every corner.

With the filter at 4.5 kOhm and 0.6 pF the 128 to 0 step takes 26.3 ns at tt,
34.0 ns at slow and 22.1 ns at fast, against 21.8, 29.2 and 17.8 ns before.
Its 63% point reads as a corner of 6.22 MHz at tt, 4.74 MHz at slow and
7.59 MHz at fast, under the plan's 10 MHz at every corner, where the
earlier configuration gave 8.09, 6.03 and 9.99 MHz. At the major carry (127
to 128) the tail current first dips by 5.98 uA at tt, 5.27 uA at slow and
5.97 uA at fast, about 2.6 LSB at tt, before it settles one LSB higher.
The largest sg13_lv voltage in the DAC is 1.02 V at tt and slow and 1.00 V at
fast, against 0.91 to 0.96 V before, and stays under the 1.32 V limit.

The pump's alpha at tt runs from 0.064 to 0.177 over codes 0 to 7, 3 to 6%
above the 0.062 to 0.167 of the ports table, and tailr follows tail0 at every
code. With the standing source at 40 units against the 11.5x sinks, the idle
pump feeds 39.5 uA into each tail at tt, 38.3 uA at slow and 40.0 uA at fast.
That is 12.4% of the dn current at alpha code 6 at tt, against 4.7% on the
earlier configuration (33 units, 12x sinks, 14.8 uA). The bench holds the
tails at 0.5 V, and the balance at the lower tail voltage of a running ring
has not been run. The mismatch of short pulses is larger than before at tt
(-9.8% at 0.5 ns and -17.5% at 0.2 ns, against -7.3 and -10.7%), and at slow a
0.2 ns pulse still delivers almost no charge (0.20 fC up, -0.04 fC dn). At
slow the up current read near the end of the 1 ns pulse is 299 uA against 261
uA of dn, although the 1 ns up pulse delivers 9% less charge than the dn pulse.
An operating-point probe of the same deck (hand runs) gives 260 uA for both
when held, so the 299 uA is a transient above the static current. The probe
also shows the pump's sinks (xsa, xsb) only 23 mV in saturation at slow with
the tails at 0.5 V, against 0.12 V at tt and 0.22 V at fast. A running ring's
tails sit below 0.5 V, so at slow these sinks have little to spare in the
loop, and that has not been run. The largest sg13_lv voltage in the pump is
1.314 V at fast, 6 mV under the 1.32 V limit.

Replica loop and load share, from the replica loop bench at DAC codes 0, 128
and 255, each with the pump off, held up and held down at alpha code 7:

========================================= ============= ============= =============
Figure                                    tt            slow          fast
========================================= ============= ============= =============
Unity-gain frequency, least to greatest   0.09 to 0.59  0.06 to 0.26  0.38 to 1.15
                                          GHz           GHz           GHz
Least phase margin                        72 deg        88 deg        55 deg
Loop gain at 1 kHz                        3.6 to 23.1   -7.0 to 16.5  11.6 to 28.8
                                          dB            dB            dB
PMOS share, code 128, pump off            0.508         0.489         0.520
Least PMOS share, pump off                0.426         0.422         0.428
Least PMOS share, pump held up            0.503         0.484         0.516
Least PMOS share, pump held down          0.318         0.333         0.297
Share the plan needs, down / up           0.411 / 0.390 0.384 / 0.353 0.449 / 0.428
Least vpl (code 255, pump up)             0.450 V       0.405 V       0.542 V
CPU minutes                               2.9           3.0           3.8
========================================= ============= ============= =============

The loop is broken at the replica's own load gate. vpl keeps the six ring load
gates and a dummy of the replica's load, and the gate is driven through 1 F
from the AC source while 1 GH closes the loop at DC. The bench holds a second,
closed copy of every block, and the opened copy sits at the closed copy's
operating point within 1 mV at every point. Unity gain and margin come from
``python3 -m nilpace.replica_loop`` on each run folder. At every corner the
least gain at 1 kHz is at code 255 with the pump held up, where vpl is lowest,
and so is the least unity gain at tt and fast.

At slow, code 255 with the pump held up reaches vpl's floor, as it did on the
earlier configuration (Design failures, Replica loop slowed by the larger load
gates). vpl stands at 0.405 V and the loop gain at 1 kHz is 0.45 (-7.0 dB),
so the loop no longer holds the replica's swing there, and the reduction
refuses the slow run because that gain is not above unity. The slow unity
gain and margin in the table are therefore read over the other eight points
with the same functions of nilpace/replica_loop.py. Two of those points are
close to the floor as well. Code 128 with the pump held up (vpl 0.445 V) has
3.3 dB at 1 kHz and crosses unity at 0.059 GHz, and code 255 with the pump off
(vpl 0.458 V) has 5.3 dB and 0.083 GHz. A unity gain of 0.059 GHz is a time
constant near 2.7 ns, over the plan's 2 ns for a pump pulse to settle, where
the earlier configuration's least was 0.17 GHz (0.95 ns). At tt the least is
0.091 GHz at code 255 with the pump held up (vpl 0.450 V, 3.6 dB at 1 kHz), a
time constant near 1.75 ns. So on the present circuits the loop keeps little
gain at the upper codes with the pump held up, at tt as well as at slow.

The least margin is 55 degrees, at fast with code 0 and the pump off, and no
point at any corner is under 45 degrees. With the pump held down at fast the
opened loop's gain peaks near 25 MHz, at 50.8 dB at code 128 against 28.8 dB
at 1 kHz, and its phase falls by about 140 degrees through the peak, where
with the pump off it falls by about 55. On the earlier configuration the
phase at those points rose by about 245 degrees, and that rise is gone. The
peak stays far below the unity-gain frequency and does not touch the margin,
but some other loop in the opened copy is lightly damped near 25 MHz with the
pump held down, and it has not been traced.

The share is the PMOS current over the PMOS and rppd current of the replica's
load. The plan's need is read in the same deck: the load current that the DAC
(code 128 to 0, or to 255) and the pump (held down, or up) move, over the load
current at code 128, divided by 0.8. At slow it was worked out with the same
formula from the printed currents, since the reduction refused that run. At
code 128 the share meets the larger need by 0.097 at tt, 0.105 at slow and
0.071 at fast, against 0.060, 0.082 and 0.028 on the earlier configuration. At
code 0 with the pump held down the PMOS still carries 30 to 33% of the load,
so it never cuts off. The larger share costs vpl, which at code 255 with the
pump held up is 0.450 V at tt, 0.405 V at slow and 0.542 V at fast, against
0.470, 0.421 and 0.566 V before.

Tail headroom at the cold low-supply crossing (``make headroom``: ss, 1.425 V,
-40 C, wcs, extracted ring, code 253, pump at alpha code 7), from the earlier
configuration and not run on the present circuits:

========================================= ============= =============
Figure                                    band 0        band 31
========================================= ============= =============
Frequency, pump off                       4.218 GHz     1.747 GHz
Least ring tail voltage, pump off, up, dn 0.410 V       0.403 V
Least tailr voltage                       0.513 V       0.513 V
Least saturation margin, bias sinks       0.252 V       0.252 V
Least saturation margin, DAC outputs      0.245 V       0.238 V
Least saturation margin, pump sinks       -0.5 mV       -0.9 mV
alpha times gamma, pump held up / down    0.096 / 0.109 0.110 / 0.125
========================================= ============= =============

The margin is the least of vds less the model's vdss over periods 25 to 35 of
each run. On the earlier configuration the bias sinks and DAC outputs stayed
in saturation by more than 0.23 V, but the pump's lv sinks (xsa, xsb, which
have no source resistor) left it. Their least margin was -0.3 mV at band 0 and
-0.8 mV at band 31 with the pump off, -0.5 and -0.9 mV with it held up and
+2.3 and +2.4 mV with it held down, so at this crossing the pump's sinks were
out of saturation by under 1 mV. A run before that one, with the switches
twice as wide and the sinks at 11.5 times the alpha diode (12 times now),
gave 5.5 and 5.0 mV, but on circuits that differed from the present ones
elsewhere. Whether the present pump's sinks stay in saturation at this
crossing is open until the bench is run again.

The pulse bench figures are also from the earlier configuration (``make
pulse`` at tt, alpha code 6, band 21, code 140, extracted ring, 19.1 CPU
minutes). The pump held up or down moved the ring by 0.121 and 0.139 (alpha
times gamma). A net pulse moved the ring, as a share of what that static
figure predicts, by 0.78 (up) and 1.76 (dn) at 100 ps, 0.68 and 2.16 at 300
ps, 0.81 and 1.31 at 1 ns and 0.91 and 1.16 at 2 ns, and a 20 ps pulse did not
move it. A tapered drive and a DAC whose output gate the tails cannot kick
have been designed and measured by hand (Design failures), but neither has
been run in the loop yet, so neither is in the product.

The replica's noise below has not been run again on the present circuits. The
buffer bench ran through ``signoff sim`` at each corner on the output buffer's
schematic, which these changes did not touch.

==================================== =================== =========================================
Figure                               Value               Run
==================================== =================== =========================================
Replica amplifier input noise        2.8 nV/rtHz, 10 MHz replica .noise run, quarter-size replica
Output buffer power, tt              5.14 mW             buffer bench
Output buffer power, slow / fast     4.83 / 5.48 mW      buffer bench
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
corner. The tuning curves in doc/plots/tuning_tt.png, tuning_slow.png and
tuning_fast.png are drawn from the ring bench's logs of the last whole
sign-off run, on the ring drawn with its main capacitor 2.0 um from bank bit 4
(range and overlap in the README's Results).

The band is chosen once, by the search, and the loop then follows temperature
with the DAC alone. At a held band and code the ring slows as it warms. Band 0
at code 253 runs at 4.341 GHz at -40 C and 3.709 GHz at 125 C (ss, 1.425 V,
wcs; ring bench on the extracted ring, Crossings and the slow column above),
which is 0.095% per degree. The least DAC span of 18.4% (slow) reaches at least
8.3% either side of code 128, and the search leaves the target up to 3.3% from
the kept band's code 128 (half of a 3.4% band step and one count in 64). The
word therefore stays inside its range for a temperature change of about 50 C
after the search, in either direction. Beyond that the word runs into its end
and lock is lost. A PHY that expects a wider change pulses rst_n, which
starts a new search, at a moment when it can spare about 10 us of clock. A
CONTROL write with an unchanged ratio does not restart the search.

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
15 ports, and the capacitance-only extraction holds 830.0 fF of wiring. The
kit's deck checks the space beside wide metal (M1.e, M1.f, Mn.e, Mn.f) between
a layer and its own wide part, which leaves out a pair of shapes that are both
wide, so ``python3 -m nilpace.metal_space build/layout/ring.gds`` measures
those rules on the merged layers as well and finds no fault. The main
capacitor and bank bit 4, the one pair of plates both over 10 um wide, stand
2.0 um apart (plates 0.8 um apart against 0.6 um); the other capacitors of a
column stand 1.6 um apart (plates 0.4 um apart against 0.24 um). Magic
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
Top band, schematic                 6.431 GHz    4.811 GHz    8.514 GHz
Top band, extracted                 5.670 GHz    4.257 GHz    7.483 GHz
Layout factor                       0.882        0.885        0.879
=================================== ============ ============ ============

These are from ``signoff run signoff/ring.toml`` (extracted) and ``signoff sim
signoff/ring.toml ringcell --schematic`` at the three corners, with the loads
at 32u/0.26u and the sink capacitance on the tails, on the drawing with the
main capacitor 2.0 um from bank bit 4. With the first loads (16u/0.13u) the
same bench gave 5.942, 4.553 and 7.673 GHz on the schematic and 5.180, 3.987
and 6.668 GHz extracted.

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
after the loop closes, so the two long runs go side by side. Every column is
from the whole run of .ci/run on a clean clone of the commit that gave the
ring bench its shunt conductance and the loop bench's decks their fourth
operating-point try, with the pump at alpha code 6 and the tracking step of
10 (noiseless runs on the extracted ring, the main capacitor 2.0 um from bank
bit 4).

================================== ============ ============ ============
Figure                             tt           slow         fast
================================== ============ ============ ============
Preset band and code               11, 130.01   2, 119.16    22, 126.45
alpha times gamma, pump held up    0.126        0.101        0.149
Settling run, last 20 cycles       26.6 ps      32.7 ps      43.0 ps
Handover to the BBPD               221 ns       241 ns       271 ns
Halvings of the step after it      5            5            5
Trim error before closing          -0.111 LSB   +0.311 LSB   +0.315 LSB
Count errors / sign errors         0 / 0        0 / 0        0 / 0
Spur, locked cycles                -53.8 dBc    -36.5 dBc    -41.7 dBc
Power, both supplies               27.6 mW      22.5 mW      33.7 mW
Largest sg13_lv voltage            1.380 V      1.298 V      1.458 V
Model against the ten-cycle run    13.9%        45.9%        10.7%
CPU minutes, whole bench           36.3         36.1         44.5
================================== ============ ============ ============

The settling run's integral is the logic's own, with the time gear: after the
handover the step halves every 25 updates, the logic's count at its reset
alpha code 6, and the five halvings within the 130 cycles bring it to 1/256
LSB. The phase settles within the limit at every corner. At fast it had not
before the DAC's upper level shifters were scaled (68.8 ps; Design failures,
Settling run wandered at fast at the DAC's major carry). The model's
agreement is the largest difference, as a share of the 200 ps step, between
the ten-cycle run's edge offsets and those of the loop model fitted to the
same bench's ring points and held tail currents (nilpace/agreement.py). It
meets the 20% row at tt and fast and misses it at slow, where the ten-cycle
run drifts by about 8 ps a cycle from the close because the PFD sees fb's
293 ps edge late (Design failures, Ten-cycle run drifts at slow after the
loop closes; signoff/pending). The spur meets its row at every corner, with
the least margin at slow (4.5 dB). The power at tt is 27.6 mW against the
30 mW limit. The largest sg13_lv voltage misses 1.32 V at tt and fast in the
prescaler (Device voltage below).

Loop model
----------

The model bench measures the ring, pump and DAC at each corner, fits the
edge-by-edge model (doc/model.rst), and runs it with the logic in Icarus under
cocotb. Its block runs hold the extracted ring, and every column is from the
same whole run of .ci/run as the lock figures, with the pump at alpha code 6
and the tracking step of 10.
Bandwidth and peaking are the worst over the corner's least and greatest gamma
and sigma_t at half and twice the estimate, and do not depend on N. The lock,
loss-of-reference, holdover and relock figures are given for N = 28, 30 and
32. The jitter is an estimate from the ring's impulse sensitivity and .noise
(doc/jitter.rst), at N = 32, not a transient measurement.

=================================== ================ ================ ================
Figure                              tt               slow             fast
=================================== ================ ================ ================
alpha times gamma, up / dn          0.1238 / 0.1276  0.0985 / 0.1029  0.1484 / 0.1517
DAC filter                          21.1 ns          26.5 ns          18.0 ns
Bandwidth, least to greatest        2.045 to         1.682 to         2.378 to
                                    2.275 MHz        1.885 MHz        2.654 MHz
Peaking                             0.58 dB          0.62 dB          0.52 dB
Lock, N = 28, 30 after the ratio    6.68, 7.39,      7.60, 7.59,      6.72, 7.40,
write, N = 32 after the release     8.98 us          9.67 us          8.50 us
Loss of reference flagged           5.44 periods     5.34 periods     5.54 periods
Holdover error over 20 us           0.025 to 0.027%  0.020 to 0.021%  0.028 to 0.036%
Relock after the reference returns  1.59 to 1.67 us  1.79 to 2.44 us  1.56 to 1.58 us
Jitter estimate, 10 kHz to 50 MHz   6.87 ps          7.56 ps          6.43 ps
CPU minutes                         10.7             16.9             12.5
=================================== ================ ================ ================

Bandwidth lies within 1.682 to 2.654 MHz over every corner and N, inside the
1.65 to 2.7 MHz that the plan asks for. Peaking stays under 0.7 dB. Lock takes
at most 9.67 us, at slow and N = 32 with pd and rst_n released together,
against 10 us (72 cases a corner over BBPD offset and starting phase; N = 28
and 30 are timed from the ratio write that restarts the search). The jitter
estimate meets 8 ps at every corner and misses the 5 ps stretch figure at
every corner; by source, the replica and bias chain gives 4.5 to 5.6 ps and
the ring's outputs 3.8 to 4.7 ps (doc/jitter.rst). Relock misses its 2 us
stretch row at slow (2.44 us). doc/plots/phase_noise.png shows the phase noise
by source at tt.

Logic
-----

The logic bench runs the logic in Icarus around the model's typical fit
(tests/cases/model_tt.json, the tt block runs on the extracted ring with the
start-up table of the present bias) through every case of doc/logic.rst. The
harness drives the logic's inputs from the analog side through the top
level's ports (Logic connections), and every case releases rst_n together
with pd. In ``signoff sim`` of the logic bench with the 100-cycle bias wait it
reports no failure and no unknown output after reset. Its main figures are
lock 8.69 us after the release at N = 32, and 7.60 and 7.00 us after the
ratio write at N = 28 and 30, lock 7.02 us after rst_n release at N = 28 when
the ratio is written with rst_n low as in Start-up (doc/logic.rst), cal_fail raised with lock low when no band can
reach the target, lock 6.86 to 7.70 us after the reference returns when it
arrives late or is removed during any search step or acquisition, loss of
reference at 5.44 periods from every phase of the divide-by-4 counter,
holdover error up to 0.028% and relock 1.54 to 1.66 us, 1024 integral
updates in 1024 reference cycles, lock 8.81 us after release for a target
midway between bands on the least-gamma fit, and fb's first rise 0.22 us
after pd falls with a read of CONTROL answering from 0.3 us.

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
