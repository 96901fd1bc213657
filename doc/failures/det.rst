Detectors
=========

Plain delayed reset gave a 500 ps overlap
-----------------------------------------

The first PFD reset its two sg13g2_dfrbp_1 flops through a NAND, two inverters
and an AND, and took up and dn straight from the flop outputs. The flop needs
about 300 ps from RESET_B to Q, so up and dn overlapped for 500 ps at zero
offset instead of about 150 ps. The outputs are now gated by the delayed reset
itself through an AND each, with four inverters in the chain, and the overlap
came to 170 ps on up and 166 ps on dn.

Shown by a hand run of the sweep deck with the first PFD at zero offset, and by
the pfd_sweep bench for the figure after the fix (schematic, typical corner).

A 170 ps overlap left a dead zone in the pump
---------------------------------------------

With the pump on up and dn, the net charge stayed within 1 fC for every offset
from -16 ps to +16 ps. The pump's switch drivers shortened a 176 ps up pulse to
53 ps at the switch gates, and a 165 ps dn pulse lifted its switch gate to
0.34 V only. The reset chain was lengthened to eight inverters, which sets the
overlap near 280 ps, and both switch gates then reach the full 1.2 V with
widths within 7 ps of the PFD pulses. The longer overlap raises the charge
that the mismatch of the pump's up and dn currents leaves at zero offset in
proportion.

Shown by the detector bench and a hand run of it at offsets of -16, 0 and
+16 ps, both with the pump (schematic, typical corner).

First-edge flag from up and dn inherits the blind zone
------------------------------------------------------

The first flag was a kit flop clocked by dn that sampled up. A ref edge that
arrives while the phase flops are being reset is lost, so with fb about a
period late the PFD pairs each fb edge with the next ref edge and reports the
wrong order. With the plain delayed reset the flag was wrong at +9.0, +9.5,
+9.7 and +9.9 ns and at -9.7 ns. The flag now counts edges in its own toggle
flops, as in the next entry. The pump outputs keep the blind zone, which the
pfd_sweep bench reports as pump_sign_errors.

Shown by the pfd_sweep bench run with the first PFD at six offsets (schematic,
typical corner).

Toggle parity sampled by kit flops depended on the edge direction
-----------------------------------------------------------------

The flag was then taken from toggle flops on ref and fb that only rst_n
clears, with a kit flop sampling the ref toggle at each fb toggle. The
aperture of a kit flop differs by about 60 ps between a rising and a falling D,
and near zero and near a full period the ref toggle moves in opposite
directions. The flag flipped at +16 ps and +13 ps of offset near zero but at
-46 ps and +79 ps from a full period, so an offset 30 ps short of a period read
the wrong sign. Each toggle now has a twin flop that holds its previous state,
and a sense amplifier compares the complementary pair at each fb toggle, so
both directions see the same crossing. The four apertures then lay between
-5 ps and +3 ps.

Shown by a hand bisection deck of the PFD and BBPD at the first, second and
third edge pairs near zero and near one period (schematic, typical corner).

Sense amplifier against a mid-rail reference decided too late
-------------------------------------------------------------

The first BBPD compared fb with a 0.5 V reference from a self-biased inverter.
With the reference transistor barely above threshold the latch resolved up to
340 ps after the clock, and fb still won when it arrived 100 ps after ref. The
sense pair now takes fb and its complement from the data buffer chain, which
decides within about 70 ps of the clock. The data chain was then lengthened to
six inverters and a cap_cmim trim was placed on the clock buffer to bring the
decision onto the zero net charge point of PFD and pump.

Shown by a hand run of the BBPD alone with kit inverter drivers, offsets from
-100 ps to +200 ps (schematic, typical corner).

Coarse time steps moved the edges by several picoseconds
--------------------------------------------------------

With a 50 ps step limit and default tolerances over 22 ns runs, the PFD's
output edges moved by up to 5 ps from one offset to the next and the net
charge was not monotonic in the offset. The benches now set trtol=1 and
measure one edge pair shortly after reset release, and the edge times then
agreed within 1 ps with a run at a 5 ps step limit.

Shown by hand runs of the detector bench with a stand-in load for the pump at
offsets of 0, 4 ps and 8 ps (schematic, typical corner).
