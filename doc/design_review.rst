Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
again later from the plan and the specification alone. Each finding below has
a failing case, the fix taken into the design, and the test or run that covers
it. Where the covering part is not built yet, the finding stays open in
signoff/pending.

First review
------------

===== ======================================================= ======== ============================================================= ================================================================
ID    Failing case                                            Severity Fix                                                            Covered by
===== ======================================================= ======== ============================================================= ================================================================
R1    A schematic band plan aimed at the fast corner leaves   high     32 bands over about 2.35:1 on the schematic with wire loads,   ring bench at every corner (range_low, range_high,
      the slow corner and the extracted ring below 3.2 GHz             node capacitance mostly cap_cmim, logic rated at the highest   band_overlap, gamma per band); doubled wire loads at typical
                                                                       frequency the loop can reach                                   as a recorded run; the extracted ring comes with the layout
R2    With the plan's own gamma spread the bandwidth leaves   high     alpha*gamma = 0.115, zeta = 1.5, alpha a register              model rows bandwidth and peaking (model not built yet)
      1.5 to 3 MHz and peaking passes 2 dB
R3    Loss of reference flagged after 9 to 11 periods, and    high     dn high at the fb falling edge in lock cuts the pump, the      model rows lor_flag and holdover, logic bench (not built yet)
      holdover starts off frequency                                    second such cycle raises lor
R4    Replica loop noise left out of the jitter budget        medium   2 ps replica line, npn input pair, filtered swing reference    replica .noise at the load gate (hand run: amplifier
                                                                                                                                      2.8 nV/rtHz, replica load device far above budget);
                                                                                                                                      jitter row of the model (not built yet)
R5    A static offset beyond the BBPD's sign window makes     high     slope count and preset, PFD first-edge flag in acquisition,    first_edge bench (te over a whole period, recorded run);
      the integral run away                                            fb duty 40 to 60%                                              model residual sweep (not built yet)
R6    Holdover entered before first lock relocks on an    medium   holdover only from lock, restart of the search elsewhere      logic bench (not built yet)
      unsearched band
R7    Band search residual larger than the DAC's reach        high     nearest band after a neighbour count, DAC span of at least     DAC span and gamma from the ring bench; logic bench with the
                                                                       24%, cal_fail, modulator input held to codes 1 to 253          lowest-gamma fit (not built yet)
R8    BBPD decisions taken through the divide-by-4 flag       high     decision used every reference cycle, taken at the fb falling   tests/rtl/tb_integral_path.sv: 1024 updates in 1024
      run the integral at a quarter rate                               edge                                                           reference cycles
R9    vddd-level gates on PMOS devices in vdda wells          high     level shifters or sg13_hv devices on every crossing, the       device_voltage row of the lock run; divider and divider_ring benches
                                                                       1.32 V rule counts bulk and every state                        lv_stress_v; a power-down and start-up bench (not built yet)
R10   Lock run CPU time and preset error                      medium   0.6 us run from presets measured at the same corner            loop bench prints cpu_minutes, preset band and code, and the
                                                                                                                                      static offset
R11   The geared integral never reaches the tracking step     high     halving only after the first sign change, doubling re-armed   tests/rtl/tb_integral.sv: runs of 12 equal decisions bring the
                                                                       only by a new load                                             step down monotonically to the tracking step
R12   A stacked npn latch saturates at the ring's levels      high     HBTs on one level, divide-by-2 clocked through NMOS tails,     divider_ring bench, driven by the ring (recorded run): division
                                                                       converter by cap_cmim coupling                                 at the highest frequency, least HBT Vce, largest sg13_lv voltage
===== ======================================================= ======== ============================================================= ================================================================

Second review
-------------

===== ======================================================= ======== ============================================================= ================================================================
ID    Failing case                                            Severity Fix                                                            Covered by
===== ======================================================= ======== ============================================================= ================================================================
S1    A part with its BBPD 20 ps from the PFD stalls when     high     hand over to the BBPD within half a period while the step is   model lock_time with offsets of +20 and -20 ps (not built yet)
      the BBPD takes over at the tracking step, and raises             still large, then gear down on BBPD decisions
      cal_fail
S2    The starting phase gives a false first sign change,     high     start acquisition at about 1 LSB a cycle with doubling off     model lock_time swept over a whole period of starting phase
      leaving the step far too small for the residual                  (double_enable and preset_step are ports of the integral)     (not built yet)
S3    Ordinary jitter gives runs of 32 equal decisions, so    medium   unlock after 512 equal decisions                               long model run with random jitter in which lock never falls
      the lock flag falls on a healthy loop                                                                                           (not built yet)
===== ======================================================= ======== ============================================================= ================================================================
