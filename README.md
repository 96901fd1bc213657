# Nilpace

Nilpace is the transmit-clock PLL of a serial-link PHY on IHP SG13G2. From a
100 MHz reference it makes 2.8, 3.0 or 3.2 GHz (N = 28, 30 or 32) for
full-rate lanes. The loop is split in two. An analog proportional path (a
tri-state PFD and a charge pump whose current is mirrored from the ring's tail
current) corrects the phase every reference cycle straight in the tails of a
three-stage npn13G2 CML ring. A digital integral path (an edge-arbiter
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

Every figure names the run that made it. The ring is drawn (layout/ring.py),
and every bench that holds it simulates its capacitance-only extraction; the
other blocks are schematics with junction areas and estimated wire loads.
Limits are the specification's. The table gives the run that makes each row
in sign-off and its figures from the last whole sign-off run (.ci/run on a
clean clone of the commit that gave the ring bench its shunt conductance and
the loop bench's decks their fourth operating-point try, on the ring drawn
with the main capacitor 2.0 um from bank bit 4). The hand runs behind other
figures are in doc/datasheet.rst, and every row that is not met is listed with
its reason in signoff/pending.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| range_low, lowest band at least code | at most 2.8 GHz | 1.688 GHz | 1.273 GHz | 2.235 GHz | ring bench |
| range_high, highest band at greatest code | at least 3.2 GHz | 5.209 GHz | 3.797 GHz | 6.993 GHz | ring bench |
| band_overlap | at least 3% | 20.4% | 16.0% | 23.6% | ring bench |
| band_overlap_mismatch, 5 samples at tt | at least 3% | 19.9 to 20.7% | | | ring bench |
| ring_range_high, the drawn ring alone (signoff/ring.toml) | at least 3.2 GHz | 5.670 GHz | 4.257 GHz | 7.483 GHz | ringcell bench |
| lock_typical, lock_corners: largest edge offset over the last 20 cycles | at most 50 ps | 26.6 ps | 32.7 ps | 43.0 ps | settling run |
| lock_count, periods other than N ring periods | 0 | 0 | 0 | 0 | ten-cycle transistor run |
| lock_sign, cycles whose correction does not oppose the offset | 0 | 0 | 0 | 0 | ten-cycle transistor run |
| spur, locked cycles before the step | at most -32 dBc | -53.8 dBc | -36.5 dBc | -41.7 dBc | ten-cycle transistor run |
| power, both supplies at 3.2 GHz | at most 30 mW | 27.6 mW | | | ten-cycle transistor run |
| device_voltage, largest sg13_lv terminal voltage | at most 1.32 V | 1.380 V (unmet) | 1.298 V | 1.458 V (unmet) | ten-cycle transistor run |
| agreement, model against transistors after a 200 ps step | at most 20% | 13.9% | 45.9% (unmet) | 10.7% | ten-cycle transistor run and model |
| spur_mismatch, 10 samples at tt | at most -32 dBc | -56.0 to -27.9 dBc, 2 samples unmet | | | detector bench and the spur relation |
| glitch_free, shortest output pulse | at least 45% | 48.7% | 47.7% | 49.0% | buffer bench at the least ring swing |
| bandwidth, N = 28, 30, 32 | 1.5 to 3 MHz | 2.045 to 2.275 MHz | 1.682 to 1.885 MHz | 2.378 to 2.654 MHz | model |
| peaking, N = 28, 30, 32 | at most 2 dB | 0.58 dB | 0.62 dB | 0.52 dB | model |
| jitter, 10 kHz to 50 MHz at N = 32 | at most 8 ps (stretch 5) | 6.87 ps | 7.56 ps | 6.43 ps | model, estimate |
| lock_time, N = 28, 30 from the ratio write, N = 32 from pd and rst_n released together | at most 10 us | 6.68, 7.39, 8.98 us | 7.60, 7.59, 9.67 us | 6.72, 7.40, 8.50 us | model with the logic, 72 cases a corner |
| lor_flag | at most 8 periods | 5.44 | 5.34 | 5.54 | model with the logic |
| holdover, error over 20 us | at most 0.5% | 0.027% | 0.021% | 0.036% | model with the logic |
| relock_stretch | at most 2 us (stretch) | 1.67 us | 2.44 us (unmet) | 1.58 us | model with the logic |
| logic_bench, failed checks | 0 | 0 | | | logic bench |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic bench |
| route, setup_slack, hold_slack | | not built | | | flow |

The lock cases release rst_n together with pd, and the plant follows a
transistor run of the bias start-up after pd falls. At N = 28 and 30 the
ratio is written once the register port answers, which restarts the search,
so those lock times count from the end of that write. The lock-time budget
is in doc/model.rst; the worst case misses the 9 us that a 10% margin asks
for.

The jitter figures are estimates from .noise and the ring's impulse
sensitivity, not noise transients; the stretch figure of 5 ps is missed at
every corner. Every loop figure is a noiseless run.

The drawn ring passes its own sign-off (signoff/ring.toml): the kit's KLayout
DRC deck finds no error, Magic and netgen match it to the schematic, and the
ring alone reaches 4.26 GHz at the top band at slow. The kit's deck does not
report two shapes that are both wider than a wide-metal rule's width, so the
space rules beside wide metal (M1.e, M1.f, Mn.e, Mn.f) are also measured by
`python3 -m nilpace.metal_space build/layout/ring.gds`, which the tests run on
the drawn ring (no fault; signoff/pending keeps the row). The layout factor, the
wiring of each node and the crossings on the extraction are in
doc/datasheet.rst.

The whole .ci/run on a clean clone of the commit that gave the ring bench its
shunt conductance, on this machine (8 cores), took 45.6 minutes of wall time
and 283 CPU minutes, the pytest suite, the ring's extraction, both sign-off
configurations and the model-row faults included. The loop bench took 36.3,
36.1 and 44.5 CPU minutes at tt, slow and fast (29.4, 29.6 and 33.0 minutes of
wall time, its runs side by side), and the model bench 10.7, 16.9 and 12.5. At
fast the loop bench's ring point at band 22 and code 123 needed all four
operating-point tries (ring points 5.9 CPU minutes). The run before it, on the
ring drawn before the wider capacitor gap, took 38.2 minutes and 237 CPU
minutes, with the loop bench at 30.2 CPU minutes at tt; the decks at tt differ
only in the extraction, and how much of the difference comes from the machine
was not measured. 283 CPU minutes is over the 200 that would let a 2-core
machine finish within 120 minutes, so the loop bench must come down further
(signoff/pending).

The loop and model benches now run the runs that do not wait on each other
side by side, at most four at a time and each in its own sub-folder of the
bench's run folder (nilpace/pool.py). The loop bench runs the reference
buffers beside the ring points, the two band ends and the two end codes of the
chosen band in pairs, and the settling run beside the ten-cycle run. The model
bench runs its ring points and held-tail runs in pairs where it can, and the
logic runs at the three ratios beside the jitter estimate's runs. Each bench
was run with `signoff sim` at tt on the extracted ring, with the code of this
commit and with the serial code before it, on the same extraction. Every
printed figure other than the CPU and wall minutes agreed in every digit. The
loop bench prints one more line, the settling run's divider timing from its
own run (574.71 ps and a 200.41 ps fb rise), and the delay matched the
ten-cycle run's to the last digit. The times were these:

| Bench at tt | Serial, wall | Serial, CPU | Side by side, wall | Side by side, CPU |
|---|---|---|---|---|
| loop | 55.4 min | 55.2 min | 38.5 min | 64.8 min |
| model | 12.1 min | 12.0 min | 7.8 min | 11.6 min |

The divider run is the part that is new, about 10 CPU minutes a corner. The
ring points took 8.2 CPU minutes side by side against 5.6 serial, and the
ten-cycle run 24.6 against 28.0. The decks are the same, so we put those
differences down to the machine's load, which other runs shared in both cases.

The lock rows come from the two runs of the loop bench at each corner, at
N = 32. The settling run keeps the bandgap, bias, replica, pump, DAC, PFD and
BBPD on transistors and runs the integral path in Icarus through d_cosim, with
a behavioural oscillator and dividers fitted to ring points that the same
bench measures first; it gives phase_error_ps after a 1 ns phase step. In the
runs behind the table its integral runs the logic's time gear with
gear_cycles at 25, the logic's count at its reset alpha code 6. The ten-cycle run holds every block on
transistors, started in lock from the word trimmed to the whole deck's own
free-running period; its locked cycles give spur, power and device voltage,
and a 200 ps step then gives the count and sign errors. The loop model, fitted
to the same bench's ring points and held tail currents, is started at the same
offset and slip and stepped alike, and agreement_pct is its largest difference
per cycle as a share of the step. All of these are noiseless runs, and the
ring in them is the extraction. The stand-in divider's delay and fb rise time
are read from the whole deck's free-running cycles before the loop closes. A
short run of the ten-cycle deck that ends 1 ns after the close gives them, and
it follows the ten-cycle run exactly up to there, so the settling run starts
beside the ten-cycle run and need not wait for its waveform.

The model rows come from the model bench at each corner. It measures the ring,
pump and DAC through the corner's netlist, fits the edge-by-edge loop model
(doc/model.rst), and runs it with the logic in Icarus under cocotb for the
lock, loss-of-reference, holdover and relock figures at N = 28, 30 and 32.
Bandwidth and peaking are the worst over the corner's largest and smallest
gamma and sigma_t at half and twice the estimate. The jitter figure is an
estimate from the ring's impulse sensitivity, .noise at held points of its
cycle, and the replica and bias as frequency noise (doc/jitter.rst); it is
not a transient measurement. The logic bench runs the logic around the model's
typical fit (tests/cases/model_tt.json, written by the model bench from the
schematic before the ring was drawn) through
every case of doc/logic.rst, and also counts unknown outputs after reset.

Every run of the table is at the pump's reset alpha code 6, which centres
the bandwidth spread of the corners in its row (loop model document, section
Alpha code), and at the tracking step of 10.

The whole transistor lock run (`make lock-transistor`) has not been run on the
present circuits. Its last run, on the first landing's circuits, did not lock
(1607 ps) for the reason given in doc/failures.rst ("Whole-deck loop does not
hold lock") and took 55 CPU minutes.

Not built yet, and listed in signoff/pending: the logic's OpenROAD flow and
the power-down and start-up bench. The crossings have been run in part
(doc/datasheet.rst).
Two candidate changes measured by hand but not adopted are kept as patches in
candidates/.

## Using it

The project needs these tools on the machine: ngspice 45 with d_cosim,
Icarus Verilog, Magic, Netgen, KLayout and a Python with its klayout module
(`$PYTHON_EXE`, by default /opt/eda/bin/python3), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 (numpy,
scipy, cocotb, pytest and matplotlib, which `make setup` installs), and
`signoff`, the sign-off command that judges every row. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Set up a fresh machine, then run the main job, the loop bench at the typical
corner (settling run and ten-cycle transistor run), which prints its figures:

    make setup && make lock

Run the tests (unit tests, the drawing and extraction of the ring, then the
whole sign-off of the drawn ring alone and of the PLL, then the pending
list), which is what CI runs:

    make check

Single benches run at the typical corner with `make ring`, `make detector`,
`make buffer`, `make divider`, `make divider_ring`, `make first_edge`,
`make pulse` and `make model`; `make logic` runs the logic bench. `make layout` draws the ring
(build/layout/ring.gds), `make extract` extracts it for the benches, and
`make layout-plot` redraws doc/plots/ring_layout.png. Recorded runs outside CI: `make headroom` (tail headroom at 1.425 V
and -40 C), `make drift DRIFT_CORNER=tt` (the ring's frequency for 1.5 us
after its start, 60 to 95 CPU minutes) and `make lock-transistor` (the whole
transistor lock run, hours of CPU).

The core bias, DAC and pump benches (benches/core_bias.sp, core_dac.sp and
core_pump.sp) and the replica loop bench (benches/replica_loop.sp) are not
configured in sign-off. They run by hand in a folder of their own, with the
corner header that `signoff sim` writes (the kit's corner libraries, seed,
temperature, vdd and vdd_logic) and the cells of circuits/ included before
the deck, and with the kit's .spiceinit beside it. The replica loop bench
also includes the extracted ring (build/layout/ring_merged.spice), and
`python3 -m nilpace.replica_loop FOLDER` reads its unity gain, phase margin
and PMOS share from the folder.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level nilpace.spice |
| layout/ | the ring's layout script and the script that draws its plot |
| rtl/ | the logic: sequencer, band search, lock and loss-of-reference detection, frequency monitor, registers, integral word and MASH 1-1 modulator (SystemVerilog) |
| loopmodel/ | the edge-by-edge loop model's equations alone: parameters, plant, loop, mapping, jitter transfer and the jitter arithmetic (numpy and scipy only) |
| benches/ | ngspice decks, the bench wrapper of the logic for d_cosim, the logic's cocotb cases, and the behavioural stand-ins of the settling run |
| nilpace/ | measurements (edges, phase error, spur, power, device stress, band plan, space beside wide metal on the drawn ring), the loop bench, the model bench with its fit, block and noise runs, the cocotb harness that joins the logic to the model, the worker pool that the benches share, the power-down bench, and the logic bench and reset test |
| tests/ | pytest cases and the logic's unit benches; tests/faults holds the planted test bugs |
| signoff/ | the sign-off configurations of the PLL (nilpace.toml) and of the drawn ring alone (ring.toml), the copies of the locked limits, and the pending list |
| candidates/ | design changes measured by hand but not in the product yet, as patches |
| doc/ | datasheet, levels of the nets between blocks, logic, loop model, jitter estimate, design review, failures, plots |

The plots in doc/plots are generated files. tuning_CORNER.png is made by
`python3 -m nilpace.plots tuning RUN_LOG OUT` from the ring bench's run.log at
that corner, and lock_CORNER.png by `python3 -m nilpace.plots lock LOOP_FOLDER
OUT` from the loop bench's run folder, both from the last whole sign-off run.
phase_noise.png is made by `python3 -m
nilpace.noise_plot` from the model bench's run folder at tt in the last whole
sign-off run, as doc/jitter.rst describes. ring_layout.png is drawn from build/layout/ring.gds by layout/plot.py
(`make layout-plot`).
The plots need matplotlib, which `make setup` installs.
