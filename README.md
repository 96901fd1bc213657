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
here is extracted. Limits are the specification's. The table gives the run
that makes each row in sign-off and its figures in the last whole sign-off run
(.ci/run on a clean clone). That run ended SIGNOFF FAIL because its CPU goals
could not be judged and lock_corners was not yet listed; both have since been
dealt with in signoff/pending, with no circuit or bench changed. The hand runs
behind these figures are in doc/datasheet.rst.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| range_low, lowest band at least code | at most 2.8 GHz | 1.700 GHz | 1.256 GHz | 2.342 GHz | ring bench |
| range_high, highest band at greatest code | at least 3.2 GHz | 6.102 GHz | 4.419 GHz | 8.429 GHz | ring bench |
| band_overlap | at least 3% | 20.4% | 18.0% | 23.1% | ring bench |
| band_overlap_mismatch, 5 samples at tt | at least 3% | 19.3 to 21.2% | | | ring bench |
| lock_typical, lock_corners: largest edge offset over the last 20 cycles | at most 50 ps | 48.3 ps | 112.6 ps (unmet) | 24.9 ps | settling run |
| lock_count, periods other than N ring periods | 0 | 0 | 0 | 0 | ten-cycle transistor run |
| lock_sign, cycles whose correction does not oppose the offset | 0 | 0 | 0 | 0 | ten-cycle transistor run |
| spur, locked cycles before the step | at most -32 dBc | -37.3 dBc | -38.7 dBc | -46.5 dBc | ten-cycle transistor run |
| power, both supplies at 3.2 GHz | at most 30 mW | 22.0 mW | | | ten-cycle transistor run |
| device_voltage, largest sg13_lv terminal voltage | at most 1.32 V | 1.380 V (unmet) | 1.298 V | 1.458 V (unmet) | ten-cycle transistor run |
| spur_mismatch, 10 samples at tt | at most -32 dBc | -48.7 to -27.3 dBc, samples 5 and 10 unmet | | | detector bench and the spur relation |
| glitch_free, shortest output pulse | at least 45% | 48.7% | 48.0% | 49.0% | buffer bench at the least ring swing |
| bandwidth, peaking, jitter, lock_time, lor_flag, holdover, agreement | | not built | | | model |
| logic_bench, logic_reset, route, setup_slack, hold_slack | | not built | | | logic bench, flow |

The last whole sign-off run took 77 minutes on this 8-core machine and 302
CPU minutes: the loop bench 54.5 (tt), 55.9 (slow) and 62.0 (fast) CPU minutes
a corner (ring points about 7, ten-cycle run 22 to 27, settling run 25), the
ring bench 11.2 to 13.7 a run over eight runs, the detector bench 1.5 to 1.7
over ten samples and the buffer 0.7 to 1.0. That is over the 200 CPU minutes
that would let a 2-core machine finish within 120 minutes, so the loop and ring
benches must still come down (signoff/pending).

The lock rows come from the two runs of the loop bench at each corner, at
N = 32. The settling run keeps the bandgap, bias, replica, pump, DAC, PFD and
BBPD on transistors and runs the integral path in Icarus through d_cosim, with
a behavioural oscillator and dividers fitted to ring points that the same
bench measures first; it gives phase_error_ps after a 1 ns phase step. The
ten-cycle run holds every block on transistors, started in lock from the
word trimmed to the whole deck's own free-running period; its locked cycles
give spur, power and device voltage, and a 200 ps step then gives the count
and sign errors. All of these are noiseless runs.

The whole transistor lock run (`make lock-transistor`) has not been run on the
present circuits. Its last run, on the first landing's circuits, did not lock
(1607 ps) for the reason given in doc/failures.rst ("Whole-deck loop does not
hold lock") and took 55 CPU minutes.

What is not met yet, and every part not built yet, is listed in
signoff/pending with its reason. The loop model, the logic beyond the integral
path, the drawn ring and three of the four planted faults are not built yet.

## Using it

The project needs these tools on the machine: ngspice 45 with d_cosim,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and
`signoff`, the sign-off command that judges every row. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Set up a fresh machine, then run the main job, the loop bench at the typical
corner (settling run and ten-cycle transistor run), which prints its figures:

    make setup && make lock

Run the tests (unit tests, then the whole sign-off, then the pending list),
which is what CI runs:

    make check

Single benches run at the typical corner with `make ring`, `make detector`,
`make buffer`, `make divider`, `make divider_ring`, `make first_edge` and
`make pulse`. Recorded runs outside CI: `make band-plan` (the ring bench with
the estimated wire loads doubled), `make headroom` (tail headroom at 1.425 V
and -40 C), `make drift DRIFT_CORNER=tt` (the ring's frequency for 1.5 us
after its start, 60 to 95 CPU minutes) and `make lock-transistor` (the whole
transistor lock run, hours of CPU).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level nilpace.spice |
| rtl/ | integral word, MASH 1-1 modulator and the path that joins them (SystemVerilog) |
| benches/ | ngspice decks, the bench wrapper of the logic for d_cosim, and behavioural stand-ins used for bring-up |
| nilpace/ | measurements (edges, phase error, spur, power, device stress, band plan) and the loop bench |
| tests/ | pytest cases and the logic's unit benches; tests/faults holds the planted test bugs |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| candidates/ | design changes measured by hand but not in the product yet, as patches |
| doc/ | datasheet, levels of the nets between blocks, logic, design review, failures, plots |

The plots in doc/plots are generated files. tuning_CORNER.png is made by
`python3 -m nilpace.plots tuning RUN_LOG OUT` from the ring bench's run.log at
that corner, and lock_CORNER.png by `python3 -m nilpace.plots lock LOOP_FOLDER
OUT` from the loop bench's run folder, both from the last whole sign-off run.
The plots need matplotlib, which `make setup` installs.
