Loop bring-up
=============

Behavioural PFD ignored its reset
---------------------------------

The first behavioural loop held the pump off for 60 ns, but the stand-in PFD
did not use rst_n, so dn was still high from the last feedback edge when the
pump opened. The first reference edge then cleared the state, and the loop saw
a lead of 8.5 ns where the step was a lag of 1.5 ns and slowed the ring for a
whole cycle. The stand-in now clears both flops on rst_n, as the transistor PFD
does, and the bench releases rst_n 2 ns before the pump opens.

Run: behavioural loop bench at typical (fb drifted from 1.5 ns late to 0.8 ns early in 20 cycles).

DAC started from an unknown code
--------------------------------

The integral path's outputs were unknown at the operating point, so the DAC
filter started far from the preset and settled over 80 ns, well into the closed
loop. The bench wrapper of the logic now drives the preset code until the word
is loaded on the second feedback edge, and the loop closes at 60 ns, after
about four filter time constants.

Run: behavioural loop bench at typical (DAC filter at 93 LSB 30 ns into a run preset to 115).

Time step collapsed at source corners
-------------------------------------

Runs stopped with "timestep too small" at the bench supply, first at the
corners of pulse and pwl sources, then at edges of kit cells driven from the
bridges. Gear integration cleared the source corners but not the rest. The
bench sources are now smooth functions of time (tanh steps and a tanh-squared
sine for the reference) with no breakpoints, the code bits reach the DAC
through 500 ohm rather than kit buffers, and the logic takes the reference from
the source side.

Run: behavioural and part-transistor loop benches at typical (failures at 60, 240, 260 and 445 ns).

Operating point of the whole deck failed
----------------------------------------

The whole deck found no operating point, with the npn self-heating model
receiving NaN during source stepping. Without the prescaler it converged. The
converter's self-biased inverters put the prescaler clock at the TSPC's trip
point, where the dynamic stages have no stable DC state. The bench now holds the
prescaler clock low for the operating point with an initial condition, which
is released at the first time step.

Run: operating point of the whole transistor deck at typical, and the same deck with blocks removed one at a time.

Divider miscounted the real ring
--------------------------------

The first whole-deck lock run never locked: the ring ran at 3.2 to 3.47 GHz
while fb came every 10.6 to 11.8 ns, so the divider was dividing by about 36.
The divide-by-2 had been designed for a 0.3 V clock, and the ring swings only
about 90 mV a side at 3.2 GHz, so its latches free-ran. The divide-by-2 now has
an npn input amplifier, and a bench that drives it from the ring itself shows a
ratio of exactly 2 at typical and fast.

Run: whole-deck lock run at typical by hand, and the ring-driven divider bench at tt, ss and ff.

Bandgap fell into its dead state
--------------------------------

Some ring runs of the preset search, one mismatch sample of the ring bench and
one of the detector bench found no operating point: the npn self-heating model
received NaN and the bandgap sat at zero current. A nodeset on vbg fixed the ring
runs but broke the whole deck's operating point, which converged again with
noopiter. The benches now start Newton with noopiter and the nodeset, and the
loop bench tries the other ways in turn when a deck finds no operating point.

Run: ring run at band 21, code 192 (typical), ring bench sample 5 and detector bench sample 6 in the sign-off run, whole-deck operating point by hand.

Slow-corner ring dies in the slower bands
-----------------------------------------

At slow (ss, 1.425 V, 125 C) the ring does not sustain oscillation at band 21
and slower: the start-up ringing decays from 6.5 mV to 0.9 mV in 14 ns, and
the first ring bench measured that ring-down as a frequency. The bench now
counts a point only when the swing over its last three periods is 20 mV or
more, and the loop bench refuses a ring-down the same way. The ring itself is
not fixed yet: the slow corner needs more loop gain at low tail current.

Run: ring bench at slow in the sign-off run, and the ring-driven divider bench at ss.
