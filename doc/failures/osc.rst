Oscillator and replica
======================

Single-ended band switches starved the ring
-------------------------------------------

The first bank switched every cap_cmim bit to vss through its own sg13_hv_nmos.
With a 1.2 V gate the switch resistance times the bit capacitance came to about
15 ps, and with all bits on the ring either stopped or ran at 4.4 GHz with 62 mV
of swing instead of near 2.5 GHz. Each bit now switches a pair of caps between
the two outputs of a stage, so each side sees half the switch resistance, and
the switch widths were sized for about 10 ps a side.

Shown by a hand run of the ring with an ideal vpl source at codes 0 and 31
(schematic, typical corner).

Replica output stage could not pull vpl down fast enough
--------------------------------------------------------

With a 50 uA output tail and a 24 kOhm pull-up on vpl, a 13% tail-current step
took 2.8 ns to settle within 3 mV. The stage sat at about 75% steering, which
left only 13 uA to discharge the load gates. The tail was raised to 150 uA with
an 8 kOhm pull-up, so the floor of vpl stays 1.2 V below vdda, and the step now
settles in 0.8 ns.

Shown by a hand run of ring and replica with a 13% step on every tail for 4 ns
(schematic, typical corner).

Bias mirror noise reached vpl
-----------------------------

The output stage runs unbalanced, so noise on its tail current goes straight to
vpl. The 50 uA mirror and the tail device added about 10 nV/rtHz at the
amplifier input at 10 MHz. An RC filter (50 kOhm, 4 pF) now sits between the
mirror diode and the tail gates, and the mirror devices use L=1u, which brings
the amplifier alone to about 3.7 nV/rtHz.

Shown by .noise of the replica loop opened at the replica load gate
(schematic, typical corner).

Ring bench measure failed after a band change
---------------------------------------------

The bench sets each transient from the period measured in the run before. Moving
from the greatest DAC current of one band to the least of the next made the
stop time too short, so the tenth rising crossing was not found and the band
was lost. The stop time now covers 16 periods of the previous run, and a failed
measure is counted and suppresses the figures.

Shown by a trial of the ring bench on bands 0 and 1 (schematic, typical corner).
