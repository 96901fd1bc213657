Logic
=====

The logic runs on the feedback clock fb, so it keeps running when the
reference is lost. In lock the rising edges of ref and fb coincide, so every
reference-domain signal (the BBPD decision, the PFD's dn level and first-edge
flag, and a toggle that flips on every reference edge) is taken at the falling
edge of fb, half a period away, and then passes two flops. A reference
divide-by-4 counter times the count windows only.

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
doubles after eight equal decisions, when doubling is enabled. After the first
sign change it only halves, once per sign change, down to the tracking step
(6, about 2^-11.4 LSB), and only a new load re-arms doubling. This is the fix
for the gear that never settled (R11): near lock the bang-bang loop runs in
relay cycles of 9 to 15 equal decisions, so a step that could double again
would undo each halving.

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
track_step      16    least step, reached after the sign changes
double_enable   1     allows doubling before the first sign change
freeze          1     holds the word (holdover)
code            8     DAC code from the modulator
word, step      22/16 present word and step, for the monitor
bbpd_sign       1     the decision now comes from the BBPD
tracking        1     step at the tracking value after a sign change
update          1     one fb cycle per reference cycle, when the word moves
=============== ===== ==========================================================

up_first and early are both taken at the falling edge of fb and pass two
flops, so the first decision after a load still reflects the phase before it.
The settling run therefore releases the PFD with the pump off three reference
cycles before acquisition starts.

Two points depart from the plan's gear. The plan hands over to the BBPD when
the step reaches the tracking value; the integral hands over at the first sign
change of up_first instead, while the step is still large, and gears down on
BBPD decisions from there. And the plan starts acquisition at about 1 LSB a
cycle, while the settling run starts at 1/8 LSB a cycle (preset_step 2048)
with doubling off. Its preset comes from the corner's own ring points, so the
1 ns phase step is the only error to acquire, and a larger step only drives
the word away while the proportional path pulls the phase in: from 1 LSB the
typical run rose 14 LSB above the preset and left 55.9 ps, from 1/8 LSB it left
14.3 ps. On silicon the start step must also cover the error of the slope
count, so the sequencer will choose it from the count error.

Parts not yet built
-------------------

The sequencer, band search, lock and loss-of-reference detection, holdover,
frequency monitor and register block are not built yet. Their design follows
the plan, with these rules added from the second review of the plan:

* Acquisition hands the integral from the PFD's first-edge flag to the BBPD
  once the phase is within half a period, while the step is still large, and
  gears down on BBPD decisions from there. A part whose BBPD decision point
  lies 20 ps from the PFD's then still locks within the lock-time limit. The
  lock-time run takes offsets of +20 and -20 ps.
* Acquisition starts at about 1 LSB a cycle with doubling disabled, so a sign
  change caused by the starting phase cannot leave the step far below what the
  frequency error needs. The lock-time run sweeps the starting phase over a
  whole reference period.
* Lock is dropped only after 512 equal BBPD decisions, not 32. With the
  proportional path removing 11.5% of a phase error a cycle, decisions stay
  correlated for about nine cycles, and runs of 32 equal signs come about once
  in 350 cycles on a healthy loop. A long model run with random jitter fails if
  the lock flag ever falls.
