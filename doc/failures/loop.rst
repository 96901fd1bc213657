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
