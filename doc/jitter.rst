Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the random jitter of Nilpace is an estimate. We build it from
sensitivities that noiseless transients measure and from device noise that
``.noise`` gives at fixed bias points. Every figure below and every line that
the model bench prints for it says that it is an estimate. The jitter of a
noiseless run (the ten-cycle run, the settling run) is never random jitter.

The runs are in ``loopmodel/noise_runs.py`` and the arithmetic is in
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

Results
-------

The figures below come from hand runs of ``noise_runs.measure`` on the
schematic with its estimated wire loads, with the corner header and cell
netlist of a loop-bench run, each at the loop bench's preset band for 3.2 GHz
and a code near its preset. The loop is that of the fitted
typical parameters (``tests/cases/model_tt.json``) at every corner, because
only the typical fit was at hand. They are estimates.

At tt (band 13, code 118, ring at 3.197 GHz) the sensitivity of an output
node peaks at +9.6 rad/pC just after the rising crossing of
``v(ckp) - v(ckn)``, falls to -10.8 rad/pC at 2.5 rad and turns positive
again near 4 rad. Its rms is 7.0 rad/pC and its mean 1.2 rad/pC, so flicker
at the outputs does reach the phase. The tail's sensitivity repeats nearly
every half cycle (-8.0 rad/pC at 2.5 rad, +5.4 rad/pC at 3.9 rad), with an
rms of 4.7 rad/pC and a mean near zero. The large kicks agreed with the small
ones within 8% (output) and 15% (tail) of the peak. An output node carries
15 to 48 pA/√Hz of white noise over the cycle and 0.63 nA/√Hz at 10 kHz, so
its flicker corner lies near 10 MHz. The ring's own devices put 33 to 45
pA/√Hz into a tail, with no flicker to speak of. The load gate ``vpl``
carries 675 nV/√Hz at 10 kHz, 87 nV/√Hz at 1 MHz and 19 nV/√Hz at 100 MHz,
and the ring moves by -5.3 GHz/V with it. At fixed ``vpl`` the tail current
moves the ring by only 2.8 MHz/mA (every tail together), so the sinks' noise
adds little beside ``vpl``.

=============================== ======== ======== ======== ========
Source (ps rms, estimate)       tt       slow     fast     budget
=============================== ======== ======== ======== ========
ring outputs                    6.32     6.31     6.11     1.5
ring tails                      2.61     2.04     2.97
replica and bias                28.81    24.93    42.73    2.0
DSM quantisation                0.97     0.97     0.97     1.0
BBPD and integral dither        0.39     0.38     0.43     0.3
total                           29.63    25.82    43.28    2.7
random sigma_t at the BBPD      30.0     26.1     44.3
ring band and code              13, 118  5, 130   25, 119
ring frequency (GHz)            3.197    3.182    3.178
vpl noise at 1 MHz (nV/√Hz)     87       90       80
df/dVpl (GHz/V)                 -5.3     -4.4     -9.0
CPU minutes of the runs         4.0      5.6      5.2
=============================== ======== ======== ======== ========

The budget column is the plan's, in which the ring's 1.5 ps covers outputs and
tails together. The two transients take most of the CPU time. Every ``.noise``
run finds its operating point afresh, so the held decks keep to two runs a
point. A probe first tries the operating point from the plain run's nodesets.
At slow the direct solution from them meets a NaN in an HBT's self-heating,
and gmin stepping from there took about 20 s a run, against 5 s with no
nodesets, so the decks then go without. At fast the point is found only with
them.

The estimate misses the specification's 8 ps by far, and the replica is the
reason. With the ring held, ``.noise`` of ``vpl`` names the replica's own
load device (``xreplica.xm0``, a quarter of a ring load at the least length)
as 61% of the power at 10 kHz and 38% at 1 MHz, almost all of it flicker, and
the bias block's mirrors (``xmh``, ``xnt``, ``xnh``, ``xsr``, ``xmr``) as most
of the rest. The replica senses its own load, so that device's flicker is
copied onto every load gate of the ring as frequency noise of weight one. The
ring's own outputs come second, from the flicker of the least-length load
devices. With sigma_t held at the plan's 2 ps in the loop transfer the tt
total is still 24.8 ps, so the large sigma_t is not what makes the miss.

The numerical floor (edge shift before the first kick) was 0 fs at every
corner.

.. figure:: plots/phase_noise.png

   Phase noise by source at 3.2 GHz, output-referred, tt run above
   (estimate, schematic).

The plot is made by ``loopmodel/noise_plot.py``. To make it again, take the
corner header and cell netlist that ``signoff sim signoff/nilpace.toml loop
--corner tt --samples 0`` writes (``header.spice`` and ``cells.spice`` in its
run folder) and run::

   python3 -m loopmodel.noise_plot tests/cases/model_tt.json \
       --header HEADER --netlist CELLS --folder RUN --vdd 1.5 --vdd-logic 1.2 \
       --ratio 32 --band 13 --code 118 \
       --run "tt, schematic, band 13, code 118; loop of tests/cases/model_tt.json"

This takes about 4 CPU minutes and also leaves ``RUN/noise_measurement.json``,
from which ``--measurement`` replots without running ngspice.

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
* Layout. The runs are on the schematic with its estimated wire loads.
