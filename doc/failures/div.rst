Feedback divider
================

Converter dummy input below ground
----------------------------------

The first converter balanced the divider outputs with a dummy gate load on d2n whose input was
tied to vss through a resistor. The coupled swing then took that input to -0.19 V, and the dummy
PMOS saw 1.39 V from gate to source. The dummy is now a copy of the self-biased first stage, so
its input sits near vddd/2 like the real one.

Run: divider bench at tt, schematic, hand run.

Prescaler stack nodes kicked beyond the rails
---------------------------------------------

In the first TSPC prescaler the clocked devices sat next to the dynamic nodes. Clock edges pushed
a1 to -0.28 V and q2 to 1.46 V, so 1.48 V appeared across sg13_lv devices on a 1.2 V supply. The
clocked devices now sit at the rail end of each stack, the clocked NMOS is half the width of the
data NMOS above it, and the dynamic nodes carry their wire loads, which brought the figure to
1.38 V. Moving the clocked NMOS to the output end instead made it worse (1.49 V). The remaining
kicks land on the floating nodes between stacked devices and still exceed 1.32 V at tt and ff.

Run: divider bench at tt, schematic, hand runs with a per-pair printout.

Modulus control too late
------------------------

mc was first decoded from the counter flops through an a22oi and a nor2. The prescaler reads mc
about two input periods after its output edge, and with the flop delay and the two gates mc fell
too late, so one extra divide-by-3 cycle gave 17 instead of 16 at 3.35 GHz (tt) and 2.6 GHz (ss)
into the prescaler. mc is now decoded one state ahead and registered in a fifth kit flop, and the
pck buffer is stronger. The prescaler with the counter then divided correctly up to 3.6 GHz at tt
and 2.6 GHz at ss.

Run: prescaler and swallow driven through kit inverters at tt and ss, schematic, hand runs.

Slow corner lost its 2.6 GHz point again
----------------------------------------

After the divider tails were given the finger width of their reference diode, the converter
output edges moved a little and the chain divided by 36 instead of 32 at 5.2 GHz (ss). The margin
on the mc path was only one gate delay. The mc flop is now the double-drive kit flop, the q2b and
mc PMOS are narrower to lighten mc, and the q1 pull-up is wider. The chain divides by 32 at
5.2 GHz again and fails at 5.6 GHz (ss), so the margin is still small.

Run: divider bench at ss, schematic, hand runs (sweep points 5.2 and 5.6 GHz).

Ratio measured during counter recovery
--------------------------------------

The first frequency sweep measured fb over the first period after 6 ns. At the slow corner and
2.2 GHz the counter was still leaving its power-up state then, and the bench printed a ratio of
20. The bench now measures the last whole fb period of each run, and a hand run from the state
1001 showed fb periodic from its third edge.

Run: divider bench at ss, schematic, hand run (sweep point 2.2 GHz).

Divide-by-2 free-running on the real ring
-----------------------------------------

The divide-by-2 was sized for a 0.3 V clock, but the ring swings about 90 mV a side. Coupled
straight onto the tail gates, that swing could not pull the latches off their own oscillation
near 4.8 GHz, so at 3.3 GHz (tt) the outputs ran free and the ratio was 0.69. The ring now drives
one npn13G2 pair at 0.4 mA with resistive loads, and its 0.3 V outputs are coupled to the tails
instead. The ratio is 2 at both ring points at tt and ff, and the converter duty at the top point
rose from 35% to 46% at tt.

Run: divider and ring bench at tt and ff, schematic, hand runs.
