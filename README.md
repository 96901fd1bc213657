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

RESULTS_TABLE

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
`make buffer`, `make divider` and `make first_edge`. `make band-plan` runs the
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
| doc/ | levels of the nets between blocks, logic, design review, failures |
