Output buffer
=============

Coupled clock gates started off centre
--------------------------------------

The first buffer bench drove the clock from a pulse source, which starts at its low level, so
the operating point charged the coupling caps in the buffer with the full clock offset. The
NMOS clock pairs then switched off centre until the gate bias had settled, with a time constant
of about 12 ns, and low output pulses fell to 23% of a period in the first enable burst. The
bench clock now starts at its common mode on a repeating PWL source, and the gate bias
resistors were halved to 10k.

Run: buffer bench at tt, schematic, hand run (min_pulse_pct 22.9).

Tail mirror off its ratio
-------------------------

The output tail was drawn with 13 um fingers and copied a diode with a single 4 um finger. The
different finger width most likely moved the threshold, and the tail gave 1.56 mA where 1.3 mA
was meant, so the buffer drew 4.05 mA from vdda (6.1 mW). The diode and every tail source now
use 2 um fingers, and the output tail was sized from the measured current.

Run: operating point of outbuf at tt, schematic, hand run.

Output clock pair steered only in part
--------------------------------------

With 0.8 mA in the clock receiver and 17 um coupling caps, the output clock pair saw 0.18 V at
its gates and left about a tenth of its current on the wrong side. The enabled output swung
0.225 V instead of 0.3 V. The receiver now runs at 1 mA, the coupling caps are 22 um square and
the clock pair is 60 um wide.

Run: buffer bench at tt, schematic, hand run (swing_v 0.225).

Level shifter kicked above vdda
-------------------------------

The hv NMOS pair of the enable level shifter was widened to 10 um for tail headroom at the slow
corner. Its gate to drain capacitance then kicked the 6k loads 0.15 V above vdda on each enable
edge, and the first master latch saw 0.48 V of forward base to collector bias with 0.16 V
across collector and emitter. The pair went back to 4 um and each shifter output got a 40 fF
cap_cmim to vdda, which holds the kick near 20 mV.

Run: buffer bench at ss (1.425 V, 125 C), schematic, hand run of the first 20 ns with the HBT
node voltages logged.
