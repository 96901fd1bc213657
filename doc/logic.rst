Logic
=====

The logic runs on the feedback clock fb, so it keeps running when the
reference is lost. In lock the rising edges of ref and fb coincide, so every
reference-domain signal (the BBPD decision, the PFD's dn level and first-edge
flag, and a toggle that flips on every reference edge) is taken at the falling
edge of fb, half a period away, and then passes two flops. A reference
divide-by-4 counter times the count windows only.

The top, ``nilpace_logic``, holds the sequencer, the band search, the lock and
loss-of-reference detectors, the frequency monitor and the register block
around the integral path. Its divide-by-4 toggle changes on every fourth
reference edge, so each level lasts 40 ns and is seen by fb down to 25 MHz.
The BBPD decision moves the integral word on every reference cycle (R8).
pd resets everything, and rst_n resets everything but the register block.
Both act at once, and their release is synchronised to fb. The registers
therefore keep what was written while rst_n is low, and the search starts
with them.

=========== ===== ===================================================================
Port        Bits  Meaning
=========== ===== ===================================================================
fb          1     feedback clock from the swallow counter, clocks the logic
ref_clk     1     100 MHz reference, clocks only the toggles
rst_n       1     asynchronous reset, active low, of all but the registers
pd          1     power-down, holds the logic and the registers in reset
early       1     BBPD decision, 1 when fb led ref
up_first    1     PFD first-edge flag, 1 when ref came first
dn          1     PFD dn level, read at the fb falling edge
sclk        1     register port clock, at most fref/8
csn         1     register port select, active low
mosi        1     register port data in
miso        1     register port data out, low while csn is high
band        5     cap-bank band, a higher band is slower
code        8     DAC code, 1 to 253
alpha       3     pump ratio
pump_en     1     pump enable
pfd_reset   1     holds the PFD in reset
ratio       2     divide ratio, 0, 1 and 2 for N = 28, 30 and 32
out_en      1     output buffer enable
lock        1     lock flag
lor         1     loss of reference
cal_fail    1     calibration failed
=========== ===== ===================================================================

Start-up
--------

The divide ratio and the other controls are written before the search, so
that the first search already runs at the right N. The register block runs on
fb, and fb runs only once the bias has started after pd falls. In the model
with the start-up table of the bias at tt (logic bench case early_write on
``model_tt``), fb first rises 0.22 us after pd falls, and a read of CONTROL
started 0.3 us or more after pd falls returns the reset value, while one
started at 0.2 us does not. The block is held in reset until fb has run two
cycles, so a write made before fb runs is lost without an error bit. A frame
that fb's start cuts short is lost too, and it sets the error bit (the
early_write case writes from pd's fall and reads the error bit set). The user
therefore reads CONTROL until it returns its reset value (0x000832) before
writing. A PHY integrator brings the PLL up as follows:

1. Hold pd high and rst_n low while the supplies and the reference come up.
   pd must be high at power-up, because it is the only reset of the register
   block.
2. Release pd, with rst_n low or together with it. The bias starts and the
   ring runs at band 16 and code 128 with the pump off. Read CONTROL until it
   returns 0x000832, which shows that fb runs and the port takes writes.
3. Write CONTROL (ratio, alpha, out_en) and, if needed, PRESET_STEP and
   TRACK_STEP, at most at sclk = fref/8.
4. Release rst_n if it is still low. The search starts with the written
   ratio, and the lock time is counted from here. The bias wait is counted
   from the release of pd, so after a write the search starts at once.
5. Wait for lock, or for cal_fail.

With rst_n released together with pd, N = 32 needs no write and the lock
time counts from the release. At N = 28 or 30 the write of step 3 then falls
after the sequencer has left SETTLE and restarts the search, so the lock time
counts from the end of that write. A ratio written later, in any state after
SETTLE, restarts the search in the same way. A write with rst_n low does not,
because the sequencer is held in reset, and neither does one in SETTLE, whose
search starts with the new ratio anyway.

Sequence
--------

The bias and the ring start when pd falls, and they run at band 16 and code 128
with the pump off and the PFD held in reset for as long as rst_n stays low. A
counter on the register block's reset marks the bias settled 100 fb cycles
after fb starts. The search then starts with the tails within 0.3% of their
final current, a fifth of one count in a 64-cycle window, so no band decision
and no slope count moves by it. The lock cases of the model give (N = 32,
pd and rst_n released together):

====== ============== ============================ ==========
Corner Wait ends (us) Tails short at first window  Worst lock
====== ============== ============================ ==========
tt     1.49           0.18%                        8.98 us
slow   1.97           0.09 to 0.10%                9.67 us
fast   1.11           0.30%                        8.50 us
====== ============== ============================ ==========

The wait ends are counted from pd's fall. The figures are the model bench's
in the last whole sign-off run (ring extracted, the main capacitor 2.0 um from
bank bit 4, other blocks schematic), with the start-up table of the present
bias. The fb cycles are longest at slow (15 ns a cycle at the end of the
count), so the count costs most there. A count of 120, swept by ``python3 -m
nilpace.lock_sweep`` on the model bench's block runs with the ring drawn
before that gap, brought every corner within 0.16% but put the worst lock at
slow at 9.95 us, which leaves no margin to the 10 us limit.

The sequencer leaves SETTLE when the bias is settled and the reference is
present, so when rst_n follows pd at once it waits the whole count, and when
rst_n comes after a register write it waits only for the reference. The band search and the slope count follow,
still with the pump off, and give the band and a preset for the integral
word. The sequencer then releases the PFD and opens the pump with the preset
word held for 16 reference cycles (pull-in), and loads the word with acquire
set. The lock detector ends acquisition. The state is readable in the status
register and as ``u_sequencer.state``.

== ========= ============================================ ==========================================
#  State     Outputs                                      Leaves for
== ========= ============================================ ==========================================
0  SETTLE    band 16, code 128, pump off, PFD in reset    SEARCH with the bias settled, or WAIT_REF
1  SEARCH    band under trial, code 128                   SLOPE when the band is chosen
2  SLOPE     chosen band, code 251 or 2                   PRESET after the count
3  PRESET    code 128                                     ARM after 21 fb cycles, or FAIL
4  ARM       preset word through the modulator, held,     ACQUIRE after 16 reference cycles (64
              PFD on, pump on                              after holdover)
5  ACQUIRE   pump on, integral on up_first then early     LOCK, or SEARCH after 500 reference cycles
6  LOCK      lock high                                    HOLDOVER on loss, ACQUIRE on unlock
7  HOLDOVER  word frozen, pump off, PFD in reset, lor     ARM when the reference is back
8  WAIT_REF  band kept, code 128, pump off, PFD in reset  SEARCH when the reference is back
9  FAIL      cal_fail high, code 128, pump off, PFD reset SEARCH on a new ratio
== ========= ============================================ ==========================================

SEARCH, SLOPE, PRESET, ARM and ACQUIRE go to WAIT_REF when the reference is
missing, and only LOCK goes to HOLDOVER (R6). SETTLE goes to WAIT_REF when the
reference is still missing 100 fb cycles after rst_n release and the bias is
settled. A new ratio written to the control register restarts the search from
any state but SETTLE, and clears cal_fail.

Acquisition has 500 reference cycles (5 us) after the pull-in. The first
time-out restarts the search, and a second one in a row raises cal_fail. Lock
clears the count of time-outs. We allow 5 us rather than 4 us because at alpha
codes below the default the lowest gamma can need more than 4 us (see Integral
path), and a restart would throw that lock away.

With the default constants the path to lock takes, in reference cycles at
fref = 100 MHz, about 316 for the search (three trials of 4 + 32, three of
4 + 64 and up to 4 before the first), 68 for the slope count and 21 fb cycles
for the preset. With rst_n released with pd the pump opens 5.4 us after the
release at tt, 1.5 us of it the bias wait, and with the ratio written
afterwards it opens 4.0 us after the end of the write (the worst lock cases
at N = 32 and 28 of the lock sweep at tt, model).
The pull-in, acquisition and lock detection then take 2.9 to 4.3 us in the
model at the typical fit and up to 4.9 us at gamma/sqrt(2) (see Integral path).

Band search
-----------

A trial sets a band at code 128, waits one change of the divide-by-4 toggle (4
reference cycles) for the ring and the DAC filter, and counts fb cycles between
two later changes. A new band is set on a change, so the wait is a full 40 ns.
The ring follows a band switch within a few nanoseconds, and at the slope count
the 17 ns DAC filter leaves about 10% of the code step 40 ns later, whose
remaining area (about 2 ns of the 640 ns window) moves c2 by under 0.05 of a
count. The first trial after a start waits one change more, since a start can
fall just before a change, and a restart from lock also moves the code back to
128. The window is 32 reference cycles for the three upper bits and 64 for the
two lower ones. At the right frequency fb equals the reference, so the count
equals the window length whatever N is. A count at or above the window length
means the ring is fast, and the trial bit (more capacitance) is kept.

The windows are no shorter than the decisions need. A count is good to one
cycle, 3.1% in a 32-cycle window, which is about one band step near 3 GHz
(2.8 to 3.4% between bands 13 and 18). The upper bits decide between bands
within one to three steps of the targets for N = 28 to 32, so a 16-cycle window
could land the search two bands off, beyond what the neighbour count repairs.

A binary search ends next to the target, on whichever side. We therefore count
the neighbour of the last trial as well (the next slower band if the last trial
was fast, the next faster one otherwise) and keep the band whose count lies
nearer 64 (R7). A tie keeps the last trial. When the last trial is band 31 and
still fast there is no neighbour to count. With the manual band enabled, only
that band is counted.

The search runs only after a reset release, a new ratio or an acquisition
time-out, never while locked, so temperature is followed by the integral word
alone. The ring slows by about 0.095% per degree at a held band and code, the
DAC reaches at least 8.3% either side of code 128, and the search leaves up to
3.3%, so the word stays in range for about 50 C of change after the search
(figures and runs in the datasheet, Band plan). Beyond that the word reaches
its end and lock drops. The loop then sits in ACQUIRE until the 500-cycle
time-out sends it back to SEARCH, which we have not run. A PHY that expects a
wider change pulses rst_n to search again at a time of its choosing. Writing
CONTROL with the ratio it already holds does not restart the search.

Slope count and preset
----------------------

The kept band's count c1 at code 128 and a second count c2 at an end code give
the DAC's slope in frequency, which is gamma (R5). The second count is taken at
code 251 when c1 is below 64 (the ring is slow) and at code 2 otherwise, the
ends of what the integral word can hold, in a 64-cycle window after the same
settling. The preset word is then

    word = 128 + (64 - c1) * (code2 - 128) / (c2 - c1)

with 14 fraction bits, from a 21-cycle restoring division. For example
c1 = 63 and c2 = 71 at code 251 give 143.375.

When c2 has not reached 64 either, the target lies beyond the DAC from this
band. On an end band in that direction (band 0 for a slow ring, band 31 for a
fast one) the sequencer raises cal_fail at once (R7). On any other band it
loads the end code and goes on, and the acquisition time-out ends the attempt
if the loop cannot lock.

Acquisition and lock
--------------------

Acquisition starts with a pull-in. The preset word goes to the modulator, the
PFD is released and the pump opens, but the word is held for 16 reference
cycles, in which the proportional path removes 80 to 90% of the starting phase
error (it takes 7 to 10% a cycle). The phase then sits near the static offset
that the residual frequency error holds, which has the sign the integral
needs. Without the pull-in, the first-edge flag drove the word against the
starting phase for up to 25 cycles, 25 LSB the wrong way at 1 LSB a cycle,
and the first sign change marked the end of the phase transient rather than
the frequency error passing zero.

Acquisition then loads the integral word with acquire set, the preset step
register (1 LSB a cycle by default) and doubling disabled. The integral takes
its sign from up_first and hands over to the BBPD at the first sign change,
while the step is still large, then gears down on BBPD decisions (see
Integral path). The early handover is
meant to let a part whose BBPD decision point lies 20 ps from the PFD's still
lock within the lock-time limit, so the lock-time run takes offsets of +20 and
-20 ps and sweeps the starting phase over a whole reference period.

The lock detector counts reference updates while the integral is settled, that
is on the BBPD with a step whose next halving gives the tracking step (16 or 6
with the default registers). Lock is declared after a window of 64 such updates
in which between 16 and 48 decisions were early and dn was never high at an fb
falling edge. A window that sees the integral leave that state or dn high
starts again. At a step of 16 each decision moves the word by 0.001 LSB, about
one part in a million of frequency, so the loop is already the bang-bang relay
around the right word that it is at 6, and its decisions balance in the same
way. The window may therefore run during the last gear stage. In the model this
brings the lock flag about one gear count (0.2 to 0.3 us) earlier. The PFD's up
output does not reach the logic. A phase error of more than half a period on
that side gives decisions of one sign, which the balance rule refuses.

Lock is dropped only after 512 equal BBPD decisions in a row, not 32. With the
proportional path removing 11.5% of a phase error a cycle, decisions stay
correlated for about nine cycles, and runs of 32 equal signs come about once
in 350 cycles on a healthy loop. A long model run with random jitter fails if
the lock flag ever falls. An unlock reloads the word where it stands, with the
preset step and doubling enabled, which is the only way doubling is re-armed
(R11), and acquisition starts again.

Loss of reference and holdover
------------------------------

In lock, dn still high at an fb falling edge means fb rose and no reference
edge followed. The first such sample cuts the pump and resets the PFD, and a
second one in a row raises lor and the sequencer enters holdover (R3). If the
second sample is low, the pump and PFD are released again. The samples pass the
same two flops as every reference-domain signal, so after the last reference
edge the pump is cut 4 fb cycles later and lor rises 5 fb cycles later (a
little over 5 reference periods, since dn slows fb until the cut).

In every state a gap counter counts fb cycles since the last change of the
divide-by-4 toggle. After 24 cycles without a change the reference is missing
and lor is raised. At the fastest fb that the search can produce (the middle
band at mid code, about 4.2 GHz at the fast corner, 150 MHz at N = 28) a change
comes every 6 fb cycles, so the count never trips while the reference runs.
The reference counts as present again after four regular changes, and lor then
falls.

In holdover the integral word is frozen and the modulator keeps running on it,
the pump is off and the PFD is held in reset. When the reference is back only
the phase has to be pulled in, since the word is still the one that locked.
The sequencer releases the PFD and turns the pump on with the word frozen for
64 reference cycles, in which the proportional path shrinks a phase error of a
whole period to a few tens of picoseconds (it removes 9 to 12% a cycle). The
integral then resumes from the frozen word on the BBPD at the tracking step,
and the lock detector runs as after acquisition. We keep the word still during
the pull-in because the first-edge flag would otherwise walk it away for as
long as the phase error lasts, and the tracking step needs about a microsecond
to bring it back. The stretch row wants the lock flag within 2 us of the
reference's return. If the reference drops again during the pull-in the word
has not moved and the sequencer returns to holdover. Once the integral runs
again, a loss goes to WAIT_REF.

Frequency monitor
-----------------

The monitor counts fb cycles over 1024 reference cycles (256 changes of the
divide-by-4 toggle), in windows that run back to back. In lock the count is
1024 for every N, and with fb at 3.0 GHz / 32 it is 960. A window during which
the reference goes missing is dropped. The count keeps the last complete
window, the valid bit falls as soon as the reference is missing, and it rises
again when a whole window has been counted after the return.

Registers
---------

The register port is SPI mode 0, sampled by fb through two flops on each pin.
A frame is a command byte (bit 7 set for a read, bits 6..0 the address)
followed by 24 data bits, most significant first. A write takes effect when
csn rises after exactly 32 bits. For a read, miso carries the register's bit
23 from the eighth sclk rising edge on and moves to the next bit after each
following rising edge, so the host samples it on rising edges as usual. The
register bench runs the port at sclk = fref/8 with fb at 100 MHz and 56 MHz.

The register block is reset by pd alone, so what was written with rst_n low
stays (see Start-up).

A write that cannot be honoured changes nothing and sets the error bit in the
status register. These are a ratio of 3, a step of 0, a write to a status or
unknown address and a frame of other than 32 bits. A read of an unknown address
returns zeros and sets the error bit too. The next accepted write clears it.

======= ============ ====== =================================================================
Address Name         Access Fields (reset value)
======= ============ ====== =================================================================
0x00    CONTROL      r/w    1..0 ratio (2), 2 out_en (0), 5..3 alpha (6), 6 manual band
                            enable (0), 11..7 manual band (16)
0x01    PRESET_STEP  r/w    15..0 acquisition start step, 2^-14 LSB (16384)
0x02    TRACK_STEP   r/w    15..0 tracking step, 2^-14 LSB (10)
0x10    STATUS       r      3..0 state, 4 lock, 5 lor, 6 cal_fail, 7 error, 12..8 band,
                            13 monitor valid
0x11    SLOPE        r      9..0 count c1 at code 128, 19..10 count c2 at the end code,
                            20 end code is 251
0x12    WORD         r      21..0 integral word
0x13    MONITOR      r      13..0 fb cycles in 1024 reference cycles, 14 valid
======= ============ ====== =================================================================

A new ratio restarts the search. Writing the ratio that is already set does
not. The manual band takes effect at the next search.

Timing constants
----------------

The top's parameters carry these constants, and the benches use the defaults.

======================= ======= ======================================================
Parameter               Default Meaning
======================= ======= ======================================================
BIAS_SETTLE_CYCLES      100     fb cycles of bias and ring settling after pd release
SETTLE_TICKS            1       toggle changes of settling before each count window
COARSE_TICKS            8       toggle changes in a window of the three upper bits
FINE_TICKS              16      toggle changes in the other windows (64 cycles)
ARM_CYCLES              16      reference cycles of pull-in before acquisition, word held
GEAR_MAX                48      longest gear count
RELOCK_PULL_CYCLES      64      reference cycles of pull-in after holdover, word frozen
ACQUIRE_TIMEOUT_CYCLES  500     reference cycles of acquisition before a time-out
LOCK_CYCLES             64      updates in a lock window
LOCK_BALANCE            16      largest departure of the early count from half a window
UNLOCK_RUN              512     equal decisions that drop lock
MISSING_CYCLES          24      fb cycles without a toggle change for a missing reference
PRESENT_TICKS           4       regular toggle changes for a present reference
MONITOR_TICKS           256     toggle changes in a monitor window
======================= ======= ======================================================

Integral path
-------------

The integral path is built and runs inside the transistor lock run through
d_cosim with Icarus.

================== =================================================================
Module             Function
================== =================================================================
integral_path      brings ref and the BBPD decision onto fb, one update per
                   reference cycle, integral word and modulator
integral           22-bit word (8 integer bits to the DAC, 14 fraction bits), moved
                   once per reference cycle against the decision
dsm                MASH 1-1 on the word, input held to 2.0 .. 251.999 so the code
                   stays in 1 .. 253
================== =================================================================

The decision that moves the word has two sources. After a load with acquire
set, it comes from the PFD's first-edge flag (up_first), which is right over a
whole reference period and so can pull in a large phase error. The first time
that flag changes sign, the phase has just passed zero, and the integral hands
over to the BBPD decision (early) for good, with bbpd_sign set. The BBPD is the
finer detector near lock, and its decision point lies within a few tens of
picoseconds of the PFD's. A load with acquire low starts on the BBPD at once.

The step of the integral word is geared. It is loaded with the word (a preset
step in units of 2^-14 LSB). Before the first sign change of the decision it
doubles after eight equal decisions, when doubling is enabled. At the first
sign change it halves, and from then on it halves every gear_cycles updates
(the gear count, set from the slope count and the alpha code) whatever the
decisions do, down to the tracking step (6, about 2^-11.4 LSB). A halving that
would give less than two tracking steps gives the tracking step itself, so 16
is followed by 6. The step never grows again, and only a new load re-arms
doubling. This keeps the fix for the gear that never settled (R11): near lock
the bang-bang loop runs in relay cycles of 9 to 15 equal decisions, so a step
that could double again would undo each halving.

The count comes from the relay. Near lock the phase follows the frequency error
of the word through the proportional path, a first-order lag of 1/(alpha gamma)
reference cycles (about 10 at the typical fit and 15 at gamma/sqrt(2)), plus
about six cycles from a decision to the DAC (half-cycle capture, two flops, the
word and modulator registers and the 17 ns DAC filter). The decisions therefore
change sign a lag L after the word passes the right value, when the word is
already s L beyond it. In the model L is 16 cycles at the typical fit and 24 to
26 at gamma/sqrt(2). A gear that halves only at sign changes comes back at s/2
in 2L cycles and overshoots for another L, so every halving costs 3L, about 45
cycles (0.43 us a halving in the logic bench), and the twelve halvings from 1
LSB to the tracking step need about 5 us, more than the acquisition time-out.
With a halving every G cycles from the handover, the steps still to come after
the handover at s0/2 add up to s0 G, which must cover the overshoot s0 L, so G
must exceed L. The ten halvings from 8192 to 6 then take 10 G cycles. In the
model the least G that locked from every start was 18 at the typical fit and 26
at gamma/sqrt(2). With 17 and 25 some starts left the word short of the right
value (the step shrinks faster than the word can travel), and the tracking step
then needed microseconds for the rest. A larger G is safe but slow, at about
0.1 us for each cycle added.

The gear count therefore follows the lag, which the logic can estimate from
what it has measured. The slope count's difference d (c2 - c1, taken positive
in the direction of the end code) is 64 times the relative frequency step from
code 128 to the end code, about 64 gamma times 125 DAC LSB over the tail
current. The pump's alpha gamma is gamma times the pump's share of the tail
current. Their ratio depends on current ratios alone, which the bias sets from
one reference, so 1/(alpha gamma) is close to K / d at a given alpha code.
At code 4 the fitted typical set gives d = 7.7 to 8.1 and K = 76 to 83 at
N = 28 to 32, and the same K at gamma/sqrt(2) (d = 4.9 to 5.4), so we take
K = 80 there. The pump current of code c is about (c + 4)/8 of code 4's. The
top holds the gear count as a table over d (1 to 15) and the alpha code,

    G = ceil(640 / ((c + 4) d)) + 14, at most 48

where the 14 cycles cover the path from a decision to the DAC and a count that
reads one off at each end. Each count reads one of the two integers around its
true value, so d reads within two of the true difference. At code 4, at
gamma/sqrt(2) and N = 32 (true d = 5.4) it reads 5, 6 or 7, and the table
gives 30, 28 or 26, at least the 26 that the model needs. At the typical fit
it reads 7, 8 or 9 and gives 26, 24 or 23, against the 18 that the model
needs. A difference of zero or of the wrong sign gives 48. The cap keeps ten
halvings (480 cycles) within the 500-cycle time-out.

============ == == == == == == == == == == ==
d            3  4  5  6  7  8  9  10 11 12 15
G at code 6  36 30 27 25 24 22 22 21 20 20 19
G at code 4  41 34 30 28 26 24 23 22 22 21 20
============ == == == == == == == == == == ==

Code 6 is the reset value. Codes 0 and 7 give 48, 48, 46, 41, 37, 34, 32,
30, 29, 28, 25 and 34, 29, 26, 24, 23, 22, 21, 20, 20, 19, 18 for the same d.

The reset value was 4 until the loop's bandwidth was centred (see Alpha code
in the loop model's document), and the least counts that the model needed, as
well as the model's lock times below, were found at code 4. At code 6 the
pump's lag 1/(alpha gamma) is about 1.24 times shorter, and the table's lag
part shrinks by 8/10. The model study of the least count has not been
repeated at code 6. The logic bench runs the logic at its reset code.

Later sign changes do not halve the step. Near the right value the dither of
the modulator flips single decisions, and a gear that halved on every flip
fell to the tracking step within a few cycles with the word still 0.05 to
0.15 LSB off, which the tracking step needs 1 to 2 us to remove. Halving on
sign changes only after runs of 4 to 12 equal decisions, on top of the time
gear, was slower in the model too, because the runs around a turning point are
long as well.

In the model (the closed loop of the plant with this integral, the pull-in and
the lock rule, preset 2 to 20 LSB off on either side, eight starting phases,
N = 28, 30 and 32, with the gear count of every reading the counts can give)
lock comes 2.9 to 4.3 us after the pump opens at the typical fit, 3.2 to 3.6 us
on average, and 3.2 to 4.9 us at gamma/sqrt(2). The search, slope count and
preset before it take 5.1 us after an rst_n released with pd and 4.2 us after
one released after a register write. The plan allows 2.0 us for acquisition
and 0.6 us for lock detection, so the gear is still about 0.6 us slower than the
plan on average at the typical fit. In the logic bench, run with the start-up
sequence above at alpha code 6, lock comes 7.3, 7.3 and 8.1 us after rst_n
release at N = 28, 30 and 32 and 8.5 us in the low-gamma case with the target
midway between bands. The worst start in the model at N = 32 gives about
9.3 us at the typical fit and 9.9 us at gamma/sqrt(2).

=============== ===== ==========================================================
Port            Bits  Meaning
=============== ===== ==========================================================
fb, ref_clk     1     feedback and reference clocks
early           1     BBPD decision, 1 when fb led ref (word goes down)
up_first        1     PFD first-edge flag, 1 when ref came first (fb late)
acquire         1     with load, starts on up_first and hands over to early
load            1     loads preset_word and preset_step on the next fb edge
preset_word     22    word after a load
preset_step     16    step after a load, 2^-14 LSB units
track_step      16    least step, reached by the gear
double_enable   1     allows doubling before the first sign change
gear_cycles     6     updates between halvings after the handover (25 if
                      left unconnected, from the gear table in the top)
freeze          1     holds the word (holdover)
code            8     DAC code from the modulator
word, step      22/16 present word and step, for the monitor
bbpd_sign       1     the decision now comes from the BBPD
tracking        1     step at the tracking value after a sign change
settled         1     on the BBPD with a step whose next halving gives the
                      tracking step, enables the lock detector
update          1     one fb cycle per reference cycle, when the word moves
=============== ===== ==========================================================

up_first and early are both taken at the falling edge of fb and pass two
flops, so the first decision after a load still reflects the phase before it.
The settling run therefore releases the PFD with the pump off three reference
cycles before acquisition starts.

Three points depart from the plan's gear. The plan hands over to the BBPD when
the step reaches the tracking value; the integral hands over at the first sign
change of up_first instead, while the step is still large, and gears down on
BBPD decisions from there. The plan halves at sign changes, while the integral
halves on a count after the handover. And the plan starts acquisition at about
1 LSB a cycle, while the settling run starts at 1/8 LSB a cycle (preset_step
2048) with doubling off. Its preset comes from the corner's own ring points, so
the 1 ns phase step is the only error to acquire, and a larger step only drives
the word away while the proportional path pulls the phase in: from 1 LSB the
typical run rose 14 LSB above the preset and left 55.9 ps, from 1/8 LSB it left
14.3 ps (transistor settling runs with the earlier gear, which halved at every
sign change). On silicon the start step must also cover the error of the slope
count (one count in 64 is 1.6% of frequency, about 16 LSB at the design DAC
gain), so the sequencer starts at the preset step register, 1 LSB by default.

The settling run has no slope count, so its gear count should be the table's
value for the slope that its corner's ring points give, d = 64 (f(end code) -
f(128)) / (N fref) in magnitude, rounded to the nearest count, which is what
the logic would use in that corner. At the typical fit d = 8 gives 24. On the
model's closed loop from the settling run's start (1 ns step, step 2048,
preset exact), the largest offset over the last 20 of 130 cycles is 9.2 ps
with 24 against 14.6 ps with 28 at the typical fit, and 72.7 ps with 30
against 82.8 ps with 28 at gamma/sqrt(2), where d reads 5. With the preset
1 LSB high the typical run gets worse (58.5 ps with 24 against 30.6 ps with
28), because the shorter gear leaves less time for the word to travel. These
runs were made at alpha code 4. The settling run leaves gear_cycles
unconnected, so it now takes 25, the table's count at d = 6 and code 6, and
the loop bench has not been run with it yet.

Verification
------------

Icarus benches under tests/rtl check each module against known answers from
pytest: the band search on a ring whose bands are 6% apart (counts of exactly
64 on a band, 48 on a fixed band, and a search time of 310 to 320 reference
cycles), the lock rules
(64 balanced updates, 512 equal decisions, runs of 511 and of 32 kept), the
two-sample dn rule and the gap count, every register and refused write, and
the frequency monitor through the top. ``python3 -m nilpace.logic_reset``
compiles the top in Icarus, holds pd and rst_n with the clocks stopped, starts
the clocks, releases pd and then rst_n, and prints the number of output bits
that were x or z at any of four looks as ``reset_unknowns``. Yosys synthesises
the top through read_slang with no latch. The closed loop around the model is
the logic bench's.

The sequence bench runs the top around an edge-by-edge test ring in Icarus
(bands 2.8% apart, a DAC span of 24%, the pump moving the next fb edge by
0.115 of each PFD pulse, no noise and no DAC filter). It covers start-up, a
reference that comes 3 us late, a reference lost during the search, holdover
and relock, a ring too fast on every band, detectors of the wrong sense, a new
ratio, the manual band and a 2% jump of the ring in lock, which must drop lock
through the 512-decision rule and acquire again with doubling enabled. It
also reads the gear count at every alpha code after lock and with the slope
count forced to no difference, the wrong sign and a steep slope, which pytest
compares with the table of the model's twin. With the default constants the
test ring locks 8.1 us after reset release, 3.1 us after the pump opens, and
relocks 1.57 us after the reference returns from
holdover. lor rises 4.9 reference periods after the last edge, one period
after the pump is cut. The integral bench checks the gear on its own: the
halving 28 updates after the handover and not before, no halving on a run of
alternating decisions, the drop from 16 to the tracking step with settled
already high at 16, and runs of 3,
12 and 40 equal decisions alternating, which must bring the step down to the
tracking value without a single rise.
