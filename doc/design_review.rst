Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
again later from the plan and the specification alone. Each finding below has
a failing case, the fix taken into the design, and the test or run that covers
it. Where the covering part is not built yet, or a run has not been made, the
cell says so and the open part stays in signoff/pending.

First review
------------

===== ======================================================= ======== ============================================================= ================================================================
ID    Failing case                                            Severity Fix                                                           Covered by
===== ======================================================= ======== ============================================================= ================================================================
R1    A schematic band plan aimed at the fast corner leaves   high     32 bands over about 2.35:1 on the schematic with wire loads,  ring bench at every corner on the extracted ring (range_low,
      the slow corner and the extracted ring below 3.2 GHz             node capacitance mostly cap_cmim, logic rated at the highest  range_high, band_overlap, gamma per band): 1.238 to 7.462 GHz
                                                                       frequency the loop can reach                                  over the corners, overlap 19.2% or more, layout factor 0.869 at
                                                                                                                                     band 0 and 0.978 at band 31 at tt; ringcell bench on the drawn
                                                                                                                                     ring alone (ring_range_high, 4.26 GHz at slow); the four
                                                                                                                                     crossings on the extracted ring (hand runs); the schematic run
                                                                                                                                     with doubled wire loads is recorded in the datasheet against the
                                                                                                                                     extraction
R2    With the plan's own gamma spread the bandwidth leaves   high     alpha*gamma = 0.115, zeta = 1.5, alpha a register             model bench: bandwidth and peaking at N = 28, 30 and 32, the
      1.5 to 3 MHz and peaking passes 2 dB                                                                                           largest and smallest gamma of each corner and sigma_t at half
                                                                                                                                     and twice the estimate; known answers in
                                                                                                                                     tests/test_model_mapping.py and tests/test_model_transfer.py.
                                                                                                                                     Open: bandwidth 1.364 MHz at slow on the extracted ring, listed
                                                                                                                                     in signoff/pending
R3    Loss of reference flagged after 9 to 11 periods, and    high     dn high at the fb falling edge in lock cuts the pump, the     logic bench holdover case (eight stops at the four phases of the
      holdover starts off frequency                                    second such cycle raises lor                                  divide-by-4 counter, reference left high and low: lor at 5.33
                                                                                                                                     periods, pump off at least a cycle before lor, 0.027 to 0.034%
                                                                                                                                     over 20 us); model bench rows lor_flag and holdover at every
                                                                                                                                     corner and ratio
R4    Replica loop noise left out of the jitter budget        medium   2 ps replica line, npn input pair, filtered swing reference   noise runs of the model bench (.noise of vpl with the replica
                                                                                                                                     loop closed, df/dVpl and df/dI) in the jitter row. Open: 26.8 to
                                                                                                                                     30.3 ps estimated on the extracted ring, listed; a candidate
                                                                                                                                     with longer loads reaches 14 to 17 ps on the schematic
R5    A static offset beyond the BBPD's sign window makes the high     slope count and preset, PFD first-edge flag in acquisition,   first_edge bench (te over a whole period, recorded run); logic
      integral run away                                                fb duty 40 to 60%                                             bench lock cases; Python closed loop with presets 2 to 70 LSB
                                                                                                                                     off and eight starting phases at the typical and gamma/sqrt(2)
                                                                                                                                     fits (hand runs). Not run yet: the model's residual sweep from
                                                                                                                                     -9% to +9%
R6    Holdover entered before first lock relocks on an        medium   holdover only from lock, restart of the search elsewhere      logic bench: reference late by 3 us, removed during each search
      unsearched band                                                                                                                step and during acquisition, each locking 7.3 to 8.0 us after
                                                                                                                                     its return with no holdover before the first lock; fault
                                                                                                                                     search_loss_to_holdover
R7    Band search residual larger than the DAC's reach        high     nearest band after a neighbour count, DAC span of at least    DAC span and gamma from the ring bench; logic bench
                                                                       24%, cal_fail, modulator input held to codes 1 to 253         midway_low_gamma (lowest-gamma fit, target midway between bands,
                                                                                                                                     count error at its limit: lock in 8.8 us) and calibration_fails
                                                                                                                                     (cal_fail, lock low)
R8    BBPD decisions taken through the divide-by-4 flag run   high     decision used every reference cycle, taken at the fb falling  tests/rtl/tb_integral_path.sv; logic bench updates_per_cycle
      the integral at a quarter rate                                   edge                                                          (1024 updates in 1024 reference cycles, monitor 1024)
R9    vddd-level gates on PMOS devices in vdda wells          high     level shifters or sg13_hv devices on every crossing, the 1.32 device_voltage row of the lock run; divider and divider_ring
                                                                       V rule counts bulk and every state                            benches lv_stress_v. Not built yet: the power-down and start-up
                                                                                                                                     bench
R10   Lock run CPU time and preset error                      medium   0.6 us run from presets measured at the same corner           loop bench prints cpu_minutes, preset band and code, and the
                                                                                                                                     static offset
R11   The geared integral never reaches the tracking step     high     after the first sign change the step only falls, halving      tests/rtl/tb_integral.sv (alternating runs of 3, 12 and 40 equal
                                                                       every gear_cycles updates (chosen from the slope count and    decisions bring the step to the tracking value and it never
                                                                       alpha); doubling re-armed only by a new load                  rises); logic bench gear case (8192 to 6, monotonic)
R12   A stacked npn latch saturates at the ring's levels      high     HBTs on one level, divide-by-2 clocked through NMOS tails,    divider_ring bench, driven by the ring (recorded run): division
                                                                       converter by cap_cmim coupling                                at the highest frequency, least HBT Vce, largest sg13_lv voltage
===== ======================================================= ======== ============================================================= ================================================================

Second review
-------------

===== ======================================================= ======== ============================================================= ================================================================
ID    Failing case                                            Severity Fix                                                           Covered by
===== ======================================================= ======== ============================================================= ================================================================
S1    A part with its BBPD 20 ps from the PFD stalls when the high     hand over to the BBPD within half a period while the step is  not covered yet: the model bench runs with the BBPD at zero
      BBPD takes over at the tracking step, and raises                 still large, then gear down on BBPD decisions                 offset, and lock_time with offsets of +20 and -20 ps has not
      cal_fail                                                                                                                       been run
S2    The starting phase gives a false first sign change,     high     start acquisition at about 1 LSB a cycle with doubling off    Python closed loop over eight starting phases (hand runs, lock
      leaving the step far too small for the residual                  (double_enable and preset_step are ports of the integral)     2.9 to 5.2 us after the pump opens); acquisition starts at 1 LSB
                                                                                                                                     with doubling off after a 16-cycle pull-in. Not yet in the model
                                                                                                                                     bench's lock_time
S3    Ordinary jitter gives runs of 32 equal decisions, so    medium   unlock after 512 equal decisions                              tests/rtl/tb_lock_detect.sv (runs of 511 and 32 keep lock, the
      the lock flag falls on a healthy loop                                                                                          512th equal decision drops it); logic bench cases hold lock for
                                                                                                                                     8 us (noiseless). Not covered yet: the long model run with
                                                                                                                                     random jitter
===== ======================================================= ======== ============================================================= ================================================================

Review of the first landing
---------------------------

The first landing was read as a design review, from the block netlists, the
benches, the loop bench and the sign-off logs of a whole run. Its findings are
repairs.

===== ======================================================= ======== ============================================================= ================================================================
ID    Failing case                                            Severity Fix                                                           Covered by
===== ======================================================= ======== ============================================================= ================================================================
L1    The ring swung 0.09 to 0.11 V a side with little excess high     rppd loads with a PMOS in parallel, swing reference 0.4 V,    ring bench at tt, slow and fast and five mismatch samples (64 of
      loop gain, and at slow bands 13 to 31 did not oscillate          sg13_lv band switches with both terminals at 0 V, 244 fF      64 points, swing_min_v 0.183 to 0.185 V); start without a kick
      (62 of 96 points failed)                                         fixed caps; the divide-by-2 keeps its input amplifier         at slow, band 31, code 1 (hand run); headroom bench at 1.425 V
                                                                                                                                     and -40 C (least tail 0.384 V, alpha gamma 0.092 to 0.123);
                                                                                                                                     buffer and divider_ring benches driven at the least swing. Open:
                                                                                                                                     the divide-by-2 runs on its own below 1.6 GHz at slow
L2    Ring points read during start-up, so the preset put the medium   each point runs until its amplitude is steady within 2% over  ring bench; long single-point run at tt (band 12, code 253:
      whole deck 0.24% off                                             five periods, then frequency over ten periods; a point that   bench 0.020% below the settled 3.75063 GHz); loop bench ring
                                                                       never settles fails                                           points with the preset read from 40 ns
L3    The ring drifted +3.3% over 1.5 us after its start and  high     sink gates driven directly by a 160 uA diode, no 100 kOhm     drift bench at tt, slow and fast (within 0.0005% after 1 us, run
      the lock run could not follow                                    filter; the lock run split into a settling run and a ten-     during the ring's re-size, not repeated on the final ring); ring
                                                                       cycle run from a settled preset; acquisition from the first-  bench short reading within 0.02% at tt and 0.11% at fast (first
                                                                       edge flag with the gear                                       point of a run; the DAC gate's kick, whose fix is not adopted
                                                                                                                                     yet); settling run at every corner with the time gear (26.6,
                                                                                                                                     32.7 and 43.0 ps in the last whole run)
L4    sg13_lv devices over 1.32 V: 1.52 V in a kit NAND of    high     PFD and BBPD reworked, swallow counter rebuilt from own gates device_voltage row of the ten-cycle run at every corner; divider
      the PFD, 1.33 to 1.45 V in the prescaler and kit flops           and transmission-gate flops (1.25 V tt, 1.32 V fast)          bench per block. Open: the TSPC prescaler (1.38 to 1.54 V; a
                                                                                                                                     static latch candidate lost edges at slow), listed in
                                                                                                                                     signoff/pending
L5    The transistor lock run took 55 CPU minutes at tt and   high     settling run with a fitted behavioural oscillator and         loop bench prints the CPU minutes of each run; the sign-off run
      CI 106 minutes                                                   dividers, ten-cycle run on transistors; the whole run is make of the ring bench's gshunt: 46 minutes on 8 cores, 283 CPU
                                                                       lock-transistor                                               minutes, loop 36.1 to 44.5 a corner. Open: over 25 a corner,
                                                                                                                                     listed; a goal cannot hold a bench figure in this sign-off kind
                                                                                                                                     (tool row in signoff/pending)
L6    Bias filters of 0.2 to 0.6 us met benches that read     medium   settling time of each filtered node stated; benches start     doc/levels.rst (core bias bench, 1.2 to 2.5 us after pd); ring bench and
      within nanoseconds                                               from the operating point and the loop reads its preset 40 ns  loop bench
                                                                       after the ring start
L7    The bandgap had no robust operating point: the loop     high     bandgap start-up sensed by an npn copy of xq1; the ring       bias bench operating point at every corner, both crossings and
      bench at fast failed in all four ways                            started by a current kick instead of an .ic in the loop       five samples with plain options; ring and loop benches at tt,
                                                                       bench; nodeset, noopiter and rshunt removed from the ring and slow and fast. Open: the ring bench holds gshunt (1e-12 S), and
                                                                       loop benches                                                  the loop decks fall back to gshunt, KLU and rshunt where the
                                                                                                                                     plain operating point is lost at fast; the detector bench still
                                                                                                                                     carries noopiter and a 1 TOhm rshunt, and the divider_ring and
                                                                                                                                     core benches rshunt
===== ======================================================= ======== ============================================================= ================================================================

Review of the repair plan
-------------------------

The repair plan and the split lock run were then read against the
specification and the plan, by reading and hand calculation.

===== ======================================================= ======== ============================================================= ================================================================
ID    Failing case                                            Severity Fix                                                           Covered by
===== ======================================================= ======== ============================================================= ================================================================
M1    A spur taken after the ten-cycle run's step measures    high     word trimmed to a quarter LSB from the whole deck's own free- ten-cycle run (trim error 0.021 LSB tt, -0.074 slow, -0.064
      the step                                                         running period; spur, power and device voltage from the       fast)
                                                                       locked cycles before the step
M2    An offset that grows can be a frequency error rather    medium   a sign error is a correction, less the slip measured before   tests/test_lock_checks.py; ten-cycle run at every corner
      than a wrong correction                                          closing, that does not oppose the offset or is under half of  (lock_sign)
                                                                       alpha gamma times it
M3    The CPU budget could not hold with the model rows at    medium   model rows once a corner; every bench prints its CPU minutes  every bench prints its CPU minutes; the model bench runs once a
      three ratios                                                     and a goal holds it                                           corner and prints each N (14.4 to 22.1 CPU minutes a corner on
                                                                                                                                     the extracted ring); the goals could not be kept, because this
                                                                                                                                     sign-off kind gives goals only the rows' figures (tool row in
                                                                                                                                     signoff/pending)
M4    Nothing in CI would see the ring's slow drift           medium   recorded drift run at every corner; ring bench short reading  drift bench (make drift); settling run fitted to the preset read
                                                                       against the settled frequency; behavioural ring fitted to     from 40 ns
                                                                       settled figures
M5    A larger swing can spend the tail headroom where no CI  medium   swing judged by what the divider and buffer need; the cold    headroom bench at ss, 1.425 V, -40 C on the extracted ring (hand
      corner looks                                                     low-supply crossing run with the headroom and alpha gamma     run): least tail 0.394 V at band 0 and 0.385 V at band 31, alpha
                                                                       shown                                                         times gamma 0.093 to 0.124
===== ======================================================= ======== ============================================================= ================================================================

Review of the drawn ring and the loop over corners
--------------------------------------------------

The landings that brought the logic, the model, the corners and the drawn
ring were read again as a design review, with a whole sign-off run on a clean
clone. The second table holds the review of the repair plan that followed.

===== ======================================================= ======== ============================================================= ================================================================
ID    Failing case                                            Severity Fix                                                           Covered by
===== ======================================================= ======== ============================================================= ================================================================
N1    Every noise source inside the replica loop is           high     a whole half stage as the replica, with the ring's own load;  model bench at every corner: jitter by source, df/dVpl, the
      frequency noise of weight one, and the estimate was              ring and replica loads at four times their gate area (32u/    replica load's PMOS share s and the free-running phase noise at
      26.8 to 30.3 ps against 8                                        0.26u); replica sink, swing reference, DAC and amplifier      100 kHz and 1 MHz (doc/jitter.rst, attempt 4); range rows on the
                                                                       references on one degenerated diode; degenerated mirrors in   extracted ring (ring bench)
                                                                       the DAC path and the pump's standing source
N2    The integral step was mapped at 2 ps of jitter, so the  medium   one tracking step (10) for every corner, mapped at half the   tests/test_model_mapping.py (hand-worked answer); the mapping
      loop was nearly first order                                      least corner estimate, the least zeta and three cycles of     command's output in doc/model.rst; model bench peaking at every
                                                                       latency                                                       corner and N
N3    alpha*gamma was centred low, and bandwidth at slow fell medium   alpha code 6 as the reset value; the pump mirror at l=1u with model bench bandwidth at every corner and N; the ten-cycle run's
      to 1.364 MHz                                                     wider switches, so that its share of the tail current moves   spur at code 6
                                                                       1.19:1 over the corners, and 12x sinks to centre it
N4    One mismatch sample's spur is set by the pump's up/dn   high     not taken yet                                                 not covered yet: spur_mismatch and the pump fault stay in
      matching                                                                                                                       signoff/pending
N5    Lock time had 2.4% margin at one phase and zero offset  high     lock_time as the worst of BBPD offsets -20, 0, +20 ps and     model bench lock cases at every corner and N (slow, N = 32:
                                                                       eight starting phases; preset division at three bits a clock  9.736 us, worst -20 ps, phase 1). Open: the 9 us margin, and
                                                                                                                                     the first-edge flag still 34.4 ps from the BBPD at slow
N6    The TSPC prescaler's nodes are kicked past 1.32 V       high     not taken yet                                                 not covered yet: device_voltage stays in signoff/pending
N7    The model and the benches import each other             low      fit, block and noise runs, harness and model bench moved into tests/test_model_imports.py (loopmodel imports only numpy, scipy
                                                                       the bench package; the failure notes shortened                and the standard library)
N8    A reference that skips or adds a pulse upsets lock      high     not taken yet                                                 not covered yet: no logic-bench case for it
===== ======================================================= ======== ============================================================= ================================================================

===== ======================================================= ======== ============================================================= ================================================================
ID    Failing case                                            Severity Fix                                                           Covered by
===== ======================================================= ======== ============================================================= ================================================================
P1    alpha chosen per part from the slope count is too       medium   the default code centres alpha*gamma (N3)                     model bench bandwidth at every corner
      coarse
P2    The ring's own line could not meet the revised budget   medium   ring loads at four times their gate area                      model bench ring-output line at every corner (doc/jitter.rst)
P3    The PMOS share s cannot fall far                        medium   s kept near one half by the 0.34 V swing reference            model bench prints s at every corner
P4    One step serves every corner, but peaking is judged at  medium   step mapped at the least estimate and least zeta (N2)         model bench peaking at every corner and N
      each corner's own half estimate
P5    Larger pump devices on RC-filtered gates settle slower  medium   the pump's ga filter resistor cut from 52 to 13 kOhm as its   not covered yet by a run of the pump's settling in the lock-time
                                                                       gates grew                                                    budget
===== ======================================================= ======== ============================================================= ================================================================

Found while closing the loop at alpha code 6
--------------------------------------------

Further failing cases came out of the lock runs on the circuits above and
of the logic's wiring to the top level.

===== ======================================================= ======== ============================================================= ================================================================
ID    Failing case                                            Severity Fix                                                           Covered by
===== ======================================================= ======== ============================================================= ================================================================
D1    At the DAC's major carry bit 7 turned on late, so the   high     the three upper bits' level shifters scaled 2, 4 and 8 times  loop bench settling run at fast (lock_corners): 68.8 to 37.1 ps
      ring fell by up to 19 MHz whenever the MASH visited              with kit inv_2, inv_4 and inv_8 ahead of them
      127, and the settling run at fast wandered to 68.8 ps
D2    The PFD sees fb's slow edge late, so the ten-cycle run  medium   not taken yet: three attempts on the PFD's reset and fb's     loop bench agreement at slow, unmet (45.9%) and listed in
      drifts after the close at slow and the model misses              drive each broke another row (Design failures)                signoff/pending
      it by 44%
D3    No dn port on the top level, so a chip ties dn low and  high     PFD's dn buffered out as port dn, dummy load on up            logic bench top_level_ports, model rows at tt (5.42 periods)
      lor comes after 30.7 periods
D4    The bias started 2 us after pd fell, so lock with rst_n high     start-up windows bypass the bias filters and boost the        model bench lock cases, rst_n with pd (slow 9.67 us)
      with pd took 10.4 to 11.3 us                                     reference amplifier
===== ======================================================= ======== ============================================================= ================================================================

