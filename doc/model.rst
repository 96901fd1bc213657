Loop model
==========

The loop model is an edge-by-edge simulation of Nilpace in Python (package
``loopmodel``). It follows the loop one reference edge, one feedback edge and
one detector decision at a time, with the analog side reduced to a handful of
fitted figures and the digital side either in Icarus (through cocotb) or in a
Python copy of the integral path that matches the RTL bit for bit. The same
figures also give a linearised loop, from which we take the jitter transfer,
its bandwidth and peaking, and the integral coefficient.

The package holds the model's equations only (parameters, plant, loop,
mapping, transfer and the jitter arithmetic) and imports nothing but numpy,
scipy and the standard library. Whatever runs ngspice or Icarus lives in the
bench package ``nilpace``: the fit and its block runs (``nilpace.model_fit``),
the noise runs and plot, the cocotb harness that joins the logic to the plant
(``nilpace.cosim``) and the model bench itself (``nilpace.model_bench``). A
pytest walks the model's files and fails on any other import.

Every figure in this document comes from the model. Where a parameter set is
named, ``nominal`` is the design centre in ``loopmodel.parameters.nominal``
and ``model_tt`` is ``tests/cases/model_tt.json``, the set that the model
bench fitted at tt on the extracted ring with the other blocks on the
schematic, saved by its ``--write-case`` option. The logic bench runs it.

Parameters
----------

==================== ==========================================================
Field                Meaning
==================== ==========================================================
reference_hz         reference frequency
band_hz              32 ring frequencies at mid code (128), pump off
gamma                32 values of d ln f / d ln I, one a band
tail_current_a       tail current at code 128
dac_lsb_a            tail current a DAC code
dac_tau_s            DAC filter time constant
alpha_gamma_up       relative frequency rise while up alone is high
alpha_gamma_dn       relative frequency fall while dn alone is high (positive)
alpha_steps          pump ratio of each alpha code (only ratios to the default
                     code are used)
alpha_default_code   the alpha code at which the two figures above were taken
                     (the model bench takes them at the logic's reset code, 6)
bbpd_offset_s        BBPD decision point after the reference edge
pfd_reset_s          PFD reset delay (up and dn overlap this long)
divider_delay_s      ring crossing to fb pin edge
fb_duty              fb high time as a share of N ring periods
sigma_t_s            Gaussian jitter on each BBPD decision (0 for noiseless runs)
first_edge_offset_s  the first-edge flag's decision point, fb against ref, from
                     the nominal BBPD's (positive when the flag calls fb late
                     only beyond that point; default 0)
startup_time_s       times after pd falls at which the start-up is tabled,
                     from 0
startup_share        tail current at those times as a share of its final
                     value, ending at 1
==================== ==========================================================

``Parameters.from_json`` refuses a missing or unknown key, a band list that
is not 32 long, a negative time and a divide ratio other than 28, 30 or 32,
each with a message that names it. A saved set must carry the start-up table,
and a table whose times do not rise from 0 or whose shares do not end at 1 is
refused as well. A set made in code may leave the table out (``None``), but
then the plant cannot be powered down.

Plant
-----

The ring phase is counted in ring cycles. Between events its frequency is

.. math::

   f(t) = f_b \left(1 + \frac{(x(t) - 128)\, I_{lsb}}{I_{tail}}\right)^{\gamma_b}
          \bigl(1 + s_\alpha (\alpha\gamma_{up}\, up - \alpha\gamma_{dn}\, dn)\bigr)

where :math:`f_b` and :math:`\gamma_b` belong to the selected band and
:math:`s_\alpha` is the pump ratio of the alpha code relative to the default
code. The filtered DAC level :math:`x` relaxes to the code with time constant
``dac_tau_s``. The phase integral of this law is summed in closed form
(a binomial series in the filter's remaining share of the current), so a
crossing time is exact to double precision and no time step is involved.

While pd is high the ring stands still. After pd falls at :math:`t_{pd}` the
law above is multiplied by :math:`s(t - t_{pd})^{\gamma_b}`, where :math:`s` is
the tail share of the start-up table, taken straight between its points and 1
beyond its end. The exponent is the band's gamma from the DAC codes, which
reaches well below the fitted currents early in the start-up, so the ring's
speed there is an extrapolation. The phase is summed over the table's pieces
by an eight-point Gauss-Legendre rule, and a crossing is found inside its
piece by Newton steps kept within a bracket. Once the table has ended the
closed form above takes over. The harness calls ``Plant.set_pd`` when it
drives pd, and a plant made without ``pd=True`` starts with its bias settled.

fb rises ``divider_delay_s`` after the phase passes a multiple of N and falls
after ``fb_duty`` times N more ring cycles. The PFD sets up on a reference
rising edge and dn on an fb rising edge, the first of the two sets
``up_first``, and both clear ``pfd_reset_s`` after the second. With a
non-zero ``first_edge_offset_s`` the second edge sets the flag again, to 1
when fb rose more than that offset after ref, so the flag and the BBPD
disagree for edges that fall between their two decision points. While
``pfd_reset`` is held both stay low, and the pump acts only while
``pump_enabled``. The BBPD reads the fb level at each reference edge plus
``bbpd_offset_s`` (and a Gaussian draw of ``sigma_t_s`` from the seeded
generator), so early is 1 when fb led.

An up pulse of width te therefore moves the next fb edge by
:math:`\alpha\gamma_{up} t_e`, which is the proportional path of the chip
with the pump current mirrored from the tails.

Alpha code
----------

The logic resets the pump ratio to alpha code 6, and the benches' decks run
the pump at that code, so a fit made by the model bench names code 6 and its
alpha times gamma is that of the running loop. At code 4, the earlier reset value, alpha times gamma on the extracted
ring was 0.082 at slow, and the bandwidth there was 1.364 MHz against the
row's 1.5. Code 6 raises the pump current by (4 + 1.2 x 6) / (4 + 1.2 x 4) =
1.27 by the design legs (1.235 as measured on the typical schematic), which
centres the spread of the corners in the row. The slope count is too coarse
to choose the code for each part, so the reset value itself moved.

The nominal set holds figures taken at code 4 and names that code, while
``model_tt`` names code 6. The plant scales the pump by the ratio of
``alpha_steps`` whenever the logic drives another code than the set's own. The linear loop of the transfer calculation takes the
set's own code unless it is given one (``alpha_code`` of
``transfer.loop_figures`` and ``transfer.worst_figures``), and the tracking
step below is always mapped at code 6.

Integral path
-------------

``loop.IntegralWord`` and ``loop.Mash11`` are the integral word and the
MASH 1-1 of the logic, and ``loop.IntegralPath`` joins them as the RTL does:
the decision and the reference toggle are taken at the fb falling edge, pass
two flops, move the word at the next fb rising edge, and the modulator turns
the word into a code one edge later. A decision taken at reference edge k
therefore reaches the DAC at fb edge k + 4. A pytest feeds one sequence of
decisions, loads, freezes and gear settings to both the Python and the RTL
(in Icarus) and compares word, step and code on every cycle, saturation at
both ends included.

``loop.step_offsets`` runs the closed loop from lock for the comparison with
the ten-cycle transistor run. The ring is set to run free at the slip that
the transistor deck showed before closing (positive when fb runs slow), the
loop runs three locked cycles, and then every reference edge comes ``step_s``
earlier. It returns the fb-minus-ref offset at each reference edge from the
first stepped one. ``loop.agreement_pct`` gives the largest difference of two
such records per cycle as a percentage of the step. It refuses records of
unequal length and any missing value, because a missing edge means the loop
slipped.

Coefficient mapping
-------------------

We start from the type II prototype with loop gain
:math:`A(s) = K_p/s + K_i/s^2`. The pump sets the proportional corner,
:math:`K_p = \alpha\gamma\, f_{ref}`, and the damping sets the rest,
:math:`\omega_n = K_p / 2\zeta`, :math:`K_i = \omega_n^2`, with
:math:`\zeta = 1.5`. The bilinear transform turns :math:`K_i/s` into
:math:`(K_i T/2)(1 + z^{-1})/(1 - z^{-1})`, which is an accumulator of
:math:`\kappa = K_i T^2` a cycle and a proportional share of
:math:`\kappa/2`. That share is under 1% of :math:`\alpha\gamma` and is left
to the pump.

The accumulator is the integral word. Each decision moves the word by
:math:`K_I` codes, a code moves the ring by :math:`K_{dac} = \gamma I_{lsb} /
I_{tail}` of its frequency, and the BBPD is linearised at the jitter at its
input, :math:`K_{bb} = \sqrt{2/\pi}/\sigma_t`. So
:math:`\kappa = K_{dac} K_I K_{bb} T` and

.. math::

   K_I = \frac{(\alpha\gamma / 2\zeta)^2}{K_{dac} K_{bb} T}.

The real form is this number of codes, and the integer form is the step that
``integral.sv`` takes as ``track_step``, :math:`K_I \cdot 2^{14}` rounded to
the nearest whole number (halves up, at least 1). At the design centre
(:math:`\alpha\gamma = 0.115`, 0.1% a code, :math:`\sigma_t = 2` ps) this
gives :math:`2^{-11.41}` LSB, a step of 6, which is the tracking step in the
logic.

Natural frequency
-----------------

A thesis on a digital IIR loop filter for an ADPLL (translated from
Portuguese) maps a type II prototype to the filter by the bilinear
transform, in real and integer form, and reports that the prototype's
natural frequency (its first model) missed the simulated loop, which a
second model with a correction factor fixed. Only its abstract was
available here, so we derived our own factor for this loop.

We take the natural frequency as the prototype does,
:math:`\omega_n^2 = \lim_{s \to 0} s^2 A(s)`. For the sampled loop the
latency and the DAC filter do not change this limit. Near :math:`z = 1` the
loop gain below tends to :math:`\kappa/(z-1)^2` whatever the latency, so
sampling and latency move the damping, not :math:`\omega_n`. What does
change it is the detector. The BBPD decides on the offset plus its own
jitter, but the offset already carries the loop's own wander: the
modulator's quantisation seen through the DAC filter and the dither of the
integral word. Both are fast compared with :math:`\omega_n` and close to
Gaussian, so for the slow part of the offset the mean decision is
:math:`\sqrt{2/\pi}\,\bar e / \sqrt{\sigma_t^2 + \sigma_w^2}`. The two models
are then

* model 1, the prototype: :math:`\omega_{n1} = f_{ref}\sqrt{K_{dac} K_I K_{bb}(\sigma_t) T}`,
* model 2: :math:`\omega_{n2} = c\, \omega_{n1}` with
  :math:`c = \bigl(\sigma_t^2 / (\sigma_t^2 + \sigma_w^2)\bigr)^{1/4}`.

The wander follows from the linearised loop of the next section. With
:math:`H_d(z)` the edge shift of a code held for one cycle through the DAC
filter (below) and :math:`L = 3`,

.. math::

   \sigma_w^2 = \frac{1}{\pi}\int_0^\pi
     \frac{\tfrac{1}{12}\,|H_d (1 - z^{-1})^2|^2 + K_I^2\, |H_d\, z^{-L}/(z-1)|^2}
          {|1 + A(z)|^2}\, d\theta, \quad z = e^{j\theta},

where the first term is the MASH 1-1 quantisation (uniform, 1/12 code
squared, shaped by :math:`(1 - z^{-1})^2`) and the second the random part
of the decisions. :math:`A` itself depends on :math:`K_{bb}`, so the two are
solved together. At the nominal figures and 2 ps this gives 1.07 ps, and a
locked run of 2500 cycles of the edge model shows 1.08 ps rms of offset
(``tests/test_model_transfer.py``).

The factor is checked on the edge model's response to a reference frequency
step. When the reference period shortens by :math:`\Delta`, the word must
take up a slip of :math:`\Delta` a cycle, so in the detector's linear range
the offsets sum to :math:`\Delta/\kappa` and
:math:`\omega_n = f_{ref}\sqrt{\Delta / \sum e_k}`. Each seed runs the step
both ways, with the peak offset near 0.6 of the detector's total jitter.
Results at the logic's step of 6 (nominal set, N = 32, eight pairs of 400
cycles, ``tests/test_model_mapping.py``):

=========== ================= ================= ===================
sigma_t     Measured          Model 2           Model 1
=========== ================= ================= ===================
0.5 ps      4.59 Mrad/s       5.01 Mrad/s       7.68 Mrad/s
2 ps        3.57 Mrad/s       3.60 Mrad/s       3.84 Mrad/s
=========== ================= ================= ===================

The test holds model 2 within 15% at 0.5 ps and 10% at 2 ps, and requires
model 1 to be at least a third high at 0.5 ps, where the factor is 0.65.
``mapping.corrected_integral_step`` gives the step that puts model 2 at
:math:`\zeta = 1.5`. It is larger than the prototype's because the detector's
gain is lower.

The latency costs damping instead. With the nominal set at N = 32, 2 ps and
a step of 6, model 2 gives 3.60 Mrad/s and a damping of 1.35 from the gain
alone, while the two dominant poles of the sampled loop give 3.65 Mrad/s and
1.27. The transfer calculation works with the sampled loop, so it carries
this.

Jitter transfer
---------------

Per reference cycle, with offsets in seconds (fb minus ref), the loop gain is

.. math::

   A(z) = \frac{\alpha\gamma}{z - 1}
        + \kappa\, \frac{z^{-L}}{z - 1}\, H_d(z), \qquad
   H_d(z) = \frac{1}{z - 1} - r + \frac{r (z - 1)}{z - a},

with :math:`r = \tau_{dac}/T` and :math:`a = e^{-1/r}`. The word moves
:math:`L = 3` fb edges after the decision, and :math:`1/(z - 1)` holds the
accumulation and the modulator's one edge. :math:`H_d` is the exact hold equivalent of the DAC's
first-order filter followed by the ring's phase integration, and
:math:`\alpha\gamma` is the mean of the up and dn figures scaled by the
band's gamma. The jitter transfer from reference phase to output phase is
:math:`H = A/(1 + A)`, with the detector's gain of model 2. The bandwidth is
the first frequency where :math:`|H|` falls 3 dB below its low-frequency
value, and peaking is the largest :math:`|H|` in dB.
``transfer.closed_loop`` gives :math:`H(f)` for the jitter estimate.

The transfer is checked against the edge model with a 4 ps sinusoidal
modulation of the reference edges, 3200 cycles at each frequency, 2 ps of
detector jitter (nominal set, N = 32):

=========== ==================== ====================
Frequency   Edge model           Linearised
=========== ==================== ====================
0.3125 MHz  0.76 dB, -9.0 deg    0.85 dB, -8.9 deg
1 MHz       -0.67 dB, -37.3 deg  -0.53 dB, -38.0 deg
2 MHz       -3.95 dB, -58.1 deg  -3.90 dB, -59.6 deg
4 MHz       -8.75 dB, -75.0 deg  -8.75 dB, -77.0 deg
=========== ==================== ====================

The test allows a complex difference of 0.05. Two known answers hold the
calculation itself: with the integral off the loop is first order and its
bandwidth is exactly :math:`\arccos\bigl((1 + (1-a)^2 - 2a^2)/(2(1-a))\bigr)
f_{ref}/2\pi` for :math:`a = \alpha\gamma`, and a slow loop without latency
or filter gives the continuous type II bandwidth and peaking.

``transfer.loop_figures`` gives the bandwidth and peaking at one ratio, on
the band nearest N times the reference at mid code. ``transfer.worst_figures``
repeats it at the least and greatest gamma of the set and at half and twice
the jitter estimate, and returns the least and greatest bandwidth and the
greatest peaking with the case that gave each (R2 of the design review).

Tracking step for every corner
------------------------------

The logic has one tracking step for every corner, while the model bench
judges peaking at each corner's own jitter estimate from half to twice it
and at the least and greatest gamma of the corner. The damping is least at
the least sigma_t judged, because the detector's gain rises as sigma_t
falls, and at the least alpha times gamma, because
:math:`\zeta = \alpha\gamma f_{ref} / 2\omega_n` and :math:`\omega_n` grows
only as the root of gamma. ``mapping.tracking_step`` therefore maps the step
at :math:`\zeta = 1.5` at half the least corner estimate of sigma_t and on
the least damped of the cases (each corner at each end of its gamma range).
That case asks for the least step, and at that step every other case is
damped more, so the least step is kept and rounded to a whole step.

The plain prototype leaves out the delay of the integral path. Near lock,
with :math:`z = e^{sT}` and :math:`sT` small, the integral's part of
:math:`A(z)` expands to :math:`\kappa/(sT)^2 - \kappa D/(sT)`, where
:math:`D = L + 1 + \tau_{dac}/T` counts the three cycles of latency, the
edge of the accumulator and modulator, and the DAC filter (5.7 cycles at
tt). The delayed integral thus acts as a proportional path of
:math:`-\kappa D` beside the pump, and the prototype to map is the type II
loop on :math:`\alpha\gamma - \kappa D`. Its bilinear accumulator is
:math:`\kappa = ((\alpha\gamma - \kappa D)/2\zeta)^2`, which gives

.. math::

   \sqrt{\kappa} = \frac{\alpha\gamma}{\zeta + \sqrt{\zeta^2 + \alpha\gamma D}}.

For alpha times gamma from 0.08 to 0.13 and a 17.3 ns DAC filter this
:math:`\kappa` is 9 to 14% below the plain prototype's, and it puts the
dominant poles of the sampled loop at a damping of 1.52, where the plain
prototype's gives 1.39 to 1.44. The step then follows from
:math:`\kappa = K_{dac} K_I K_{bb} T`, with the detector's gain of model 2
(the mapped sigma_t and the loop's own wander, solved together).

As a worked example (the known answer of ``tests/test_model_mapping.py``),
take gamma 1.0 in every band but one of 0.8, alpha times gamma 0.1 at
gamma 1.0, 0.1% of frequency a code at gamma 1.0, a 10 ns DAC filter and an
estimate of 8 ps, without the wander. The step is mapped at 4 ps, where
:math:`K_{bb}` is 1.995e11 /s. At gamma 0.8, alpha times gamma is 0.08 and
D is 5, so :math:`\sqrt{\kappa} = 0.08 / (1.5 + \sqrt{2.65}) = 0.02558`,
:math:`\kappa = 6.54 \times 10^{-4}` and
:math:`K_I = \kappa / (0.8 \times 10^{-3} \cdot 1.995 \times 10^{11} \cdot 10^{-8}) = 4.10 \times 10^{-4}`
LSB, which is 6.72 in units of :math:`2^{-14}` LSB. Gamma 1.0 asks for
8.23, so the step is 7.

``python3 -m loopmodel.mapping`` prints the step for fitted parameter files
and their estimates (in ps, one a file in the same order), with each case,
the case that set the step, and the bandwidth and peaking at that step
wherever the model bench judges them. It fails when peaking reaches 2 dB, or
on a missing or unreadable file or a sigma_t that is not a positive figure in
ps. The model bench saves each corner's fitted set in its run folder
(``logic_32/parameters.json``). With those files and the estimates in ps in
place of TT, SLOW and FAST:

    python3 -m loopmodel.mapping tt.json slow.json fast.json --sigma-t TT SLOW FAST

On ``model_tt`` alone at code 6 it gives:

============= ========== ====== ======================= ==============
Estimate      Mapped at  Step   Bandwidth, N = 28 to 32 Peaking
============= ========== ====== ======================= ==============
5 ps          2.5 ps     9      2.046 to 2.277 MHz      0.69 dB
8 ps          4 ps       13     2.046 to 2.276 MHz      0.64 dB
12 ps         6 ps       20     2.046 to 2.276 MHz      0.66 dB
============= ========== ====== ======================= ==============

The logic's tracking step is 10 (``TRACK_STEP_RESET`` in the logic,
``TRACK_STEP`` of the loop bench and the model). The command gave it from the
model bench's fits of the extracted ring at tt, slow and fast with the full-size
replica, at their estimates of 6.88, 7.64 and 6.46 ps: mapped at 3.23 ps on
slow at its least gamma, where the judged bandwidth is 1.666 to 1.872 MHz and
the peaking 0.57 dB.

Typical figures
---------------

The nominal set holds the typical schematic figures at alpha code 4 (gamma
0.866 in every band, alpha times gamma 0.093 up and 0.102 down, 3.2 MHz a
code at 3.2 GHz, a 10.5 MHz DAC filter). With the logic's step of 6 and the
plan's jitter of 2 ps (an assumption until the jitter estimate is wired in)
it gives:

=================================== ============================
Figure                              Nominal set, N = 28, 30, 32
=================================== ============================
Bandwidth                           1.72 MHz
Peaking                             0.88 dB
Loop wander at the BBPD             1.07 ps
Bandwidth, 1 to 4 ps                1.68 to 1.78 MHz
Peaking, 1 to 4 ps                  at most 1.33 dB
Prototype step (2^-14 LSB)          4.30, rounded to 4
Model 2 step (2^-14 LSB)            4.88, rounded to 5
=================================== ============================

The three ratios agree because the nominal set has one gamma for every band.
With band frequencies, gamma (0.81 to 0.92) and DAC taken from the typical
ring bench run (schematic) instead, N = 32 spans 1.55 to 1.84 MHz over the
extremes of gamma and 1 to 4 ps, with at most 1.46 dB of peaking.

The measured alpha times gamma is below the design centre of 0.115, so the
mapping asks for a step of 4 (5 by model 2) where the logic has 6. At 6 the
damping is 1.27 by the prototype and by the sampled loop's dominant poles,
against the 1.5 of the plan.

Lock time over offset and starting phase
----------------------------------------

The model bench takes ``lock_time_us`` as the worst of 24 cases at each N:
BBPD offsets of -20, 0 and +20 ps, each with eight reference starts spread
over one reference period (5 ns plus k/8 of a period). Every case releases
pd and rst_n together, 50 ns after the start. At N = 32 nothing is written and
the lock time counts from that release. At N = 28 and 30 the bench reads
CONTROL until the port returns its reset value and then writes the ratio,
which restarts the search, so the lock time counts from the end of that write
(csn rising). The time from pd's fall is printed beside it, together with the
span of the port's first answer, the end of the bias wait and the start of the
first count window, each with the tail share of the start-up table at that
time. The cases of one
offset run one after another in one Icarus run (``nilpace.lock_sweep``), and
each case ends at its own lock flag. A case that has not locked after 40 us
is printed as a failure and no ``lock_time_us`` is printed for that N, so the
row fails. The first-edge flag decides at its own point, set by
``first_edge_offset_s`` from the BBPD's (+4.7 ps at tt, +35.9 ps at slow and
-39.1 ps at fast, the figures of the flag circuit being reworked, entered by
hand in ``nilpace.model_fit``). A case costs about 1.2 CPU seconds, so the 72
cases add about 1.5 CPU minutes a corner.

The budget below is the worst case at slow, N = 32 (offset -20 ps, phase 1
of 8), from the model bench at slow on the extracted ring with the other
blocks on the schematic (the model bench's block runs at slow, fitted again
from their record and swept by ``python3 -m nilpace.lock_sweep``), with pd and
rst_n released together and the bias wait at 100 fb cycles.

=================================== ========
Step                                us
=================================== ========
bias wait and ring start            1.973
band search                         3.174
slope count and preset              0.760
pump pull-in, word held             0.159
acquisition on the first-edge flag  0.220
BBPD gear                           2.160
lock detection (two windows)        1.290
total                               9.736
=================================== ========

The band search is the longest step, and the worst cases are those whose
first 64-cycle lock window is not balanced, so lock detection takes two
windows. The preset division now takes 7 clocks instead of 21, which saves
about 0.14 us at every corner. Three further changes were tried and not
kept. A quarter step for the gear's larger stages, and half the gear count
for steps of 16 tracking steps or more, both left a residual that the
tracking step could not remove, so most cases at slow never locked. Raising
``settled`` only at the tracking step did not stop the second lock window
and made the worst case at slow 9.235 us. A fourth coarse search bit (bit 1
on a 32-cycle count) saves 0.32 us but picked band 18 in place of the
nearest band 17 in the sequence unit bench, so it was not adopted.

What the model leaves out
-------------------------

* Ring and reference phase noise. Random jitter enters only as the Gaussian
  draw on each BBPD decision. The jitter estimate is made separately.
* The pump's loss of short pulses. The pulse bench shows pulses under about
  100 ps passing almost nothing, while the model's pump is linear down to
  zero width.
* The BBPD's dependence on its previous decision and its metastability.
* The replica's settling (2 ns), the divider's delay variation, the DAC's
  nonlinearity and any drift of supply or temperature.
