Nilpace power-down and start-up, both supplies ramped with pd asserted
* The bench fills in the fields in at-signs: the corner's includes, the two
* supply waveforms, the release time and the stress and hold measures.

@INCLUDES@
.include @ROOT@/circuits/nilpace.spice
.options method=gear

* With one supply at 0 V the divider's bias node and HBTs have no DC path, and the
* time step collapsed there in both orders. 1e-12 S from every node carries under
* 2 pA at the supply.
.options gshunt=1e-12

* supplies
vdda vdda 0 pwl(@VDDA_RAMP@)
vddd vddd 0 pwl(@VDDD_RAMP@)

* logic outputs at their reset levels, following vddd
* band 16, code 128, alpha 6, N = 32, pump and output off, rst_n low until pd falls
bpd pd_source 0 v = v(vddd) * (1 - 0.5 * (1 + tanh((time - @RELEASE_S@) / 1n)))
brst rst_n_source 0 v = v(vddd) * 0.5 * (1 + tanh((time - @RELEASE_S@ - 100n) / 1n))
bhigh high 0 v = v(vddd)
rpd pd_source pd 100
rrst rst_n_source rst_n 100
rb0 0 b0 100
rb1 0 b1 100
rb2 0 b2 100
rb3 0 b3 100
rb4 high b4 100
rd0 0 d0 100
rd1 0 d1 100
rd2 0 d2 100
rd3 0 d3 100
rd4 0 d4 100
rd5 0 d5 100
rd6 0 d6 100
rd7 high d7 100
ra0 0 a0 100
ra1 high a1 100
ra2 high a2 100
rpump_en 0 pump_en 100
rr0 0 r0 100
rr1 high r1 100
ren 0 en 100

* reference held low, its driver is off chip
rref 0 ref 50

xpll vdda vddd 0 pd ref rst_n fb early up_first dn d0 d1 d2 d3 d4 d5 d6 d7
+ b0 b1 b2 b3 b4 a0 a1 a2 pump_en r0 r1 en outp outn nilpace
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
save @SAVED@
tran 1n @STOP_S@ 0 @MAX_STEP_S@
let asserted = time lt @RELEASE_S@
let released = time ge @RELEASE_S@
meas tran supply_vdda_a avg i(vdda) from=@QUIET_FROM_S@ to=@RELEASE_S@
meas tran supply_vddd_a avg i(vddd) from=@QUIET_FROM_S@ to=@RELEASE_S@
@MEASURES@
.endc
.end
