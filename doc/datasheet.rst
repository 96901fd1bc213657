Nilpace datasheet
=================

Nilpace multiplies a 100 MHz reference by N = 28, 30 or 32 on IHP SG13G2. Its
proportional path is a tri-state PFD driving a charge pump straight into the
tails of a three-stage npn13G2 CML ring, with the pump current mirrored from
the total tail current, so the phase correction per cycle (alpha times gamma)
is set by a current ratio. Its integral path is a sense-amplifier BBPD, a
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

The logic that will drive d0..d7, b0..b4, a0..a2, pump_en and r0, r1 is
described in the logic document. In the lock run the integral path runs in
Icarus through d_cosim and the static controls come from the bench.

Block figures
-------------

Figures from hand runs and bench runs of the schematics at the typical corner
(tt, 1.5 V and 1.2 V, 27 C) unless another corner is named. Nothing here is
from an extracted layout.

==================================== =================== =========================================
Figure                               Value               Run
==================================== =================== =========================================
Bandgap output                       0.81 V              core bias bench, tt, ss and ff
Tail current per stage, code 0..255  1.70 to 2.30 mA     core DAC bench
DAC step per tail                    2.33 uA, DNL under  core DAC bench
                                     0.1 LSB
DAC filter corner                    10.5 MHz            core DAC bench
Pump alpha, codes 0 to 7             0.062 to 0.167      core pump bench
Pump up/dn mismatch, 1 ns / 0.2 ns   -4.5% / -16%        core pump bench
Replica loop unity gain, margin      718 MHz, 58 deg     replica loop-break run
Replica amplifier input noise        2.8 nV/rtHz, 10 MHz replica .noise run
BBPD decision to zero net charge     +4.3 ps             detector bench (signoff sim)
Up/dn mismatch at te = 0             -18.8 ps            detector bench (signoff sim)
Output buffer shortest pulse         49.0% of a period   buffer bench (signoff sim), 48.5% at ss
Output buffer power                  5.17 mW             buffer bench
==================================== =================== =========================================

Recorded runs outside sign-off
------------------------------

These benches carry no row of the specification, so sign-off does not run
them. They run with ``make first_edge``, ``make divider`` and
``make divider_ring``. The figures below are from hand runs of the same decks
on the schematics, through wrapper decks that add the kit's corner libraries,
at typical (tt, 1.5 V and 1.2 V, 27 C), slow (ss, 1.425 V and 1.14 V, 125 C,
wcs) and fast (ff, 1.575 V and 1.26 V, -40 C, bcs).

================================================== ============ ============ ============
Figure                                             tt           slow         fast
================================================== ============ ============ ============
Divider chain ratio at r = 14, 15, 16              28, 30, 32   28, 30, 32   28, 30, 32
Feedback duty at r = 16                            49.6%        49.4%        49.7%
Largest sg13_lv voltage in the chain (divider)     1.38 V       1.30 V       1.45 V
Divide-by-2 ratio from the ring, band 0 code 255   2.000        2.000        2.000
Divide-by-2 ratio from the ring, band 21 code 140  2.000        0.634        2.000
Converter duty from the ring, band 0 code 255      46.2%        48.8%        46.6%
Least HBT Vce in the divide-by-2 (ring driven)     0.48 V       0.46 V       0.52 V
Largest sg13_lv voltage, div2 and converter        1.25 V       1.17 V       1.32 V
First-edge flag errors over a whole period         0            not run      not run
================================================== ============ ============ ============

The divider chain rows come from the divider bench before the divide-by-2
gained its input amplifier; after it, the tt run gave the same ratios and a
50.4% converter duty. At slow the ring does not oscillate at band 21, code 140,
so the divide-by-2 has no clock there and its ratio is meaningless. The
first-edge sweep at tt had 46 points with a four-inverter PFD reset (pfd_reset
170 ps, no dead zone); after the reset went to eight inverters, 11 points were
rerun with no error.

The band plan with the estimated wire loads doubled (R1) was run once at
typical on the ring and replica alone, with bench current sources in the tails
(1.70 mA plus 0, 0.30 and 0.60 mA for the DAC): the bands at mid code span
2.02 to 5.18 GHz, against 2.05 to 5.30 GHz with the normal wire loads in the
same deck. ``make band-plan`` repeats it on the ring bench with the real bias
and DAC.
