# Nilpace

Nilpace is the transmit-clock PLL of a serial-link PHY on IHP SG13G2. From a
100 MHz reference it makes 2.8, 3.0 or 3.2 GHz (N = 28, 30 or 32) for
full-rate lanes. The loop is split in two. An analog proportional path (a
tri-state PFD and a charge pump whose current is mirrored from the ring's tail
current) corrects the phase every reference cycle straight in the tails of a
three-stage npn13G2 CML ring. A digital integral path (a sense-amplifier
bang-bang detector, a 22-bit integral word, a MASH 1-1 modulator and an 8-bit
current DAC) holds the frequency in a register and feeds the same tails, so
nothing leaks in holdover.

```
ref ──► PFD ──up/dn──► pump ─────────────────┐ (current into the tails and the replica)
 │                                           ▼
 ├──► BBPD ──early──► integral word ──► MASH 1-1 ──► DAC ──► tails of the 3-stage
 │                                                           npn13G2 CML ring ──► outbuf ──► out_p/out_n
 │                        band[4:0] ──► cap_cmim bank ───────┘     │   ▲ replica sets the PMOS loads
 └─────────── fb ◄── swallow ÷14/15/16 ◄── TSPC 2/3 ◄── CML→CMOS ◄── CML ÷2
```

## Results

Every figure names the run that made it. All are from schematics (with
junction areas and estimated wire loads); no block is drawn yet, so nothing
here is extracted. Limits are the specification's.

The ring, detector and buffer figures come from the last whole sign-off run
made before landing (`signoff run`, decks as listed in signoff/nilpace.toml).
The ring bench has since gained a swing check, a bandgap nodeset and noopiter,
and was run again at tt with its five samples (`signoff sim`, same tt figures),
but not at slow and fast; the detector bench gained noopiter and its ten
samples were run again with `signoff sim`. The lock-run
figures come from the loop bench at the typical corner, the whole transistor
deck with the integral path in Icarus, run by hand with the same command that
sign-off runs (`python3 -m nilpace.loop_bench`). The device voltage comes from
hand runs of the divider bench.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| range_low, lowest band at least code | at most 2.8 GHz | 2.21 GHz | no sustained oscillation in the slow bands | 2.91 GHz (unmet) | ring bench, schematic |
| range_high, highest band at greatest code | at least 3.2 GHz | 7.10 GHz | as above | 9.83 GHz | ring bench, schematic |
| band_overlap | at least 3% | 19.2% | as above | 19.8% | ring bench, schematic |
| band_overlap_mismatch, 5 samples at tt | at least 3% | 18.3 to 20.4% (met) | | | ring bench, schematic, `signoff sim` after the nodeset was added |
| spur_mismatch, 10 samples at tt | at most -32 dBc | -45.8 to -32.8 dBc (met) | | | detector bench and the spur relation, schematic, `signoff sim` after noopiter was added |
| glitch_free | at least 45% | 49.0% | 48.5% | 49.2% | buffer bench, schematic |
| lock_typical, largest edge offset over the last 20 cycles | at most 50 ps | 1607 ps (unmet, not locked) | | | loop bench, whole transistor deck |
| spur | at most -32 dBc | -7.7 dBc (not locked) | | | loop bench, whole transistor deck |
| power, both supplies at 3.2 GHz | at most 30 mW | 21.7 mW (not locked) | | | loop bench, whole transistor deck |
| device_voltage, largest sg13_lv terminal voltage | at most 1.32 V | 1.52 V inside a kit NAND of the PFD | | | loop bench, whole transistor deck |
| device_voltage, divider chain alone | at most 1.32 V | 1.38 V | 1.30 V | 1.45 V | divider bench, schematic |

Ring gamma (d ln f / d ln I) runs from 0.69 to 0.94 over the bands at tt and
from 0.69 to 0.83 at fast (ring bench). The tuning curves at tt are in
doc/plots/tuning_tt.png. The detector's nominal run at tt gives a BBPD decision 4.3 ps from the pump's zero net charge
and an up/dn mismatch of 18.8 ps, so te = 23.1 ps, -41.4 dBc by the spur
relation (detector bench, `signoff sim`, schematic).

The whole transistor loop (every block of circuits/, the integral word and
the MASH 1-1 modulator in Icarus through d_cosim) was run by hand at typical
with `python3 -m nilpace.loop_bench` twice. In the first run the
divide-by-2, then designed for a 0.3 V clock, miscounted the ring's 90 mV
swing, so the divider divided by about 36 and the loop could not lock. With
its input amplifier the second run divides correctly: the ring settled at
3.2077 GHz in the open loop, the word was corrected to 139.56 LSB on band 21,
and the reference was placed 959 ps ahead of fb. The proportional path pulled
the phase through zero in 12 cycles, but the ring then stayed 0.3 to 0.8%
fast and fb ran on ahead, to 1.6 ns early after 46 cycles
(doc/plots/lock_tt.png), so the loop did not lock. The steady drift with fb
leading looks as if the pump's dn pulses do not reach the tails in the loop,
though a static dn does slow the ring by 10%; this is the first thing to
chase. That run took 55 CPU minutes (11 ring runs, 124 ns open loop, 571 ns
closed loop at 7.8 ps steps; the bench now makes 9 ring runs), over the 30 minutes a corner that the
specification allows, so the split run (behavioural oscillator and dividers for
the settling, ten cycles on transistors) comes next.

What is not met yet, and every part not built yet, is listed in
signoff/pending with its reason. The loop model, the logic beyond the integral
path, the drawn ring and three of the four planted faults are not built yet.

## Using it

The project needs these tools on the machine: ngspice 45 with d_cosim,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and
`signoff`, the sign-off command that judges every row. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Set up a fresh machine, then run the main job, the transistor lock run at the
typical corner, which prints its figures:

    make setup && make lock

Run the tests (unit tests, then the whole sign-off, then the pending list),
which is what CI runs:

    make check

Single benches run at the typical corner with `make ring`, `make detector`,
`make buffer`, `make divider`, `make divider_ring` and `make first_edge`. `make band-plan` runs the
ring bench with the estimated wire loads doubled, a recorded run outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level nilpace.spice |
| rtl/ | integral word, MASH 1-1 modulator and the path that joins them (SystemVerilog) |
| benches/ | ngspice decks, the bench wrapper of the logic for d_cosim, and behavioural stand-ins used for bring-up |
| nilpace/ | measurements (edges, phase error, spur, power, device stress, band plan) and the loop bench |
| tests/ | pytest cases and the logic's unit benches; tests/faults holds the planted test bugs |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet, levels of the nets between blocks, logic, design review, failures, plots |

doc/plots/tuning_tt.png is made by `python3 -m nilpace.plots tuning RUN_LOG OUT` from
the ring bench's log at typical; doc/plots/lock_tt.png by
`python3 -m nilpace.plots lock LOOP_FOLDER OUT` from the loop bench's run folder.
