Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the random jitter of Nilpace is an estimate. We build it from
sensitivities that noiseless transients measure and from device noise that
``.noise`` gives at fixed bias points. Every figure below and every line that
the model bench prints for it says that it is an estimate. The jitter of a
noiseless run (the ten-cycle run, the settling run) is never random jitter.

The runs are in ``nilpace/noise_runs.py`` and the arithmetic is in
``loopmodel/jitter.py``. The model bench calls both at every corner, with the
ring at the band and code on which its fitted model locks at 3.2 GHz, writes
the measurement to ``noise_measurement.json`` in its run folder, and prints
``jitter_ps`` at N = 32.

Method
------

**Impulse sensitivity of the ring.** The ring deck of the loop bench
(bandgap, bias, replica, pump, DAC and ring, loaded by the divider and the
output buffer, band and code static) runs twice from the same operating point: once plain, and once with short
current pulses (2 fC, 6 ps wide) into one output node (``ckp``) and into one
tail (``ringtail0``). Each kick shifts the later edges of ``v(ckp) - v(ckn)``
against the plain run, and the shift read over the last 0.6 cycle before the
next kick, divided by the charge, is the excess phase a coulomb at the kick's
phase. Kicks are at least 1.5 cycles apart, and each kind of kick steps its
target phase by the golden ratio of a cycle, so that the kicks of every kind
spread evenly over the cycle. A Fourier series of four harmonics through the
kicks gives the sensitivity at any phase. Phase zero is the rising zero
crossing of ``v(ckp) - v(ckn)``. Some kicks are twice as large, and the run
fails when a large kick misses the small kicks' fit by more than 20% of the
fit's peak, so the kicks are known to be small enough for a linear response. Both
runs hold the kick sources (at zero amplitude in the plain run), so their time
steps agree exactly up to the first kick. The shift before the first kick is
recorded as the numerical floor, and it has been 0 fs in every run.

The three stages are alike (the third carries a dummy of the divider's input
load), so every output node is taken to have the sensitivity of ``ckp`` and
every tail that of ``ringtail0``, shifted by its place in the cycle. Since
each node is also taken with its own noise at its own phase, the shift drops
out, and the ring's noise is six times that of ``ckp`` and three times that of
``ringtail0``. Noise of different nodes is taken as uncorrelated.

**Device noise at points of the cycle.** We take the node voltages of the plain
run at eight evenly spaced points of one cycle before the first kick, and hold
every ring node there with a voltage source (``ckp``, ``ckn``, ``bufp``,
``bufn``, the third stage's outputs, the three tails and ``vpl``). ``.noise``
then gives the noise current of each held node as the current in its source,
read through a current-controlled source. At the tail we read the held source
plus the current in ``vsense0``, which leaves the noise of the ring's own
devices, because the sinks' noise is counted with the bias below. KLU gives
wrong ``.noise`` results, so these decks select the sparse solver. The white
level of each point is the median of its spectrum from 10 MHz to 1 GHz, and
what lies above it at an offset is flicker.

Phase noise follows from the standard relations for a cyclostationary source.
White noise from every harmonic lands on the phase with the mean over the
cycle of the squared sensitivity times the noise. Flicker noise, near the
carrier only, lands through the mean of the sensitivity times the root of the
noise, so only the sensitivity's mean (and the bias dependence of the noise)
converts it. For a node with sensitivity :math:`\Gamma_q(x)` in rad/C and noise
:math:`S_w(x)` and :math:`S_{1/f}(x, f)` in A²/Hz:

.. math::

   S_\varphi(f) = \frac{\overline{\Gamma_q^2 S_w} + \left(\overline{\Gamma_q \sqrt{S_{1/f}}}\right)^2}{(2\pi f)^2}

**Replica and bias as frequency noise.** The load gate ``vpl`` and the tail
sinks move the frequency directly, with weight one above the loop bandwidth.
The plain run ends with two steps, a current pulled from ``vpl`` and a current
pulled from every ring tail through its sink node, and the frequency, ``vpl``
and the tail current in each segment give :math:`\partial f/\partial V_{pl}`
and :math:`\partial f/\partial I` (both steps move both quantities a little, so
the two slopes are solved together, and a quadratic through the plain segments
removes the ring's slow drift). A deck with the ring held and ``vpl`` free
(the replica loop closed) then gives ``.noise`` of the frequency itself, as a
source that weights ``v(vpl)`` and the sum of the three sink currents by those
slopes, so the correlation between them is kept.

**Modulator, detector and the loop.** The MASH 1-1 quantisation (1/12 LSB²,
shaped by :math:`(1 - z^{-1})^2` at the reference rate) reaches the frequency
through the DAC's gain and its RC filter. The BBPD is linearised as a gain and
a decision noise of variance :math:`1 - 2/\pi` a cycle, which the integral word
accumulates at the tracking step (6/16384 LSB). This is the analytic bound,
not the model's simulated word. Every source enters at the ring, so the output
sees it through :math:`1 - H(f)`, with :math:`H` the loop model's closed-loop
transfer at the fitted parameters. Above half the reference the sampled loop
no longer acts and the ring's noise is taken as it is. The jitter is the
phase noise integrated from 10 kHz to 50 MHz at 3.2 GHz. sigma_t, the random
jitter of the feedback edge at the BBPD, is the integral of the ring, replica
and bias terms from 1 kHz to 1.6 GHz. The loop transfer adds the loop's own
DSM and decision wander to it, and the estimate is repeated until sigma_t holds
within 1%.

Replica load share
------------------

The replica's noise run also prints its operating point, and the model bench
logs the PMOS share s of the replica load's current (PMOS current over PMOS
plus rppd). The replica loop sheds a dn pulse at the lowest DAC code from the
PMOS alone, because the rppd's current is fixed by the swing, so s must stay
at or above (DAC reach / gamma_min + alpha_max) / 0.8. With the DAC's reach
below mid code (11.5 to 14.2% of the tail current) and alpha at code 7 (15.1
to 18.0%) that is 0.37 at tt and 0.40 at fast, against an s of 0.49 and 0.52
(model bench runs below).

Results
-------

All figures in this section are estimates. The present figures come from the
model bench in the last whole run of .ci/run on a clean clone, with the ring
drawn with its main capacitor 2.0 um from bank bit 4: the extracted ring,
every other block on its schematic, the corner's own fit,
alpha code 6, tracking step 10, N = 32, each at the band and code on which
the fitted model locks at 3.2 GHz.

===================================== ========== ========== ==========
Source (ps rms, estimate)             tt         slow       fast
===================================== ========== ========== ==========
ring outputs                          4.08       4.68       3.79
ring tails                            2.11       1.84       2.31
replica and bias                      5.04       5.62       4.53
DSM quantisation                      0.78       0.51       1.03
BBPD and integral dither              0.26       0.27       0.24
total (limit 8, stretch 5)            6.87       7.56       6.43
random sigma_t at the BBPD            6.86       7.58       6.39
ring band and code                    11, 131    2, 121     22, 125
df/dVpl (GHz/V)                       -4.20      -2.95      -5.71
df/dI, every tail together (MHz/mA)   89.3       343        -93.6
replica load PMOS share s             0.509      0.485      0.517
ring's own, free-running, 100 kHz     -60.2      -60.3      -60.0
ring's own, free-running, 1 MHz       -82.9      -83.2      -82.3
replica chain, free-running, 100 kHz  -53.4      -53.2      -53.8
replica chain, free-running, 1 MHz    -82.7      -83.6      -82.2
===================================== ========== ========== ==========

The free-running lines are single-sideband phase noise in dBc/Hz of the ring's
own devices (outputs and tails together) and of the replica chain, before the
loop. At 100 kHz the replica chain still lies 6.2 to 7.1 dB above the ring's own
devices, and at 1 MHz the two are within 0.4 dB. The total meets the
specification's 8 ps at every corner, with 5% margin at slow, and misses the
5 ps stretch figure at every corner. Slow is the worst corner because its
loop is the narrowest (alpha times gamma 0.099 to 0.103) and because there the ring's frequency also
follows its tail current at fixed vpl (343 MHz/mA), so the tail group's diode
counts as well.

.. figure:: plots/phase_noise.png

   Phase noise by source at 3.2 GHz, output-referred, tt run above
   (estimate, extracted ring).

The plot is made by ``nilpace/noise_plot.py`` from the model bench's run
folder at tt::

   python3 -m nilpace.noise_plot RUN/logic_32/parameters.json \
       --measurement RUN/noise_measurement.json \
       --run "tt, extracted ring, band 11, code 131, whole CI run, alpha code 6"

Attempts
--------

Each attempt below is a design change, with its noise by source where it was
run. The first two rows of each corner are the starting point.

**First estimate, schematic.** Hand runs of ``noise_runs.measure`` on the
schematic with its estimated wire loads, each at the loop bench's preset band,
with the loop of the typical fit (``tests/cases/model_tt.json``) at every
corner and alpha code 4.

=============================== ======== ======== ========
Source (ps rms, estimate)       tt       slow     fast
=============================== ======== ======== ========
ring outputs                    6.32     6.31     6.11
ring tails                      2.61     2.04     2.97
replica and bias                28.81    24.93    42.73
DSM quantisation                0.97     0.97     0.97
BBPD and integral dither        0.39     0.38     0.43
total                           29.63    25.82    43.28
=============================== ======== ======== ========

At tt the output node's sensitivity peaked at +9.6 rad/pC just after the
rising crossing and had a mean of 1.2 rad/pC against an rms of 7.0, so flicker
at the outputs reaches the phase. An output node carried 0.63 nA/√Hz at
10 kHz, and vpl 675 nV/√Hz at 10 kHz and 87 nV/√Hz at 1 MHz. ``.noise`` named
the quarter-size, least-length replica load (61% at 10 kHz) and the bias
mirrors.

**Drawn ring, alpha code 4.** The model bench at tt on the extracted ring gave
6.15 ps from the ring outputs, 2.68 from the tails, 28.13 from the replica
and bias, 0.97 from the DSM and 0.39 from the BBPD, 28.9 ps in all (run
``signoff sim signoff/nilpace.toml model --corner tt`` on the commit before
attempt 4). The sign-off run of the drawn ring gave totals of 30.3 ps at slow
and 26.8 ps at fast, whose split by source was not kept.

**Attempts 1 to 3** (loads at twice the least length, tail group at l=1u, loads
at three times the least length) reached 17.3, 16.0 and no estimate at tt,
and 13.9 and 16.9 ps at slow and fast for attempt 2. They are described in
doc/failures.rst.

**Attempt 4, a whole replica chain.** The replica became a whole half stage
with the ring's own load and a ring tail's share of bias, DAC and pump
current; the ring's six loads and the replica's went to 32u/0.26u; the swing
reference current (0.78 mA into 437 Ohm, unfiltered) and the replica sink
moved to one degenerated diode with the DAC and replica-amplifier references;
every mirror on the DAC's path, the pump's standing source and the bias PMOS
legs got source resistors; the pump's standing-source gate lost its filter so
that ga's noise cancels in the tail; the replica amplifier's tail filter went
to 0.2 MHz and the tail group's diode to twice its current. The steps were
found with hand runs of the estimator's replica noise run and ``.noise``
device contributions on the extracted ring's netlist at tt, band 9, with
copies of the blocks and the loop of an alpha-code-4 typical fit:

======================================================================= ================
Change, cumulative                                                      replica, tt (ps)
======================================================================= ================
extracted ring, first cut                                               28.1
whole half-stage replica, 32u/0.26u loads, swing current from the tails 12.8
swing current at a ring tail's size, unfiltered; DAC and amplifier
references from the tail group                                          10.3
0.3 V source resistors on the bias PMOS legs, DAC reference and filters 7.4
DAC path and pump standing source degenerated, gp unfiltered            6.3
one degenerated diode for the replica group, DAC reference at 80 uA     5.2
======================================================================= ================

The circuits as committed then went through the model bench at every corner,
first with the tracking step of 6 and then with the mapped step of 10. With
the step of 6 the totals were 6.89, 7.62 and 6.50 ps at tt, slow and fast,
and with the step of 10 6.74, 7.39 and 6.40 ps (``signoff sim``). The lock
runs then moved the swing reference to 0.34 V and the replica's output stage
to 200 uA into 6 kOhm, doubled the pump's switches and scaled the DAC's upper
level shifters; a whole run on those circuits gave replica and bias 0.2 to
0.4 ps above the step-of-10 runs. The table under Results is a later whole
run, after the bias start-up windows, the PFD's dn tap and the wider gap
between the ring's main capacitor and bank bit 4.

What the estimate leaves out
----------------------------

* Correlation between nodes and between a tail and the outputs of its stage.
  The collector noise of a pair device reaches both, so the sum may be off by
  up to a factor of two in power for that device.
* The sinks' white noise near the ring's harmonics. Only their noise near the
  carrier is counted, as frequency noise through the bias term.
* The reference's own phase noise, the divider, the PFD and pump, and the
  BBPD's metastability. The budget carries 0.3 ps for the PFD, pump and
  divider.
* Nonlinear memory of a kick. After a kick the edge shift keeps creeping by
  about 2% a cycle while the bias network recovers, and only the first 1.5 to
  2.5 cycles are counted.
* Layout of the other blocks. Only the ring is extracted; the bias, replica,
  DAC and pump are schematics with their estimated wire loads.
