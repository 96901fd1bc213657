Design failures
===============

Each note gives a design or bench failure met while bringing up a block or the
loop, its cause, the fix or the reason there is none, and the run that showed
it. Transistor runs are schematic runs unless the note names the drawn or the
extracted ring.

Oscillator and replica
----------------------

Single-ended band switches starved the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bank switched every cap_cmim bit to vss through its own sg13_hv_nmos,
and with a 1.2 V gate the switch resistance times the bit capacitance came to
about 15 ps. With all bits on, the ring either stopped or ran at 4.4 GHz with
62 mV of swing instead of near 2.5 GHz. Each bit now switches a pair of caps
between the two outputs of a stage, so each side sees half the switch
resistance, and the switches are sized for about 10 ps a side. Run: hand run of
the ring with an ideal vpl source at codes 0 and 31 (schematic, typical
corner).

Replica output stage could not pull vpl down fast enough
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 50 uA output tail and a 24 kOhm pull-up on vpl, a 13% step of the tail
current took 2.8 ns to settle within 3 mV, because the stage sat at about 75%
steering and left only 13 uA to discharge the load gates. The tail was raised
to 150 uA with an 8 kOhm pull-up, which keeps the floor of vpl 1.2 V below
vdda, and the step now settles in 0.8 ns. Run: hand run of ring and replica
with a 13% step on every tail for 4 ns (schematic, typical corner).

Bias mirror noise reached vpl
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output stage runs unbalanced, so noise on its tail current goes straight to
vpl, and the 50 uA mirror and the tail device added about 10 nV/rtHz at the
amplifier input at 10 MHz. An RC filter (50 kOhm, 4 pF) now sits between the
mirror diode and the tail gates, and the mirror devices use L=1u, which brings
the amplifier alone to about 3.7 nV/rtHz. Run: .noise of the replica loop
opened at the replica load gate (schematic, typical corner).

Ring bench measure failed after a band change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench sets each transient from the period of the run before, so a move from
the greatest DAC current of one band to the least of the next made the stop
time too short. The tenth rising crossing was not found and the band was lost.
The stop time now covers 16 periods of the previous run, and a failed measure
is counted and suppresses the figures. Run: trial of the ring bench on bands 0
and 1 (schematic, typical corner).

Ring gain-starved, dead at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ring swung only 0.09 to 0.11 V a side at speed against the replica's
0.3 V at DC, and at slow the ring bench failed 62 of 96 points, with bands 13
to 31 dead. The causes were the triode PMOS loads (next note), the poor Ron
times Coff of the sg13_hv band switches and small fixed caps. Each load is now
an rppd in parallel with a PMOS, the swing reference is 0.4 V, the band
switches are sg13_lv NMOS held at 0 V by rppd and the fixed caps are 244 fF.
Run: ring bench at every corner before the change, and ``signoff sim`` after it
(64 of 64 points at each corner and in five mismatch samples).

Triode PMOS loads kept the ring at half its swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the swing reference raised to 0.5 V and PMOS loads alone, the ring still
swung only 0.17 to 0.20 V a side at speed. The PMOS is close to saturation at
the full swing and conducts about twice as much near vdda, where the running
ring's nodes stay, so the replica sets a resistance that the ring never sees.
Each load is now an rppd carrying about 60% of the tail in parallel with a
smaller PMOS, and at a 0.4 V reference the ring swings 0.18 to 0.21 V with
gamma at 0.78 to 0.95. Run: hand runs of ring, replica and bias, bands 0 and
31, tails at 0.85 and 1.15 of nominal (schematic, typical corner).

Parallel load slowed the replica loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rppd carrying most of the replica current, the PMOS transconductance
in the replica loop fell by half, the loop crossed unity gain at 141 MHz at
slow, and a 12% step on every tail took about 4 ns to settle in frequency
against a 2 ns target. The dominant-pole cap on vpl went from 0.9 to 0.15 pF,
and the loop now crosses unity at 0.68 GHz (slow) to 2.1 GHz (fast) with at
least 78 degrees, settling to 96% in 2 ns at slow. Run: ac of the replica loop
broken at the load gates at every corner, and a 12% tail step at ss and ff
(schematic).

Ring bench start kicked the DAC gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first settled-point bench started each point from a snapshot of the running
ring with stage 2 fully switched, so that tail stepped down by 47 mV at
release. The step reached the DAC's filtered gate through the output devices'
gate-drain capacitance and took some 70 ns to recover, and the bench read 0.67%
below a 150 ns run. Every stage now starts with 0.1 V across its inputs, which
puts each tail at its running level, and the two agree within 0.02%. Run: ring
bench and a 150 ns run at band 13, code 253, DAC and bias nodes probed
(schematic, typical corner).

Ring bench point looped without end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A comparison written with ">" in an ngspice let statement was taken as an
output redirection, so the step count check never passed and the first point
repeated its run until the job was stopped. Every comparison in the control
section now uses gt, lt, ge and le, and a point gives up after four runs. Run:
ring bench on bands 30 and 31 at tt (schematic, hand run).

Ring bench twice as slow at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 1.575 V and -40 C every operating point of the ring bench failed dynamic
and true gmin stepping and was found by source stepping, so the bench took
30 CPU minutes against 15 at typical. The cause lies in the bandgap's operating
point, not in the ring. Run: ring bench at ff with the bandgap of the first
landing (schematic, hand run).

Ring bench operating point lost in one mismatch sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In tt mismatch sample 5 the ring bench found no operating point for band 1 at
code 1, with NaN at the bandgap's npn after every method had failed. The deck
held both noopiter, which sends the operating point straight to gmin stepping,
and the initial condition on the ring outputs. That pair fails in this sample
with either bandgap, and without noopiter it converges. The bench keeps the
initial condition and drops noopiter, and all 64 points of every sample now
run. Run: ring bench, sample 5, band 1, code 1, with and without each, both
bandgaps, then samples 1 to 5 (schematic, hand runs).

Current kick start read the ring 1.3% high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To drop the initial condition, the ring bench was started by a 0.3 mA
differential current through the first stage's outputs, held in the operating
point and released at 1 ps. The first point of each run then read 1.3% above
the earlier bench (band 0 at code 253, 6.181 against 6.100 GHz) with the tails
1.6% above their running level, and the following points fell back over some
10 ns as the DAC's gate recovered. The bench went back to the initial
condition, which puts each tail at its running level. Run: ring bench, bands 0
to 3 at codes 253 and 1, tt (schematic, hand run).

Ring bench over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring bench took 16 to 20 CPU minutes a run against about 6. Holding four
bands of one code in one transient, so that 16 operating points replace 64, and
the divider and buffer as their input stages brought it to 10.0 to 14.6 CPU
minutes. The ring with the replica, the bandgap with the bias, and the DAC each
take a third of the time per iteration, so the bench cannot reach 6 minutes
with the whole bias and DAC at 64 points of 17 periods. Not met yet. Run: ring
bench at every corner and tt mismatch samples 1 to 5, and one point with the
DAC and the bias ideal in turn (schematic, hand runs).

Initial condition broke the headroom deck's operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the cold low-supply crossing (ss, 1.425 V, -40 C, wcs) the headroom deck
with the ring bench's initial condition found no operating point at band 31,
with NaN at the bandgap's npn and no noopiter in the deck, while band 0
converged. The deck now lets the ring start by itself from the operating point,
which converged at both bands. Run: headroom bench at ss, 1.425 V, -40 C, bands
0 and 31 at code 253 (schematic).

Ring bench start held too stiffly for fast devices and slow passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 1.575 V, -40 C with wcs res, cap and hbt the ring bench found no
operating point at bands 0 and 28, and without the wire loads in 15 of its 16
run starts. Its .ic pinned base and collector of all six ring transistors, and
every stepping method then ended in NaN, while a hold through 5 or 10 Ohm
converged. The bench now pulls the six nodes to their levels through 5 Ohm and
lets go over the first picosecond, and every start converges at every corner
and crossing. Run: the 16 starts with the .ic and with 1 to 20 Ohm holds
(schematic, hand runs), and the ring bench at ff (extracted ring).

Replica load flicker sets the jitter estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The jitter estimate came to 29.6 ps at tt, 25.8 ps at slow and 43.3 ps at fast
against 8 ps, 25 to 43 ps of it from the replica and bias. The replica's own
load device (xreplica.xm0) gave 61% of the noise on vpl at 10 kHz, almost all
flicker, because the replica loop copies any change of its load onto every ring
load. The attempts below rest on this, and the whole replica chain of attempt 4
(Random jitter estimate, section Attempts) brought the estimate to 6.4 to
7.4 ps. Run: loopmodel.noise_runs.measure at every corner, and .noise of vpl by
device at tt (schematic).

Least-length ring loads put flicker on the outputs up to 10 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An output node carries 0.63 nA/rtHz at 10 kHz against 15 to 48 pA/rtHz of white
noise, so its flicker corner lies near 10 MHz, and through the mean of the
output's impulse sensitivity the ring outputs gave 6.1 to 6.3 ps after the loop
against the ring's 1.5 ps budget. The cause is the PMOS loads at the least
length (w=16u l=0.13u). The loads are now 32u/0.26u, and the line is 3.8 to
4.6 ps, still over the plan's 3.2 ps because the loads carry more current at
the lower swing. Run: loopmodel.noise_runs.measure at tt, slow and fast
(schematic).

jitter, attempt 1: longer ring and replica loads left the replica at 17 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring and replica loads went to twice the least length (32u/0.26u and
8u/0.26u), the swing reference current came from the tail group through an lv
sink with an hv cascode, and the mirror PMOS went to 16u/2u. The estimate fell
from 29.6 to 17.3 ps at tt against 8 ps, 16.40 ps of it still from the replica
and bias, as the replica load gave 38% of the vpl noise at 10 kHz and the new
sink's flicker 21%. The least swing fell to 0.177 V a side. Run:
noise_runs.measure and jitter.loop_estimate at tt on tests/cases/model_tt.json,
and the ring bench at tt (schematic, hand runs on a copy).

jitter, attempt 2: tail group at l=1u and larger bias filters stayed at 14 to 17 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On top of attempt 1, the tail diode, sinks, pump reference and swing sink went
to l=1u at twice the width, the swing current to 105 uA and the ot and gh
filters to 24 and 5.4 pF. The estimate came to 16.0 ps at tt, 16.9 ps at fast
and 13.9 ps at slow. The replica load still gave 47% of the vpl noise at 10 kHz
at tt, because a quarter-size load copies its flicker onto all six ring loads,
and only more gate length in both removes it. Kept as
candidates/replica_ring_noise.patch, not adopted. Run: noise_runs.measure and
jitter.loop_estimate at every corner (schematic, hand runs on a copy).

jitter, attempt 3: loads at three times the least length lost the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ring loads at 48u/0.39u and the replica load at 12u/0.39u, with and
without a doubled replica output stage, the plain operating point of the
estimator's ring deck failed in the bandgap npn at bands 7, 8 and 9 at tt, so
no estimate was made. A 4.2 kOhm swing resistor failed the same way, and so did
the attempt 2 circuits at some bands until bandgap nodesets were given. The
bandgap still has no robust operating point in these decks (design review,
finding L7). Run: the estimator's reference deck for 14 ns at tt and fast
(schematic, hand runs on a copy of the circuits).

Filtered swing reference kept the bias noise from cancelling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the swing reference current moved to the tail group, the group's diode,
mirror and filter resistor still gave 2 to 3 ps each, because the reference
node was filtered near 0.7 MHz and the replica sink was not, so their common
noise cancelled only below that corner. The filter was removed, the swing
current raised to 0.78 mA so that its own noise stays small, and the replica
sink, the swing reference and the DAC and amplifier references moved to one
degenerated diode of their own (gr). Run: loopmodel.noise_runs with .noise by
device at tt, band 9 (hand runs on the extracted ring's netlist).

Replica load at twice the length lost its loop at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Loads of 32u/0.52u, tried for a higher overdrive and a quieter replica, could
not carry their share of the tail current with vpl above 0.43 V, and the
replica amplifier sat 0.19 V off balance with the ring 9% slow. The loads stay
at 32u/0.26u. Run: the estimator's reference and probe decks at tt, band 9
(hand runs).

Cascode above the standing source's diode starved it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An hv PMOS cascode put between the pump's standing-source diode and xnc, when
the gp filter was removed, left xnc at 0.12 V of drain voltage. The standing
source then no longer followed the dn sink, and the noise of ga reached the
replica tail (1.7 ps). The diode sits on the hv NMOS cascode's drain again,
where ga's noise cancels in the tail. Run: the estimator's probe deck with its
operating point printed, tt.

Degenerated DAC diode rang with a large filter capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the output mirror degenerated, a 1.5 or 0.75 kOhm filter resistor into
8.9 pF loaded the follower that drives the output diode's gate. A code step
overshot by 14% at tt and was still ringing after 150 ns at slow, so the model
bench could not read the DAC filter. The filter is back at 4.5 kOhm and 0.6 pF,
and the step deck reads 18.0, 22.0 and 15.3 ns at tt, slow and fast with an
overshoot of 3.2% or less. Run: the model bench's DAC step deck at tt, slow and
fast with copies of the DAC (hand runs).

Full-size replica put the top band at slow at 3.2 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quarter replica's load carried 4 to 12% less than a quarter of a ring load
at the same gate voltage, so it set the ring's loads too strong and the ring
ran below its 0.4 V swing. The full-size replica matches the ring exactly, and
at full swing the top band at mid code at slow fell to 3.20 GHz against the
plan's 3.3. A 0.34 V swing reference gave 3.45 GHz, but at slow the replica
loop then reached vpl's floor at the upper codes with the pump held up (next
note). The reference is now 0.37 V. Run: the model bench's ring points at slow,
before and after.

Replica loop slowed by the larger load gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the load gates on vpl at four times their area and the 0.15 pF capacitor
gone, the replica loop crossed unity gain at only 0.13 to 0.29 GHz at slow, too
slow for a pump pulse to settle in the plan's 2 ns. The output stage now runs
300 uA into 4 kOhm, for 0.20 to 0.83 GHz at tt and 0.65 to 1.43 GHz at fast
with 39 degrees or more. At slow the loop still reaches vpl's floor at code 255
with the pump held up (vpl 0.41 V), which stays open because the floor is set
by the 1.32 V limit on the load gates at fast. Run: replica loop bench at every
corner, three codes, pump off, up and down (extracted ring, hand runs).

Doubled pump switches starved short up pulses at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Switches of twice the width narrowed the pump's share of the tail current from
1.26:1 to 1.19:1 over the corners. With the drive doubled too, the ten-cycle
run at slow gave -31.6 dBc of spur, and with the first drive -37.5 dBc but a
drift of 8 ps a cycle and 41.5% agreement, because the slower edges pass even
less of a short up pulse at slow. The switches and drive are back at their
first size, and the sinks stay at l=1u (1.24:1) and at 12x, which centres alpha
times gamma in the bandwidth row. Run: loop bench at slow with both drives
(extracted ring), and the model bench's held-pump deck at every corner.

Ring layout
-----------

Stage 2 bases left floating in the first ring layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS of the first drawn ring found that ckp and ckn each lacked one npn13G2
base, and two unmatched nets held only a base. The links from stage 1 to stage
2 were drawn as if they crossed the channel like the other links, so their legs
ran toward stage 3 and never reached the stage 2 base taps. Each link now names
the channel edge at both of its ends. Run: signoff run signoff/ring.toml --only
drc,lvs,pex, drawn ring.

Via stacks too close where two stages abut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DRC flagged M2.b, M3.b, V1.b and V2.b at the joint between stages 1 and 2. Each
stage cell carried its own vdda and vpl drops at both edges, so the drops of
the two stages met their mirror images 0.2 to 0.6 um apart. The drops to stage
3 are now drawn in the ring cell, on the outer edges only. Run: signoff run
signoff/ring.toml --only drc,lvs,pex, drawn ring.

Dummy load strap under the TopMetal1 width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DRC flagged TM1.a on the strap from the ring3 dummy load to the load column,
which was 1.6 um wide against 1.64 um. The strap was widened. Run: signoff run
signoff/ring.toml --only drc,lvs,pex, drawn ring.

Main and bit-4 capacitor plates under the wide-metal space
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Metal5 bottom plates of the 244 fF load capacitor and of bank bit 4 stood
0.4 um apart over a 13.9 um run in all six columns, where rule M5.f asks 0.6 um
beside a line wider than 10 um over more than 10 um. Each plate runs 0.6 um
past its MIM, so the 1.6 um MIM gap of the column left 0.4 um, which meets the
narrow-line rule M5.e (0.24 um) but not M5.f: both plates are over 10 um wide
(13.9 and 17.2 um). The kit's KLayout deck, which signoff runs, checks each
metal against its own wide part and does not report a pair of shapes that are
both wide, so it passed the drawing. The gap between these two capacitors is
now 2.0 um (plates 0.8 um apart); the other gaps keep 1.6 um, since at most
one plate of each of those pairs is wide and their common run is under 10 um.
nilpace/metal_space.py measures M1.e, M1.f and Mn.e, Mn.f with both shapes
wide counted, and tests/test_metal_space.py runs it on the drawn ring. Run:
python3 -m nilpace.metal_space build/layout/ring.gds (6 faults at 0.400 um
before, 0 after), then signoff run signoff/ring.toml (pass, ring_range_high
4.257 GHz at slow on the extraction, against 4.253 GHz before).

Operating point lost at fast on the extraction with the wider gap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extraction of the ring with the 2.0 um gap, the whole sign-off run
(.ci/run on a clean clone) lost two operating points at ff, 1.575 V, -40 C: the
ring bench's run from band 20 at code 1 (NaN at a ring transistor, xq3a, then
dynamic and true gmin and source stepping failed), and the loop bench's ring
point at band 22, code 123, which failed its plain, gshunt and gshunt-with-KLU
tries (NaN in the node voltages, time step collapsed at the bandgap's npn). No
device changed and the wiring capacitance moved by 5.5 fF; both benches found
every operating point at fast on the extraction before, so these decks lie
close to where the Newton start ends in NaN; the bandgap still has no robust
operating point in these decks (design review, finding L7). The ring bench now
holds gshunt=1e-12 (under 2 pA at the supply), with which all 16 run starts
converged at tt, slow, fast and in the five tt mismatch samples; the loop
bench's decks get a fourth try that adds rshunt=1e12, which solved band 22,
code 123. Run: the two failing decks from the run folders with each option in
turn, then the 16 run starts of the ring bench with gshunt at each corner and
sample (extracted ring, hand runs), then signoff sim of the ring and loop
benches at fast.

Gate contacts, via pads and ties in the first test cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cell with one device of each kind failed DRC in three ways. Gate
contacts overhung the ends of the poly bar (Cnt.g), the inner metals of
single-via stacks were under their minimum area (M2.d to M4.d), and an NMOS sat
more than 20 um from a substrate tie (LU.b). The gate bar now runs 0.15 um past
the outer gates, every via stack gets 0.4 um landing pads on its inner metals,
and every band switch has a ptap1 beside it on the stage axis. Run: signoff run
--only drc,lvs,pex on a test cell drawn by hand outside the repository.

Output node capacitance four times the schematic estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted ring carries 23.4 to 23.9 fF on ckp, ckn, bufp and bufn and 25.5
to 26.0 fF on ring3p and ring3n, where the schematic estimated 6 and 11 fF.
About 12 fF is the capacitor column, whose MIM top plates Magic gives 6.4 fF to
the substrate and 5.3 fF to the bottom plates. Moving the ckp and ckn tracks
from 1.5 to 4 um apart cut their coupling from 2.07 to 0.73 fF, and the ring
still reaches 3.99 GHz at the top band and code at slow, against 4.42 GHz on
the schematic. Run: signoff extract signoff/ring.toml ring, then signoff sim
signoff/ring.toml ringcell --corner slow.

Ring-alone bench without sink capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ring-alone bench fed each tail from a bare ideal current source and
read the top band at 4.951 GHz, where the ring with its bias and DAC on
transistors reads 6.175 GHz at nearly the same current. The tails of a CML
stage draw their switching charge from the sinks' drain capacitance, and an
ideal source has none. Off copies of the bias and DAC output devices with their
40 fF wire load on every tail brought the bench to 5.942 GHz, within 4% of the
ring with its bias and DAC. Run: benches/ringcell.sp and hand variants of it,
tt, schematic.

Replica tail above a quarter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bias and DAC on transistors at code 253 the replica tail carried
0.616 mA against 2.339 mA in a ring tail, 0.263 of it rather than a quarter.
The replica's emitter sits about 0.1 V above the ring's tails because its base
is on vdda, and the quarter sinks follow their drain voltage. The replica then
sets loads too strong for the ring, which with ideal sinks ran at a 6.6%
smaller swing and 5.3% faster than at an exact quarter. Not mended yet. A
cascode or a matched drain level on the quarter sinks would remove it. Run:
hand deck, band 0, code 253, tt (schematic).

Extracted ring simulated finger by finger
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes each gate stripe as its own device, so the extracted ring held 210
PSP instances against 21 in the schematic, and the ring bench took 24.8 CPU
minutes at tt against 10.4. Joining parallel fingers into one multi-finger
device (ng) read the ring-alone bench 3.4% fast, because the kit's model splits
the junction perimeter by finger count. Fingers with the same nets, sizes and
junctions now become one instance with m set to their count (39 devices), which
reads exactly 5.17959 GHz again in 30 s against 91 s. Run: benches/ringcell.sp
by hand on Magic's netlist, the ng form and the m form, tt (extracted ring).

Longer ring loads lowered the least swing to 0.170 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ring loads at 32u/0.26u and the replica load left at 4u/0.13u, the
ring bench at tt met every row but gave a least swing of 0.170 V a side, below
the 0.18 to 0.185 V that drives the divider and buffer benches. Part of the
cause is the replica, since a ring load carries 4 to 12% more than four replica
loads at the same gate voltage. A replica load at 8u/0.26u gave 0.177 V, and
the other 8 mV has not been traced. Not fixed. The divider and buffer benches
must then run at the swing that remains. Run: ``signoff sim`` ring bench at tt
on the extraction, also with the larger replica load, and a DC sweep of vpl.

Bandgap, bias, DAC and pump
---------------------------

Mirror ratio set by finger width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tail sink came out at 2.45 mA instead of 1.70 mA. Its diode had 4 um
fingers and the sinks 10 um fingers, and the PSP model gives narrow fingers a
noticeably higher threshold, so the width ratio was not the current ratio.
Every mirror now uses one finger width per family, and ratios are set by finger
count. Run: hand run of the bias at the typical corner with ideal tail sources.

Level shifter too slow for pump pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pump drove its hv NMOS switches through cross-coupled hv level
shifters to vdda, whose hv PMOS pull-ups are so weak that a 1 ns up pulse left
the switch gates unchanged and a 150 ps pulse could never pass. The switches
are now hv NMOS gated directly by vddd-level drivers, which satisfies the level
rules without a shifter in the pulse path. Run: hand transient of the pump at
the typical corner, and a level shifter test with 150 ps and 1 ns pulses.

Pump sense cascode in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The standing PMOS source came out 16% low, because the hv PMOS placed above its
reference NMOS, gate on vss, needed more than 1 V of source-gate voltage and
left the NMOS at 0.13 V of drain voltage. The reference NMOS is now protected
by an hv NMOS cascode with its gate on vdda, and the PMOS ratio absorbs the
remaining drain-voltage difference. Run: pump operating point at the typical
corner.

Pump charge lost to common-node shift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pump dumps tied to vdda, up delivered 10% less charge than dn for 1 ns
pulses. The sink drain node of each steering pair settled 25 mV apart in the
tail and dump states, and that charge moved at each edge in the direction that
shortens up and lengthens dn. The dumps now go to an npn emitter a Vbe below
vdda, close to the tail level, which halved the error. About 7 fC per pulse
remains. Run: the pump bench, which gives the remaining 7 fC (the run behind
the 10% is not recorded).

DAC bowed by its output diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DAC had an integral nonlinearity of 20 LSB. At low codes its output
diode ran in weak inversion at 0.25 V drain voltage while the tail outputs sat
at 0.5 V, which raised the low-code gain by more than half. A 32 LSB pedestal
keeps the diode in moderate inversion, the bias tails give up the same 75 uA,
and a source follower lifts the diode drain above its gate. The integral
nonlinearity is 1.4 LSB. Run: DAC bench static sweep at the typical corner.

Fold mirror out of saturation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC's top codes were compressed because the fold PMOS fed an hv PMOS
cascode that needed 1.2 V of source-gate voltage at 140 uA, which left the
mirror with 0.3 V across it. The cascode and the fold pair were widened. Run:
DAC operating point at code 255, typical corner.

Operating point at the slow, cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and -40 C the bias bench's operating point did not converge and ngspice
fell back to an all-off state, although the transient start-up from a supply
ramp came up correctly. The benches now set a 1 TOhm shunt on every node, with
which the operating point converges at every corner tried, and the level shift
pull-up in the bandgap and bias was made stronger at the same time. Run: bias
bench at ss, 1.425 V, -40 C.

Pass gate overshoot at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 1.575 V and 1.26 V the largest sg13_lv terminal voltage in the pump
bench was 1.34 V, because the small pass gate that balances the two drive paths
let its output and the nand2 output ring about 70 mV beyond the vddd rails. A
pass gate three times wider holds the overshoot to about 50 mV and the largest
terminal voltage to 1.31 V. Run: pump bench at the fast corner.

Tail sink gate kicked at the ring start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring drifted up by 3.3% over 1.5 us after it started, which the first lock
run could not follow. The mean of its tails fell by 60 mV at the start and
kicked the sink gate gt down 4.2 mV through the sinks' gate-drain capacitance,
and gt's 100 kOhm filter brought it back, the frequency following, over
0.77 us. The mirror diode now drives the sink gates directly at 160 uA, so the
kick decays in a few ns, and the amplifier's noise is filtered at the PMOS
mirror gate instead. Run: the loop bench's ring deck at band 21, code 140, tt
(schematic, hand run), and the drift bench after the change.

Start-up sense fooled by leakage at the core's PMOS gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bandgap start-up copied the core current from the PMOS gate g against a
pull-down of about 100 nA, so any current into g read as core current. In the
ring deck at ss and -40 C gmin stepping stopped where the shunts on the xq2
collectors put 2.5 uA into the sense copy while the core ran at 60 nA, and
junction leakage at g does the same on silicon. The core current is now sensed
by an npn copy of xq1 with its own PMOS diode against a threshold near 1.7 uA,
so a shunt turns the injector on rather than off. Run: the loop bench's ring
deck, operating point at ss, 1.425 V, -40 C (schematic, hand runs).

Start-up loop collapsed the time step at a restart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the new sense path the bandgap restart after pd stopped with "timestep too
small" in xq1 at slow and at ff, 1.425 V, 125 C, 20 ns after pd fell. The loop
from the injector through the core, the sense npn and its mirror back to the
injector gate had no dominant pole. A 0.15 pF cap_cmim on the injector gate
gives it one near 60 ns, and the restart then completes at every corner. Run:
bias bench at slow and at the fast and hot crossing, pd high from 25 to 30 us
(schematic, hand runs).

Initial conditions on the ring outputs break the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring and loop decks of the loop bench set .ic on ckp and ckn. During gmin
stepping every other node is shunted towards ground, so the forced outputs hold
the second stage's and the divider's bases about a volt above their emitters
and the homotopy folds, also with ideal stand-ins for the bandgap and bias.
With a 200 uA, 50 ps current kick on ckp in place of the .ic, the ring deck
found its operating point with plain options at every corner and crossing and
in all five mismatch samples. Run: the loop bench's decks at every corner,
crossing and sample, with and without the .ic (schematic, hand runs).

Filter resistors are the largest noise at the tails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A tail sink current carried 1.06 nA/rtHz at 100 kHz and 228 pA/rtHz at 1 MHz on
1.62 mA. The 100 kOhm gate resistor alone gave the sink gates about 40 nV/rtHz
below its corner, and vbg carries about 110 nV/rtHz from its 260 kOhm divider.
Through the loop's error response that is about 22 ps rms from 10 kHz to 50 MHz
at 3.2 GHz, against 2 ps for bias and replica together. The new gate drive
brings the estimate to about 15 ps, and the rest needs a quieter reference.
Run: .noise of the bias bench with the tails held at 0.55 V at every corner,
folded into an estimate with gamma at 1 (schematic, hand runs).

Pump up leg left the bandgap without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail headroom deck held up or dn high through the operating point. At the
slow-cold crossing the operating point failed in every try with up held high,
with NaN at the bandgap's npn, while the same deck with up and dn low
converged. Up and dn now switch on 0.5 ns into the run. Run: headroom deck with
ring, bias, DAC and pump at ss, 1.425 V, -40 C (schematic, hand run).

Pump pulses under 200 ps never reach the switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each drive chain of the pump starts with a kit nand2_1 whose output falls at
about 7 mV/ps into 45 fF, so for a 170 ps pulse up_q peaks at 0.1 V and the
PFD's 150 ps reset pulses pass nothing, while a 300 ps net pulse moves the ring
81% (up) and 192% (dn) as far as the static response predicts. A tapered drive
passes 150 ps pulses at full swing at typical and fast but not at slow, and
with it equal reset pulses move the ring (next note). Not adopted, because the
loop has not been run with it. Run: pulse bench by hand at every corner, and a
pump probe deck with held tails (schematic).

Equal reset pulses move the ring with a fast pump drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tapered drive a pair of equal 150 ps up and dn pulses leaves only 1 to
5 fC net on a held tail, yet it moves the ring's edges 2.3 to 10.9 ps later, as
a net dn pulse of 24 to 112 ps would. The shift changes with the pump's delay
and the ring phase, so the ring answers the current doublet of the switch edges
rather than the net charge, and a final stage skewed for make-before-break made
it worse. Not mended yet. A reset width near 300 ps would keep both pulses in
the pump's linear region at every corner. Run: pulse bench by hand at typical,
reset pulses alone, three drive variants (schematic).

Driver undershoot put 1.35 V across the pump's input inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tapered drive first had a bare 1 um input inverter on up and dn. At fast
the kit inverter that drives up undershot by about 90 mV through its own
gate-drain capacitance, so the input inverter saw 1.350 V. A 14 fF cap on each
input held it to 1.313 V but slowed the edge so much that the 150 ps reset
pulses fell on the steep part of the charge curve. Each input now reaches its
gate through 5 kOhm of rppd, which filters the undershoot without loading the
driver, and the largest lv voltage at fast is 1.310 V. Run: core pump bench by
hand at fast, and the pulse bench at typical (schematic).

DAC output gate kicked by the tail drop at ring start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC's 10 MHz filter sits between the output diode and the output gates, so
a 60 mV drop of the tails at ring start kicks gd by 7.5 mV, and gd takes 55 ns
to return within 50 uV. With the filter at the gate of the diode's follower and
a second, matched follower driving gd, the kick falls to 2.9 mV and settles in
4.7 ns at typical (4.1 ns fast, 6.0 ns slow). That version is not adopted,
because the loop has not been run with it, and the loop bench reads its preset
40 ns after the ring start. Run: core DAC bench by hand at every corner, tails
stepped by 60 mV (schematic).

Follower-driven DAC gate left a ring deck without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the follower-driven DAC gate and the tapered pump drive in place, the loop
bench at typical stopped at its fifth ring run (band 13, code 96), where every
operating point method failed with the time step collapsing in the bandgap's
xq1. The four ring runs before it converged. This is one more reason why
neither change is in the product yet. Run: loop bench at typical with both
candidate circuits (schematic).

DAC reference and fold out of headroom after their source resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its source resistor the reference PMOS xp1 ran with 0.20 V across it
against a vdss of 0.32 V, and the fold diode's drop pushed xp3 out of
saturation above code 192, so the INL came to 11.7 LSB at tt and 9.9 LSB at
fast against 1.4. At tt the fold pair back on vdda gave 1.27 LSB, a wider xp0
and xp1 gave 14.9 LSB, and a wider fold pair was not monotonic. Mended with the
fold pair on vdda, a 0.15 V drop on the reference pair and xc1 at 8 units, for
2.37 uA an LSB and an INL of 1.58 LSB at tt. Run: core DAC bench at every
corner and its operating points at tt and slow (schematic, hand runs).

DAC step slewed by the follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter capacitor on gd went from 0.6 to 8.9 pF, and when the code falls it
discharges through g1 into the follower's 9 uA bias. The 128 to 0 step of the
core DAC bench then took 96 ns from 10 to 90% at tt (136 ns at slow, 71 ns at
fast), and its 63% point read as a corner of 2.25 MHz against 10.5 MHz before.
Small steps, which are what the modulator makes in lock, were not run. Mended
with the filter back at 4.5 kOhm and 0.6 pF ("Degenerated DAC diode rang with a
large filter capacitor"). Run: core DAC bench at tt, slow and fast (schematic,
hand runs).

DAC transfer sweep stops at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow the core DAC bench's sweep of the code found no operating point at code
130, and later sweeps in the same deck failed at their first point, yet the
bench had printed its transfer figures from the 130 codes it had. It now prints
transfer_codes and gives the transfer figures only when all 256 codes solved. A
plain operating point at codes 120, 128, 136, 192 and 255 converges at slow
after gmin stepping, so a sweep that solves each code afresh should run there.
Not fixed. Run: core DAC bench and a sweep probe at slow, and DAC operating
points at seven codes (schematic, hand runs).

Replica group sinks under their ratios
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sinks on the replica group's diode have 0.91 of the width that their source
resistors ask for (xsr 740u against 812u, the others alike), so with the 0.15 V
resistors the currents come 2 to 5% under the resistor ratios. At tt tailr
carries 1.562 mA against 1.593 mA in a ring tail, and ib_dac 19.1 uA, leaving
the DAC's unit current 4.6% low. The swing stays at 0.40 V because tailr and
ib_sw share the error. Not fixed. tailr runs about 0.1 V above the ring tails,
where it comes within 0.4% of them at tt, and the DAC has larger errors of its
own. Run: core bias bench at every corner (schematic, hand runs).

Pump standing source 9% under the dn sink
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With xnc at four times xna, and xpc and the five xpp sized to it, the standing
source came 9% under the dn sink that it should cancel, so the idle pump drew
27.6 uA from every tail at tt against 8.0 uA before, leaving the same share of
ga's noise in each tail. With xpc at 37 units instead of 40 the idle pump draws
6.0 uA at tt, 2.6 uA at slow and 2.4 uA at fast, with alpha and the up and dn
currents unchanged. With the sinks later at l=1u and 12x, xpc has 33 units.
Run: core pump bench at every corner with xpc at 40 and 37 units, and at tt
before the change (schematic, hand runs).

DAC's output cascode leaves saturation from mid code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the fold pair at 96u/2u on 0.1 V source resistors, the core DAC bench
gives an INL of 5.20 LSB at tt, 9.80 at slow and 4.64 at fast, against 1.58,
5.04 and 1.21 with the fold pair on vdda. The resistors' drop comes out of the
headroom of xp3 and xc3, and the output cascode xc3 leaves saturation from mid
code (by 19 and 94 mV at codes 128 and 255 at tt). The DAC stays monotonic (DNL
-0.36 to +0.10 LSB at slow), but the transfer bows. Not fixed. xc3 needs a
lower gate, or the fold its drop back. Run: core DAC bench at every corner with
an operating point probe at codes 0, 128 and 255 (schematic, hand runs).

Bias starts 2 us late after pd falls
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After pd fell, the ring tails carried almost nothing for 1.5 to 2 us and came
within 1% of their final value only after 3.8 to 5.8 us. The bandgap output, a
5.4 uA PMOS source, charged the 2.4 pF filter through 260 kOhm, and the
reference amplifier, whose output is held at vdda in power-down, then slewed
the 12 pF noise filter with its 5 uA tail. The bandgap's output stage is now
eight units wide, and two start-up windows from the bias's run node bypass
xrf, xrot and xrhf, add to the amplifier tail and pull ot down from vdda for
about 0.5 and 0.8 us. An injector three times wider was tried as well, and at
fast the bench's time step collapsed in xq1 as pd fell, so the injector kept its
size. The tails now come within 1% in 0.44 to 0.64 us and within 0.1% in 0.54
to 1.12 us. Run: core bias bench at tt, slow and fast (schematic), and hand
transients of the bandgap and bias with the tails held at 0.5 V.

Detectors
---------

Plain delayed reset gave a 500 ps overlap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first PFD reset its two sg13g2_dfrbp_1 flops through a NAND, two inverters
and an AND, and took up and dn straight from the flop outputs. The flop needs
about 300 ps from RESET_B to Q, so up and dn overlapped for 500 ps at zero
offset instead of about 150 ps. The outputs are now gated by the delayed reset
itself through an AND each, with four inverters in the chain, and the overlap
came to 170 ps on up and 166 ps on dn. Run: hand run of the sweep deck with the
first PFD at zero offset, and the pfd_sweep bench for the figure after the fix
(schematic, typical corner).

A 170 ps overlap left a dead zone in the pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pump on up and dn, the net charge stayed within 1 fC for every offset
from -16 to +16 ps, because the switch drivers shortened a 176 ps up pulse to
53 ps and a 165 ps dn pulse lifted its switch gate to 0.34 V only. The reset
chain was lengthened to eight inverters, which sets the overlap near 280 ps,
and both switch gates then reach the full 1.2 V with widths within 7 ps of the
PFD pulses. The longer overlap raises in proportion the charge that the pump's
up and dn mismatch leaves at zero offset. Run: detector bench and a hand run of
it at -16, 0 and +16 ps (schematic, typical corner).

First-edge flag from up and dn inherits the blind zone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flag was a kit flop clocked by dn that sampled up. A ref edge that
arrives while the phase flops are being reset is lost, so with fb about a
period late the PFD pairs each fb edge with the next ref edge and reports the
wrong order, and the flag was wrong at +9.0, +9.5, +9.7 and +9.9 ns and at
-9.7 ns. The flag now counts edges in its own toggle flops (next note). The
pump outputs keep the blind zone, which the pfd_sweep bench reports as
pump_sign_errors. Run: pfd_sweep bench with the first PFD at six offsets
(schematic, typical corner).

Toggle parity sampled by kit flops depended on the edge direction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flag was then taken from toggle flops on ref and fb, with a kit flop
sampling the ref toggle at each fb toggle. A kit flop's aperture differs by
about 60 ps between a rising and a falling D, and the ref toggle moves in
opposite directions near zero and near a full period, so the flag flipped at
-46 ps and +79 ps from a full period. Each toggle now has a twin flop that
holds its previous state, and a sense amplifier compares the pair at each fb
toggle, so the four apertures lie between -5 ps and +3 ps. Run: hand bisection
deck of PFD and BBPD near zero and one period (schematic, typical corner).

Sense amplifier against a mid-rail reference decided too late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first BBPD compared fb with a 0.5 V reference from a self-biased inverter,
and with the reference transistor barely above threshold the latch resolved up
to 340 ps after the clock, so fb still won when it came 100 ps after ref. The
sense pair now takes fb and its complement from the data buffer chain and
decides within about 70 ps. The data chain then went to six inverters, and a
cap_cmim trim on the clock buffer brings the decision onto the zero net charge
of PFD and pump. Run: hand run of the BBPD alone, offsets from -100 to +200 ps
(schematic, typical corner).

Coarse time steps moved the edges by several picoseconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 50 ps step limit and default tolerances over 22 ns runs, the PFD's
output edges moved by up to 5 ps from one offset to the next, and the net
charge was not monotonic in the offset. The benches now set trtol=1 and measure
one edge pair shortly after reset release, and the edge times then agreed
within 1 ps with a run at a 5 ps step limit. Run: hand runs of the detector
bench with a stand-in load for the pump at offsets of 0, 4 ps and 8 ps
(schematic, typical corner).

Detector bench gave no value for a mismatch sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench scanned te from -40 to 40 ps and interpolated the zero net charge
between scan points. Mismatch sample 1 had no sign change inside the scan, so
zero_charge kept its 1 us default and te_ps came out as 1.00004e6. Its first
edge pair also came 1.5 ns after rst_n rose, while the PFD's reset takes about
1.2 ns to clear through its buffer chain. The bench now releases the reset at
0.1 ns, widens a missing bracket in 80 ps steps and prints no te_ps when a
bracket is never closed. Sample 1 now gives te_ps = 14.7 ps. Run: detector
bench, tt mismatch sample 1, hand runs of the old and the new deck (schematic).

Detector bench over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One nominal run took 5.5 CPU minutes (eleven scan runs and six bisection runs
of one edge pair each), against 2 minutes for a bench that CI runs 13 times.
Each run now holds four edge pairs 4 ns apart, and three runs give the coarse
points and two narrowing steps. A first try with 50 ps steps everywhere put the
up current 20% and the mismatch 2x off at fast, because the net charge is a
small difference of two large pulse charges, so the coarse run keeps short
steps. Run: detector bench at tt and fast against a deck with trtol=1 and one
with 10 ps steps throughout (schematic).

BBPD decision up to 28 ps after the zero net charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The BBPD decided 15 ps (tt) and 28 ps (fast) after the pump's zero net charge,
against 20 ps. A minimum MIM trim on one of the small inverters of the data
delay moved the decision by 55 to 75 ps, far too coarse. A 10 fF MIM cap on
each of data and data_b moves it by -12.5 ps, to 1.8 ps (tt) and 17 ps (fast)
from the zero. Run: detector bench at tt and fast with four trim variants, the
fast figure checked against a deck with trtol=1, 15 ps there (schematic).

BBPD sense amplifier does not resolve at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow the delayed fb edge reaches the sense amplifier about 0.4 ns after its
clock when te is near zero. By then sa_out_p has fallen only to 0.44 V, and
once data flips the falling side loses its path to the tail, so both outputs
stall between the rails and the hold latch keeps its old state. The decision
then depends on history, at -52 ps in the first_edge bench and +6 ps in the
detector bench. The edge-arbiter BBPD that replaced this one resolves at every
corner. Run: first_edge and detector bench decks at slow with te = 0, waveforms
of data, clock, sa_out_p, sa_out_n and hold (schematic).

BBPD decision depends on the previous decision at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Approached from an early and from a late previous pair, the BBPD changed its
decision at 0 to 10 ps and -40 to -20 ps (tt), 10 to 20 ps and -20 to -10 ps
(fast), and 0 to 10 ps and below -40 ps (slow). Its sense amplifier regenerates
only through its data inputs, so a data edge that arrives while the outputs
separate leaves both between the rails and the hold latch keeps its old state.
Fixed by the edge-arbiter BBPD, which decides at -1 to -0.5 ps from either
history at every corner ("Stack caps made the BBPD's near-tie decision depend
on history"). Run: BBPD-only hand deck at every corner (schematic).

Regeneration path moves the BBPD decision off the zero net charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 0.3 um path from each drain to the tail, clocked two inverters after the
sample clock, made the decision the same from either history, but it then sat
at about -70 ps (tt), -100 ps (slow) and -30 ps (fast). With two or four data
stages removed it sat at +100 to +175 ps. The spread of 70 to 95 ps across the
corners comes from the fixed data and regeneration delays and exceeds the 40 ps
window, and gating the path or clocking it later kept slow below -60 ps. Not
adopted. Run: BBPD-only hand deck at tt, slow and fast, regeneration widths of
0.3 and 0.6 um and data paths of 4 to 8 stages (schematic).

First-edge flag of the first cycle after reset is arbitrary
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both ref parity flops of the PFD reset to 0, so before the first ref edge the
sense amplifiers see data equal to data_b, and an fb edge that comes first
gives a flag that the amplifier's own offset decides. At te = -50 ps the first
cycle flagged ref first, and the second cycle was right. The first_edge bench
reads the flag from the second cycle on. Resetting the older parity flop to 1
would make the first flag right. Run: first_edge bench deck at tt with te = -50
and 50 ps, waveforms of up_first, odd and even_b (schematic).

First-edge flag does not track the BBPD over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flag decides at +4.7 ps (tt), +35.9 ps (slow) and -39.1 ps (fast), while
the BBPD decides at +4.7 ps (tt) and +14.1 ps (fast), so the two are 53 ps
apart at fast against 20 ps. The flag's data path has two more small inverters
and a MIM trim than its sample clock path, a fixed extra delay that grows and
shrinks with the corner. Matching the two paths stage for stage would let them
track. Run: first_edge bench decision points at tt, slow and fast (schematic).

Mismatch sample 10 exceeds the detector spur limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rebuilt pump, tt mismatch sample 10 gives zero net charge at +37.5 ps,
the BBPD decision at -38.8 ps and a mismatch of -44.6 ps, so te is 120.8 ps and
the spur -27.0 dBc against at most -32 dBc. The other nine samples give -32.7
to -60.8 dBc. Sample 6 (BBPD at -38.8 ps, zero at +7.9 ps) shows that the
BBPD's own offset is a large part of it. Not fixed. Run: detector bench at tt
and mismatch samples 1 to 10 with the pump's rebuilt drive chains (schematic).

BBPD arbiter stack nodes beyond the rails at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first edge-arbiter BBPD put 1.431 V across the upper NMOS of each arbiter
NAND at fast, where the falling gate pulled the isolated stack node to -0.17 V.
A 0.15 um PMOS tie from the stack node to the output left 1.345 V, and the tie
with a 1.1 um by 1.1 um cap_cmim on each stack node brought the BBPD-only deck
to 1.315 V. Driven with PFD and pump, the set and reset NORs' PMOS stacks then
reached 1.324 V at fast, and the same cap on those nodes brings the BBPD-only
deck back to 1.315 V. Run: BBPD-only hand deck at fast, five variants, and PFD,
BBPD and pump together at fast (schematic).

Stack caps made the BBPD's near-tie decision depend on history
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 2.5 fF caps on the arbiter's stack nodes the arbiter regenerates more
slowly, and a near tie was not settled when the seven-gate capture window
closed, so the latch kept the previous decision. After an early pair the BBPD
still said early at +1.5 to +3 ps at fast, and after a late pair it said late
from -1 ps. The window now lasts eleven gate delays, and the decision lies
between -1 and -0.5 ps from either history at tt, slow and fast. Run: BBPD-only
hand deck as above at tt, slow and fast with seven- and eleven-stage windows
(schematic).

First-edge flag from an arbiter on the phase flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flag made of cross-coupled NANDs on the phase flops' outputs qu and qd
decided at -10.9 ps at tt against +1.6 ps for the BBPD, but was wrong at 8 of
the 30 points of the whole-period sweep (te beyond +8.2 ns and -8.2 ns). The
phase flops need about 0.7 ns from clock to output and about 1.1 ns more to
reset, and a ref edge inside that time is lost, so the flag follows the pump's
own wrong sign near a whole period. The flag must count edges from reset, as
the parity flops do. Not adopted. Run: first_edge bench deck at tt by hand, and
the same deck at te = +8.18 ns with qu, qd and the reset probed (schematic).

Older parity flop reset to 1 by swapping its gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The older ref parity flop was made to reset to 1 by turning its master gate
into a NOR with rst and its slave gate into a NAND with rst_i. The first flag
after reset was still wrong, and at te = +50 ps the flag alternated from cycle
to cycle, because the changed flop switched trb 40 ps before tr at odd ref
edges and 60 ps after it at even ones. A reset to 1 needs a flop with the same
rise and fall delays as the tr flop. Not adopted. Run: first_edge bench deck at
tt, te = +50 ps, by hand with tr, trb, up_first and first_q probed (schematic).

Parity arbiters for the first-edge flag skewed by a shared buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flag built from two arbiters on the parity toggles decided at -2 to 0 ps on
odd pairs at tt from either history, but on even pairs it moved by 7 ps with
the history, because each arbiter loads its inputs according to the side that
won last and both races shared the same nets. Separate buffer chains gave -2 to
-1 ps, but the window NANDs then put 1.39 V across a stack device at tt. Not
adopted, and the PFD's flag still decides at about +5, +36 and -39 ps at tt,
slow and fast. Run: PFD and BBPD hand deck, odd and even pairs from either
history, three variants, tt (schematic).

spur_mismatch, attempt 2: sample 5 with the edge-arbiter BBPD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1 is "Mismatch sample 10 exceeds the detector spur limit". The
edge-arbiter BBPD with a seven-gate window met the row on all ten tt samples
(-54.2 to -34.4 dBc), but the final version misses it on sample 5 at -30.8 dBc
(te 78.8 ps). The BBPD decided at the same te in every sample, but the devices
it added moved the pump's mismatch draws. As the zero moves with the mismatch,
a sample fails once its mismatch passes about 40 ps for any BBPD that decides
near the nominal zero, so the remedy lies in the pump's matching. Not fixed.
Run: detector bench, tt samples 1 to 10, both versions (schematic).

Feedback divider
----------------

Converter dummy input below ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first converter balanced the divider outputs with a dummy gate load on d2n
whose input was tied to vss through a resistor. The coupled swing took that
input to -0.19 V, and the dummy PMOS saw 1.39 V from gate to source. The dummy
is now a copy of the self-biased first stage, so its input sits near vddd/2
like the real one. Run: divider bench at tt (schematic, hand run).

Prescaler stack nodes kicked beyond the rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first TSPC prescaler the clocked devices sat next to the dynamic nodes,
and clock edges pushed a1 to -0.28 V and q2 to 1.46 V, putting 1.48 V across
sg13_lv devices. The clocked devices now sit at the rail end of each stack, the
clocked NMOS is half the width of the data NMOS above it, and the dynamic nodes
carry their wire loads, which brought the figure to 1.38 V. The kicks that
remain land on the floating nodes between stacked devices and still exceed
1.32 V at tt and ff. Run: divider bench at tt, hand runs with a per-pair
printout (schematic).

Modulus control too late
~~~~~~~~~~~~~~~~~~~~~~~~

mc was first decoded from the counter flops through an a22oi and a nor2. The
prescaler reads mc about two input periods after its output edge, and with the
flop delay and the two gates mc fell too late, so one extra divide-by-3 cycle
gave 17 instead of 16 at 3.35 GHz (tt) and 2.6 GHz (ss) into the prescaler. mc
is now decoded one state ahead and registered in a fifth kit flop, and the pck
buffer is stronger. The prescaler with the counter then divided correctly up to
3.6 GHz at tt and 2.6 GHz at ss. Run: prescaler and swallow driven through kit
inverters at tt and ss (schematic, hand runs).

Slow corner lost its 2.6 GHz point again
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the divider tails were given the finger width of their reference diode,
the converter output edges moved a little and the chain divided by 36 instead
of 32 at 5.2 GHz (ss), because the margin on the mc path was only one gate
delay. The mc flop is now the double-drive kit flop, the q2b and mc PMOS are
narrower to lighten mc, and the q1 pull-up is wider. The chain divides by 32 at
5.2 GHz again and fails at 5.6 GHz (ss), so the margin is still small. Run:
divider bench at ss, sweep points 5.2 and 5.6 GHz (schematic, hand runs).

Ratio measured during counter recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first frequency sweep measured fb over the first period after 6 ns, and at
slow and 2.2 GHz the counter was still leaving its power-up state then, so the
bench printed a ratio of 20. The bench now measures the last whole fb period of
each run, and a hand run from the state 1001 showed fb periodic from its third
edge. Run: divider bench at ss, sweep point 2.2 GHz (schematic, hand run).

Divide-by-2 free-running on the real ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divide-by-2 was sized for a 0.3 V clock, but the ring swings about 90 mV a
side. Coupled straight onto the tail gates, that swing could not pull the
latches off their own oscillation near 4.8 GHz, so at 3.3 GHz (tt) the outputs
ran free and the ratio was 0.69. The ring now drives one npn13G2 pair at 0.4 mA
with resistive loads, and its 0.3 V outputs are coupled to the tails instead.
The ratio is 2 at both ring points at tt and ff, and the converter duty at the
top point rose from 35% to 46% at tt. Run: divider and ring bench at tt and ff
(schematic, hand runs).

Kit NOR in the swallow counter lifted its inner node to 1.42 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ten-cycle transistor run at tt measured 1.421 V across the lower PMOS of
the kit NOR that makes mc_next. When q2b rises while sel is high both series
PMOS are off, and the device at the rail lifts the floating inner node to
1.42 V while mc_next sits at 0 V, and the counter's kit flops did the same
(1.40 to 1.42 V). The counter is now built from own gates and transmission-gate
flops, with a tie device on every stack node and a driver on every latch node,
and reaches 1.25 V at tt. Run: hand chain run (div2, cml2cmos, prescaler,
swallow, ring stand-in at 0.2 V a side, 3.2 GHz, r = 16) at tt, schematic.

Own counter flops overshot at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vddd at 1.26 V only 60 mV of overshoot is allowed. The first own counter
reached 1.339 V on every master node, lifted by the ckb edge that leads cki by
one inverter delay, and the stack node of the mc_next NAND reached 1.324 V. A
5 fF MIM cap on each master node, a wider mc driver, a narrower tie in the NAND
and 5 fF of wire on its output bring the block to 1.316 V at fast. Run: hand
chain runs at fast, 3.2 GHz, r = 16, 0.18 V a side, and the divider bench at
fast, which gives lv_stress_swallow_v = 1.316 V (schematic).

Own counter too slow at slow above 4 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow the own counter divides correctly at 3.2 GHz but not at 4.2 GHz (fb
ratio 54), while the kit-cell counter still gives 32 there and the ring reaches
4.4 GHz. The first flop's master node needs about 0.5 ns to charge through the
small input gate from the weak NOR that makes d0, and pck is low for only
0.45 ns. Not fixed, because a wider gate and NOR left the chain deck without an
operating point at slow, and without the hold caps the master nodes reach
1.34 V at fast. Run: hand chain runs at slow, 4.2 GHz, both counters, and the
divider bench at slow (chain_fmax_ghz = 3.2), schematic.

Divide-by-2 without its input amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ring's swing doubled, the divide-by-2 was tried with the ring coupled
straight onto its tail gates. It divided at 6.1 and 3.2 GHz, but at band 16,
code 1 (2.56 GHz, 0.187 V a side) the latches ran on their own oscillation and
the ratio was 1.14. The HBT input amplifier stays. Run: divider_ring bench at
tt with the amplifier removed from div2 (schematic, hand run).

Divider bench start from an initial condition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ring started from an initial condition, the ring-driven divider bench
reported a least HBT collector-emitter voltage of 0.27 V. It occurred 0.25 ns
into the run, when the released ring stepped the divider's clock amplifier, and
after 3 ns the least was 0.45 V. The bench now lets the ring start by itself
from the operating point, as on the chip, and waits 5 ns. Run: divider_ring
bench at tt with the HBT nodes of div2 probed (schematic, hand run).

Divide-by-2 runs on its own below 1.6 GHz at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Driven by the ring at its least settled swing at slow (band 24, code 1,
1.53 GHz, 0.183 V a side), the divide-by-2 gave a ratio of 1.78, and 1.27 at
1.31 GHz, because its latches toggle on their own while the slow clock crosses.
Halving the tail current at the crossing made it worse (0.61). It divides by
2.000 at the top and middle of the range at every corner and at the least-swing
points of tt and fast. Not fixed yet. A sharper clock from a second amplifier
stage is the likely cure. Run: divider_ring bench at slow, and a hand run at
band 31, code 1 (schematic).

Divider bench too short for its lowest point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the least-swing point moved to band 24 at code 1, the ring-driven divider
bench at slow found no 21st ring crossing, because 12 ns after the settling
time holds fewer than 20 periods at 1.5 GHz. Each point now runs 24 periods of
its guess after the settling time, and at least 12 ns. Run: divider_ring bench
at slow (schematic).

TSPC prescaler nodes beyond 1.32 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The prescaler's stack and dynamic nodes are kicked by every clock and data edge
(s0 to 1.45 V and b2 to -0.16 V at tt), which puts 1.38 V across xp23 at tt,
1.46 V at fast in the hand chain run and 1.54 V in the divider bench at fast. A
5 fF MIM cap on each of the eight stack nodes left 1.43 V at fast and broke
division (26 instead of 32 at 3.2 GHz). Not fixed. Run: hand chain runs at tt,
slow and fast (3.2 GHz, r = 16, 0.18 V a side) and the divider bench at fast
(schematic).

Static latch prescaler too slow at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 2/3 prescaler was redrawn from transmission-gate latches with weak keepers
and NORs, so that every node has a driver. It divided by 32 at fast (4.2 GHz)
with its largest sg13_lv terminal voltage at 1.339 V, against 1.530 V for the
TSPC. At slow it lost pck edges at 4.4 GHz, and a lighter version at 3.6 GHz,
because its loop passes five stages a ck period where the TSPC passes three,
and it took 23 to 43% more CPU. The TSPC stays, and its overshoot is not fixed.
Run: hand chain runs (div2, cml2cmos, prescaler, swallow, ring stand-in,
r = 16) at fast 4.2 GHz and slow 2.2 to 4.4 GHz (schematic).

Tie device of an AOI stack passed a low badly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first static candidate the merged gate not(q1 or (q2 and mc)) was an
AOI21. The PMOS tie on its NMOS stack node holds the node only while the output
is high, but the output can be low through the q1 device while the mc device is
off, and the node then floated at 0 V until the falling edge of mc took it to
-0.18 V at tt and -0.22 V at fast. A tie is only safe where the output is at
the level the tie passes well whenever the rail-side device is off, as in a
plain NAND or NOR, so mc was gated by its own NOR in the later candidates. Run:
hand chain runs at tt 3.2 GHz and fast 4.2 GHz, r = 16 (schematic).

Converter output at the limit at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast the cml2cmos output ck swings from -0.036 to 1.317 V with the TSPC as
its load, and to 1.320 V with the static candidate (about 20 fF either way).
Every prescaler device with ck on one terminal and the opposite rail on another
sits at 1.317 to 1.320 V before the prescaler adds its own overshoot, so no
prescaler has margin at fast until the converter's output edge overshoots less.
Not fixed. Run: hand chain runs at fast 4.2 GHz, r = 16, with the extremes of
v(ck) (schematic).

Divider bench operating point lost at the slow, cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.425 V, -40 C with wcs passives the divider bench found no operating
point. Gmin and source stepping failed, the HBT temperature limiter received
NaN, and ckp, ckn, ib_div and the div2 amplifier nodes came out NaN. The same
deck converges with .option noopiter and then runs, which points at the div2
bias start, not the logic. Not mended, because the workaround is one that the
benches are to drop. Run: divider bench at the slow, cold crossing (signoff sim
--corner slow --at temp=-40), and a hand operating point of the same deck with
and without noopiter (schematic).

First-edge bench found no reset pulse at the slow, cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.425 V, -40 C the closing measure of the first-edge bench (up and dn
pulse widths at zero offset) found no half-supply crossing, so no figure that
rests on it was printed. The log was lost before it was read, and the cause is
not known. Run: first_edge bench, signoff sim --corner slow --at temp=-40
(schematic).

Output buffer
-------------

Coupled clock gates started off centre
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first buffer bench drove the clock from a pulse source, which starts at its
low level, so the operating point charged the coupling caps in the buffer with
the full clock offset. The NMOS clock pairs then switched off centre until the
gate bias had settled, with a time constant of about 12 ns, and low output
pulses fell to 23% of a period in the first enable burst. The bench clock now
starts at its common mode on a repeating PWL source, and the gate bias
resistors were halved to 10k. Run: buffer bench at tt, hand run, min_pulse_pct
22.9 (schematic).

Tail mirror off its ratio
~~~~~~~~~~~~~~~~~~~~~~~~~

The output tail was drawn with 13 um fingers and copied a diode with a single
4 um finger. The different finger width most likely moved the threshold, and
the tail gave 1.56 mA where 1.3 mA was meant, so the buffer drew 4.05 mA from
vdda (6.1 mW). The diode and every tail source now use 2 um fingers, and the
output tail was sized from the measured current. Run: operating point of outbuf
at tt (schematic, hand run).

Output clock pair steered only in part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.8 mA in the clock receiver and 17 um coupling caps, the output clock
pair saw 0.18 V at its gates and left about a tenth of its current on the wrong
side, so the enabled output swung 0.225 V instead of 0.3 V. The receiver now
runs at 1 mA, the coupling caps are 22 um square and the clock pair is 60 um
wide. Run: buffer bench at tt, hand run, swing_v 0.225 (schematic).

Level shifter kicked above vdda
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hv NMOS pair of the enable level shifter was widened to 10 um for tail
headroom at the slow corner. Its gate-drain capacitance then kicked the 6k
loads 0.15 V above vdda on each enable edge, and the first master latch saw
0.48 V of forward base-collector bias with 0.16 V across collector and emitter.
The pair went back to 4 um, and each shifter output got a 40 fF cap_cmim to
vdda, which holds the kick near 20 mV. Run: buffer bench at ss (1.425 V,
125 C), hand run of the first 20 ns with the HBT node voltages logged
(schematic).

Loop bring-up
-------------

Behavioural PFD ignored its reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first behavioural loop held the pump off for 60 ns, but the stand-in PFD
did not use rst_n, so dn was still high from the last feedback edge when the
pump opened. The first reference edge then cleared the state, and the loop saw
a lead of 8.5 ns where the step was a lag of 1.5 ns and slowed the ring for a
whole cycle. The stand-in now clears both flops on rst_n, as the transistor PFD
does, and the bench releases rst_n 2 ns before the pump opens. Run: behavioural
loop bench at typical (fb drifted from 1.5 ns late to 0.8 ns early in
20 cycles).

DAC started from an unknown code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The integral path's outputs were unknown at the operating point, so the DAC
filter started far from the preset and settled over 80 ns, well into the closed
loop. The bench wrapper of the logic now drives the preset code until the word
is loaded on the second feedback edge, and the loop closes at 60 ns, after
about four filter time constants. Run: behavioural loop bench at typical (DAC
filter at 93 LSB 30 ns into a run preset to 115).

Time step collapsed at source corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs stopped with "timestep too small" at the bench supply, first at the
corners of pulse and pwl sources and then at edges of kit cells driven from the
bridges, and Gear integration cleared the source corners but not the rest. The
bench sources are now smooth functions of time (tanh steps and a tanh-squared
sine for the reference) with no breakpoints, the code bits reach the DAC
through 500 ohm rather than kit buffers, and the logic takes the reference from
the source side. Run: behavioural and part-transistor loop benches at typical
(failures at 60, 240, 260 and 445 ns).

Operating point of the whole deck failed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole deck found no operating point, with the npn self-heating model
receiving NaN during source stepping, and without the prescaler it converged.
The converter's self-biased inverters put the prescaler clock at the TSPC's
trip point, where the dynamic stages have no stable DC state. The bench now
holds the prescaler clock low for the operating point with an initial
condition, which is released at the first time step. Run: operating point of
the whole transistor deck at typical, and the same deck with blocks removed one
at a time.

Divider miscounted the real ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole-deck lock run never locked. The ring ran at 3.2 to 3.47 GHz
while fb came every 10.6 to 11.8 ns, so the divider was dividing by about 36,
because the divide-by-2's latches free-ran on the ring's swing of about 90 mV a
side ("Divide-by-2 free-running on the real ring"). The divide-by-2 now has an
npn input amplifier, and a bench that drives it from the ring itself shows a
ratio of exactly 2 at typical and fast. Run: whole-deck lock run at typical by
hand, and the ring-driven divider bench at tt, ss and ff.

Bandgap fell into its dead state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Ring runs of the preset search and one mismatch sample each of the ring and
detector benches found no operating point, with the bandgap at zero current. A
nodeset on vbg fixed the ring runs but broke the whole deck, and the loop bench
at fast found no operating point in any way. The two causes are in "Start-up
sense fooled by leakage at the core's PMOS gate" and "Initial conditions on the
ring outputs break the operating point", and with both mended the decks
converge with plain options. Run: ring run at band 21, code 192, the two
samples in sign-off, and the whole deck by hand.

Slow-corner ring dies in the slower bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow (ss, 1.425 V, 125 C) the ring did not sustain oscillation at band 21
and slower. The start-up ringing decayed from 6.5 mV to 0.9 mV in 14 ns, and
the first ring bench measured that ring-down as a frequency. The bench now
counts a point only when the swing over its last three periods is 20 mV or
more, and the loop bench refuses a ring-down the same way. The ring itself was
not fixed in this step, because the slow corner needed more loop gain at low
tail current. Run: ring bench at slow in the sign-off run, and the ring-driven
divider bench at ss.

Whole-deck loop does not hold lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the divider fixed, the typical-corner lock run pulled a 959 ps step
through zero in 12 cycles, but the ring then stayed 0.3 to 0.8% fast and fb
drifted on to 1.6 ns early. The cause was the ring's drift of 1.8% after its
start ("Tail sink gate kicked at the ring start"), which the integral, at its
tracking step with gearing off, could not follow. The sink gates are now driven
directly, the lock run is split into a settling run and a ten-cycle run, and
acquisition uses the first-edge flag and the gear. Run: loop bench at typical
by hand (phase error 1607 ps), and its ring deck open loop for 1.5 us.

DAC at code 0 at the whole deck's operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

d_cosim drives no digital output for the operating point, so every whole-deck
run of the first landing started with the DAC at code 0, and its 10 MHz filter
took some 50 ns to reach the preset while the bench read the ring as if it sat
there. Each code line of the loop bench now blends from the preset bit to the
bridge during the first 0.3 ns. Run: whole deck open loop at band 21, code
139.6, typical, with d0 to d7 at 0 V in the initial transient solution
(schematic).

Integral path unknown after reset in the cosimulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bridge holds rst_n low from time zero, which Icarus does not take as a
falling edge, so the word and the modulator never reset. Once the wrapper let
the modulator through after the load, the DAC code was unknown, and the first
landing's lock run drove the DAC from it. The wrapper now gives the flops a
reset pulse at start, and its unit bench holds rst_n low from time zero. Run:
Icarus run of the cosimulation wrapper with rst_n low from time zero (code
unknown from the third fb edge).

Unknown bridge state counted as a second fb edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The adc_bridge had a low and a high threshold, and a time point between them
gave an unknown state that the logic took as a second rising edge of fb, so the
integral updated twice within 35 ps and skipped later cycles. Each bridge now
has one threshold at half the logic supply. Run: settling run at typical with
200 ps steps (updates at 51.868 and 51.903 ns).

First-edge flag read before the PFD ran
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flag passes a half-cycle capture and two flops, so the first decision after
the load still came from before the PFD's reset was released, and it pointed
the wrong way. The integral then saw a sign change on its second decision and
handed over to the BBPD with fb still 1 ns late. The settling run now releases
the PFD at its start with the pump off, three cycles before acquisition. Run:
settling run at typical, 30 cycles.

Divider stand-in glitched when the pump switched
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first divider stand-in took the chain's delay as the present frequency
times the delay. A pump edge steps the frequency by about 10%, so it stepped
the delayed phase by 40 ps, and at an fb edge that gave a second edge. The
phase now reaches fb through a matched line as long as the delay. Run: settling
run at typical (double integral updates at the end of up pulses).

Ideal sources on the tails left no operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the three tails held by ideal sources at their levels from the ring runs,
the settling deck found no operating point in any of the bench's ways (a NaN at
the HBT temperature limit, then gmin and source stepping failed). Each tail now
hangs from its source through the slope of its level with current that the ring
points give (about 35 ohm). Run: settling deck operating point at typical.

Held tails draw more than the running ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring's tails ripple at twice its frequency and the sinks leave saturation
for part of it, so at the same code the running ring drew 2.009 mA a tail
against 2.129 mA for a tail held at the ring's mean level, 6% less at every
code. The behavioural ring is therefore fitted to the currents that held tails
draw at the codes of the ring points, not to the ring's own currents. A ring
point with the pump held up then agrees with the stand-in within 2% of the
pump's effect. Run: ring points at band 21, codes 96, 140, 160 and 141 with the
pump up, and the tail-hold deck, typical.

Acquisition from 1 LSB turned the 1 ns step into a frequency error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Started at 1 LSB a cycle, the first-edge flag raised the word for 16 cycles
while the proportional path pulled in the 1 ns step, 13 LSB past its final
value. The halving gear then needed about 200 cycles to bring the offset under
50 ps, and 160 cycles left 89 ps. The settling run now starts the gear at an
eighth of an LSB, since its preset comes from the corner's own ring points. On
silicon the same happens after any phase error at acquisition. Run: settling
run at typical, 160 cycles, and the gear model fitted to it.

Coarse time steps moved edge crossings by 25 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 200 ps bound on the step, crossings of the ref and fb pins interpolated
between coarse points moved by up to 25 ps from run to run, although the loop's
own response agreed within 3 ps of a run with a 20 ps bound. The settling run
now takes the edges from the reference source and from the oscillator's phase,
moved by the median delay of each pin. Run: settling runs at typical with 20 ps
and 200 ps bounds, 12 cycles.

Ten-cycle reference phased to the free run's fb
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ten-cycle run froze the reference phase at a time taken from the free
run's fb edges. The divider woke up in another phase with the trimmed word, the
freeze fell while fb was low, and the reference started 2.2 ns off. Flops
clocked by fb now time the reference, pump, PFD reset and logic from the first
fb edge after an arm time. Run: ten-cycle run at typical (9 fb edges against 10
reference edges).

fb gains on the reference once the pump is enabled in lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the ten-cycle run, once the pump and PFD were enabled, fb gained about 30 ps
a cycle on the reference whatever the offset, as a net up pulse of about 300 ps
every cycle would. The static pump is balanced (up +10.2%, dn -10.2%), so the
excess comes with the PFD's pulses. It gave one sign error after the 200 ps
step and -26.5 dBc. It was not seen again after the PFD and BBPD were reworked
for device voltage, when the ten-cycle runs slipped less than 0.7 ps a cycle,
and the cause was not isolated. Run: ten-cycle run at typical on the first
landing's circuits, and ring points with the pump held (schematic).

Detector decisions displaced in the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the PFD and BBPD as mended for device voltage, the first-edge flag still
read ref first with fb 150 ps early and the BBPD read early with fb 137 ps
late, so the loop wandered between -314 and +149 ps and ended 149 ps off after
130 cycles. With the PFD and BBPD of the next round the settling runs left
14.3 ps (tt), 38.5 ps (slow) and 24.9 ps (fast), without the cause having been
isolated. The BBPD's remaining dependence on its previous decision is in "BBPD
decision depends on the previous decision at every corner". Run: settling run
at typical, 130 cycles, gear trace against the edge offsets.

Ring points read while the ring still drifted after its start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench read each ring point about 2 ns after the start, while the DAC
filter and vpl were still recovering. The whole deck's free run at band 12 went
from 3.161 GHz at first to 3.314 GHz at 37 ns, so the slope was 8% low and the
trimmed word left the ten-cycle run 3.2 LSB off. The preset's point is now read
from 40 ns on, and the band's early points, about 1.05% off the settled ones,
are scaled by that run's drift. The ten-cycle run then found the deck 0.021 LSB
from the target at typical and -0.064 LSB at fast. Run: loop bench at typical
and fast, and ring points at band 13 read from 2 and from 40 ns (schematic).

Spur window a hair short of two reference periods
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The spur is fitted over the ring edges of the two locked cycles before the
step. At fast the edges spanned 1.9996 periods and the check refused anything
under 2, so the ten-cycle figures failed, and the settling run, which took its
divider timing from that run, was not made. The check now rounds the span, and
the divider timing is read even when a figure fails. The settling run has since
taken its divider timing from a short run of its own, so a failed ten-cycle
figure no longer holds it back. Run: loop bench at fast, its ten-cycle figures
refused (schematic).

Acquisition from 1 LSB still leaves the step unsettled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the present detectors the proportional path pulls a 1 ns step in at about
11% a cycle. Started at 1 LSB a cycle, the first-edge flag still raised the
word 14 LSB above the preset, fb swung to 692 ps early and then 249 ps late,
and 55.9 ps remained over the last 20 of 130 cycles. From 1/8 LSB the same run
left 14.3 ps. Run: settling run at typical, 130 cycles, preset step 1 LSB and
1/8 LSB (schematic).

sg13_lv stress in the divider in the ten-cycle run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Over the locked cycles of the ten-cycle run the largest sg13_lv stress was
1.421 V at typical and 1.332 V at slow, across the kit-cell swallow's mc_next
and xg2.net1, and 1.458 V at fast, across ck and the prescaler's b2, against
the limit of 1.32 V. The swallow counter has since been rebuilt from own gates
("Kit NOR in the swallow counter lifted its inner node to 1.42 V"), and the
prescaler is not mended yet ("TSPC prescaler nodes beyond 1.32 V"). Run:
ten-cycle runs at typical, slow and fast (schematic).

Settling run at slow closes too slowly after the handover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the own-gate swallow counter and the trimmed BBPD, the settling run at
slow overshot to -163 ps after the handover and then closed at about 1 ps a
cycle, leaving -112.6 ps over the last 20 of 130 cycles (48.3 ps at typical).
The BBPD's decision near te = 0 depended on its previous one and did not always
resolve at slow, so the integral moved slowly and not always the right way.
With the edge-arbiter BBPD alone changed the settling deck at slow left 16.6 ps
by hand, and the loop bench in a copy 18.9 ps. Run: loop bench at every corner
in the whole sign-off run (schematic).

KLU left the logic's flops in other states at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With KLU the whole deck's operating point at fast held the PFD, BBPD and
swallow flops in the opposite states from the default solver's, with the analog
bias the same to six digits. fb ran 1.25 ns later, the modulator took one more
clock after its reset, the trim error read -0.428 instead of -0.064 LSB and the
spur -47.00 instead of -46.46 dBc. KLU with any .nodeset or .ic stopped ngspice
with "out of memory", so the ten-cycle run keeps the default solver. Run:
ten-cycle deck at fast, default solver against KLU (schematic).

An initial condition on the ring stopped the loop decks' operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A start with 0.1 V across each stage's inputs cut the ring's drift from +0.160%
to +0.024% 15 ns after the start, but the operating point then failed in gmin
and source stepping for the ring-point deck at band 0 (tt) and band 25 (fast)
and for the whole deck at slow and fast, also with the second stage left free.
The loop decks keep the current kick. Run: ring-point and whole decks at tt,
slow and fast, operating point only (schematic).

The settling run's phase error moves with the solver's tolerances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With reltol 2e-3 or chgtol 1e-13 the settling run took 22% or 45% less CPU, but
the phase step at the pins read 994 or 996 ps against 980 ps, and the error
over the last 20 cycles 60.2 or 94.5 ps against 48.3 ps. The first offset moves
because edges get fewer steps, and the later cycles follow the bang-bang
decisions. Default tolerances stay. Run: settling deck at tt with three
tolerance settings (schematic).

ngspice notes inside a printed line of the tail hold run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a whole sign-off run the loop bench at tt stopped with "5 of 6 operating
points printed their currents". All six had printed, but ngspice's note on the
next operating point's gmin stepping went to stderr while the printed line
still sat in the stdout buffer, and with both streams in one log file the note
landed inside the line. The bench's ngspice runs now keep stdout, which the
figures are read from, and stderr in separate files, and failures are looked
for in both. Run: loop bench, tail hold run, tt, extracted ring (.ci/run).

Ring deck operating point lost at fast without the ring's wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the estimated wire loads gone from the ring, the first ring deck of the
loop and model benches at fast found no operating point, on the extracted ring
and the schematic alike, while the old ring with its wire capacitors converged,
so the Newton path is what changed. Five other options did not help,
gshunt = 1e-12 and KLU converged, and at band 24 only KLU did. A lost deck now
runs once more with gshunt = 1e-12, under 2 pA at the supply, and then, unless
it is a noise deck, with KLU. tt and slow needed neither. Run: ring deck at
band 0, code 128, fast, on both rings with six option sets (hand runs).

Settling run wandered at fast at the DAC's major carry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At alpha code 6 the settling run at fast ended with 68.8 ps over its last
20 cycles against 50 ps. A rerun put every disturbance within 6 ns of a code
change between 127 and 128 or 129, where the stand-in ring fell by up to
19 MHz. At this major carry each level shifter raises its switch's gate through
a 1 um hv PMOS, so bit 7's 128 units came late. The three upper bits' level
shifters now grow with their switches (2, 4 and 8 times), and the run at fast
ends at 37.1 ps. Run: loop bench at fast before and at every corner after
(``signoff sim``, extracted ring), and the settling deck by hand.

Ten-cycle run drifts at slow after the loop closes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the full-size replica and the pump at alpha code 6, the ten-cycle run at
slow drifted by about 8 ps a cycle from the close, and the model, started at
the same offset and slip, ended 83 ps above it (agreement 41.5% in
``signoff sim`` and 46.6% in the whole run, against 20%). The PFD sees fb late.
With held tails at slow, the PFD and pump put 1.3 uA more into the tails than
with the pump off when both edges took 50 ps, and 17.7 uA more when fb rose in
293 ps, as it does from the swallow counter's driver, so the loop settles about
80 ps from where the run starts it. None of three attempts was kept:

1. The PFD's reset stretched by two inverters of 0.5 um length gave 18.4% at
   slow, but five sign errors and a spur of -32.8 dBc.
2. fb driven about three times harder took the drift away at slow, with 30.9%
   and -32.4 dBc, and gave 21.3% and -32.9 dBc at fast, where the settling run
   stopped on "timestep too small".
3. fb driven as the loop runs drive ref gave 18.9% at fast, with -34.4 dBc
   against -41.3 dBc and a settling error of 45.9 ps. Slow was not run.

The model moves the edge by the static alpha times gamma for every pulse, while
short pulses move the ring by about twice that, so the agreement row stays on
the pending list until the model takes the pump's pulse response and the PFD's
zero at the corner. With the DAC's upper level shifters scaled the whole run
gives 44.2% at slow, 15.1% at tt and 10.7% at fast. Run: loop bench at slow
(whole run and ``signoff sim``) and at slow and fast with each attempt
(``signoff sim``, extracted ring), and hand runs of the PFD and pump with held
tails (schematic).

Logic
-----

Integral gear too slow for the lock-time row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the logic around the model's typical fit, the integral's step halved only
at sign changes, each after about 44 reference cycles, so twelve halvings from
1 LSB needed about 5 us. The 4 us acquisition time-out came first and cal_fail
rose at 17.8 us, and with the time-out lengthened in a copy lock came 10.0 to
12.8 us after the start. The step now halves at the handover and then every
gear_cycles updates, after a 16-cycle pull-in with the word held. Run: logic
bench cases lock_n28, lock_n30 and lock_n32 on tests/cases/model_tt.json, logic
before the time gear.

Time gear shorter than the relay lag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a halving every 20 or 24 updates, the steps still to come after the
handover summed to less than the overshoot at gamma/sqrt(2) (a lag of 24 to
26 cycles), so the word stopped 0.1 to 0.5 LSB short and the tracking step
needed microseconds for the rest. A fixed count of 28 then missed lock at alpha
code 2 at the least gamma and at code 0 even on the typical fit, so the count
follows the pump ratio and the slope count. Run: Python closed loop of the
plant and the integral twin, typical and gamma/sqrt(2) fits, preset 2 to 20 LSB
off, eight starting phases.

Word driven the wrong way by the starting phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the start of acquisition the first-edge flag followed the starting phase,
not the frequency error, and moved the word up to 25 LSB the wrong way before
the first sign change, which then marked the end of the phase transient. The
pump now pulls the phase in for 16 reference cycles with the preset word held
before the word moves. Pull-ins of 8 and 12 cycles left some starts without
lock within 10 us. Run: Python closed loop, typical and gamma/sqrt(2) fits,
preset +16 LSB, start phase a quarter period, pull-in of 8, 12 and 16 cycles.

Step collapse on dithered decisions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Halving at sign changes on top of the time gear, with or without a minimum run
of 4 to 12 equal decisions, halved on decision flips from the modulator's
dither near the right value and left the word off by more than the tracking
step could remove within the lock-time limit. After the handover only the count
halves the step. Run: Python closed loop, typical and gamma/sqrt(2) fits.

Gear count from the slope too close to the lag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a count of ceil(640 / ((alpha + 4) d)) + 12, gamma/sqrt(2) gave 24 when
both slope counts read at their far integers (d = 7 for a true 5.4), and some
starts then missed lock because the step shrank faster than the word could
travel (the model needs 26). The offset is now 14, which covers a d that reads
up to two away from the truth. Run: Python closed loop, gamma/sqrt(2) fit,
every reading the counts can give.

Registers undefined without pd at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the register block reset by pd alone, a bench that held pd low from time
zero left alpha unknown and every case failed. The start-up sequence now
requires pd high at power-up, and the logic bench raises it first. Run: logic
bench, logic with the pd-only register reset.

Ratio written after reset release delayed the lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ratio reset to N = 32, and another could only be written after reset
release. The 32-bit frame at sclk = fref/8 takes 2.68 us and restarted the
search, so N = 28 locked 12.2 us after release. The register block is now reset
by pd alone, and the ratio is written with rst_n low. Run: logic bench case
lock_n28 with the acquisition time-out lengthened in a copy, model, first
typical parameter set.

Lowest-gamma midway target over the lock-time limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every gamma at the fit's least divided by sqrt(2) and bands 13 and 14
moved to +5.40% and -5.40% of 3.2 GHz, the first time gear left a frequency
residual that kept every BBPD decision early, so the 64-decision lock window
never balanced and cal_fail rose, and with a count of 28 the lock came
10.025 us after rst_n release. The gear count from the slope and alpha and a
lock window that starts on the step before the tracking step brought it to
8.8 us. Run: logic bench case midway_low_gamma, model, typical fit.

Relock beyond the stretch
~~~~~~~~~~~~~~~~~~~~~~~~~

Relock from holdover on the first-edge flag at the tracking step took 2.3 to
2.4 us. While the proportional path pulled in up to a period of phase error,
the flag walked the word 0.03 LSB away, and the tracking step needed 0.8 us
more to bring it back. The sequencer now pulls the phase in for 64 reference
cycles with the pump on and the word frozen, then starts the integral on the
BBPD, and relock takes 1.7 to 1.9 us at tt. Run: logic bench case
holdover_phases, typical fit, acquisition time-out lengthened in a copy, model.

Modulator code reached the DAC before the preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the DAC was switched from the search code to the modulator, the modulator
still ran on the integral word left by reset, so code 2 reached the DAC for a
cycle before the preset load took effect. The code select now follows the load
by two fb cycles. Run: hand run of the logic top with a behavioural test ring
in Icarus, state log at the start of ARM.

One settle tick after a search start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one settle tick a start could fall one fb cycle before a toggle change, so
a window began before the band switch had settled, and a fixed band read 52 for
a true 53.16. A start now waits one change more than a window end does. Run:
tests/rtl/tb_band_search.sv (Icarus), band_search with SETTLE_TICKS = 1.

Late lock with rst_n released together with pd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's plant ran the ring at full speed from the instant pd fell, so the
model bench never saw the bias start. With the tail current of a transistor
run of bandgap, bias, pump and DAC after pd falls in the plant, the tails
carried 0.03% of their final current up to 1.5 us and 72% at 3.0 us at tt, fb
first rose 1.97 us after pd fell, and the 100-cycle bias count ended at
3.83 us with the tails still 5.3% short. With rst_n released together with pd
the worst lock at N = 32 came 11.03 us after the release, and a CONTROL write
made from pd's fall was lost because the register port runs on fb. The bias
now starts within about 0.5 us (see Bias starts 2 us late after pd falls), the
plant follows the start-up table from pd's fall, the bias count stays at 100
fb cycles, and the start-up sequence reads CONTROL until its reset value
before writing. Lock at N = 32 now comes 8.96, 9.74 and 7.86 us after the
release at tt, slow and fast. A count of 120 cycles gave 8.93, 9.95 and 8.10
us. Run: model bench at tt with the old bias, model bench at tt, slow and fast
with the mended one, and the lock sweep on those fits with the 100-cycle count
(ring extracted, other blocks schematic), and the logic bench case
early_write.

Loss of reference flagged late: dn not on the top level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fast loss rule and the lock rule read the PFD's dn level, but the top
level brought out fb, early and up_first and not dn, so a chip built from these
views could only tie the logic's dn low. The logic bench did not see it,
because its harness fed the plant's dn straight into the logic. With dn tied
low the pump stayed on after the reference stopped, lor came 27.2 to 30.7
periods after the last edge, and the frequency was 12.4% off in holdover. The
PFD now brings dn out through a pair of minimum inverters, with the same pair
on up as a dummy, the top level has a dn port, and the harness drives the
logic's inputs from the analog side through the top level's ports only. lor
then comes after 5.42 periods at N = 28, 30 and 32, with holdover within
0.034%. The tap leaves the pump's matching where it was. The detector bench
at tt gives -42.3 dBc against -41.5 dBc before and 13.7 ps of mismatch
against 15.1 ps, since the bench's dn flop now hangs on the tap. Over ten
mismatch samples the spur spans -56.0 to -27.9 dBc against -53.3 to -28.2 dBc.
The samples are compared only as a spread, because the added devices can
change the draws of each sample.
Run: model rows of the logic bench (cosim.model_rows) on
tests/cases/model_tt.json at N = 28, 30 and 32 before and after the change
(model), and the detector bench at tt without mismatch and with ten samples,
before and after (schematic).

Loop model and estimates
------------------------

Band law straight in the bank capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model first took the ring's period as straight in the switched bank
capacitance (1/f = a + s C). Against all 32 bands of the ring bench at tt this
missed by up to 2.6% at band 0 and 2.1% at band 31, because the frequency falls
faster than 1/C as the bank grows. A power law in the whole node capacitance, f
proportional to (C0 + C) to the power -p, fits every band within 0.42% from
bands 0, 13, 22 and 31 alone, and the model bench fits that law at each corner.
Run: ring bench at tt, codes 1 and 253 (schematic, last whole sign-off run),
refitted by hand.

DAC step across a carry dips the tails first
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A code step from 112 to 144, which turns bits 5 and 6 off and bit 7 on, first
pulled the held tail current down by about 10 uA for some 5 ns before it rose
by 76 uA, and the time constant taken from the area of the step came to
20.6 ns. The model bench now steps from 128 to 160, where one bit turns on, and
reads 17.3 ns with 0.1% overshoot. The glitch itself stays in the DAC, and the
model leaves it out. Run: model bench DAC step deck, held tails, tt (schematic,
hand run).

Bandwidth under 1.5 MHz at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow the pump held up or down moves the ring by 8.2 and 8.4% at alpha code 4
(9.9 and 10.0% at tt), and gamma runs from 0.768 (band 0) to 0.860 (band 31).
At the least gamma the model's -3 dB bandwidth is 1.34 MHz at every ratio,
below the row's 1.5 MHz, and 1.57 MHz at tt. Not fixed. By the same model an
alpha default of code 6 gives 1.64 to 1.85 MHz at slow and 1.96 to 2.22 MHz at
tt with the estimated sigma_t, closer to the plan's 2.1 MHz centre. Run: model
bench at slow and tt, N = 28, 30 and 32 (``signoff sim``), and the code 6
figures from the same fits.

Model warnings split a line of the ngspice log
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The alpha deck of the model bench printed its 16 tail currents with echo into
the log, and one of them came out cut by a "dynamic gmin stepping" note, so 15
of 16 were read and the bench stopped. The kit's models write to stderr, which
shared the log with stdout. The deck now writes its currents with echo into a
file of its own. Run: model bench alpha deck, tt (schematic, hand run).

Noise operating points at slow fell back to gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Started from the plain run's nodesets, every .noise operating point of the held
ring deck at slow met a NaN in an HBT's self-heating and fell back to gmin
stepping, about 20 s a run, so the noise runs took 9.2 CPU minutes. Without
nodesets the same point takes about 5 s, while at fast it is not found without
them. The noise runs now probe first and drop the nodesets where they fail.
Run: noise_held.sp of loopmodel.noise_runs at slow (schematic).

Model pulls in slower than the ten-cycle run at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the same 200 ps step from the same offset and slip, the model fitted to
the loop bench's ring points and held tail currents stayed above the ten-cycle
run's offsets in every cycle, by up to 23.3% of the step at slow against the
row's 20% (18.3% at tt, 6.1% at fast). The model's pump moves the edge by the
static alpha times gamma for any pulse width, while the pulse bench shows 100
to 300 ps dn pulses moving the ring by about twice that. Not fixed. The model
needs the pump's pulse response, measured at the corner. Run: loop bench at
every corner in the whole sign-off run (nilpace/agreement.py, schematic).

Lock time over offset and phase has under 10% margin at slow
------------------------------------------------------------

Cause: at slow, N = 32, some BBPD offsets and starting phases leave the first
64-cycle lock window unbalanced after the gear, so lock detection takes two
windows (1.29 us in place of 0.65), and the slow fb makes the bias wait
long. With pd and rst_n released together the worst case is 9.736 us (bias
wait 1.97 us) against the 9 us that 10% margin needs.

Fix: the preset division takes three quotient bits a clock (0.14 us less).
Faster gear schedules failed to lock, and a fourth coarse search bit missed
the nearest band, so neither was kept. Not fixed yet.

Run: ``python3 -m nilpace.lock_sweep`` on the model bench's slow fit of the
extracted ring, first-edge flag at +35.9 ps, 72 cases.

First-edge bench closing measure lost at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The closing run of the first_edge bench measures the reset overlap from a ref
and fb pair at 10.4 ns and ended at 12 ns. At slow the phase flops bring up to
half rail only at about 12 ns (up at 0.58 V and dn at 0.45 V at the end of the
run), so the overlap measures found no fall and the bench printed no
pfd_reset_ps. The run now goes to 16 ns. The flag and BBPD decision points are
also reduced outside the deck, which refuses a point at an end of the
bisection. The longer run has not been simulated yet at any corner.

Run: first_edge bench at slow through signoff sim (68 minutes), schematic,
before the change. The same run gave the flag at +35.9 ps, the BBPD at +1.6 ps
and one wrong flag at te = +30 ps.

Pump matching
-------------

Mismatch spur set by the switch drive, not the sink currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sinks at 12 times the alpha diode, six of ten mismatch samples at tt
were over -32 dBc (te_ps 5.9 to 105.3, worst at sample 8, where mismatch_ps is
77.3 and offset_ps 28.1). The offset follows the mismatch in sign and size, so
the pump's zero net charge sets both. We reran samples 8 and 9 and the
mismatch-free tt models with one edge pair at zero offset and read the pulse
widths at 0.6 V. The up pulse at the PFD is wider than the dn pulse by 12 ps
without mismatch and by 35 and 22 ps in samples 8 and 9, but at the switch
gates (up_q, dn_q) the difference grows to 37, 80 and 95 ps. Most of the
spread is therefore added by the switch drive chains, whose edges are slow
into the doubled switches (about 1.25 ns from ref to up_q), and the dn
chain's falling edge moves most. The up and dn sink currents were not
separated in these runs, because the windows of the dn-alone current missed
the pulse.

Not fixed. The next step is faster, larger drive stages into the switches, or
a retimed pair that aligns up_q and dn_q, checked on all ten samples.

Run: detector bench at tt, 10 samples (schematic); hand runs of that deck
with a 0, 1.5 ns and -1.5 ns edge pair at samples 8 and 9 and without
mismatch (schematic).

Power-down bench stops during the analog ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vdda ramped first over 20 us and vddd still at 0 V, the run stopped at
15.5 us (vdda near 1.09 V) with the time step collapsed in an HBT's
self-heating, in the divider, the buffer or the ring depending on the solver
settings (trap, trap with 1e-12 S from every node, gear with a 20 ns step).
Note that pd is a vddd-level input, so with vddd at 0 V it cannot be asserted,
and the bias, bandgap and ring come up as if released while the logic supply
is off. With vddd ramped first the first try stopped at 13.6 us on ib_div,
which has no DC path while vdda is 0 V. Not fixed. No stress figure exists yet
for either order.

Run: make powerdown at tt (extracted ring, schematic for every other block).
