core pump bench, charge per pulse and alpha

vdd vdda 0 {vdd}
vdl vddd 0 {vdd_logic}
vlg lg 0 {vdd_logic}
vmp vdda vdda_p 0
vpd pd 0 0
xbg pd vbg vdda 0 bandgap
xbias pd vbg b0 b1 b2 br sw am dv bf dc pp vdda 0 bias
vb0 b0 0 0.5
vb1 b1 0 0.5
vb2 b2 0 0.5
vbr br 0 0.5
xrsw vdda sw 0 rppd w=2u l=3.1u
xpam am am sam vdda sg13_lv_pmos w=4u l=0.5u ng=2
xram vdda sam 0 rppd w=0.5u l=10u
xpdv dv dv vdda vdda sg13_lv_pmos w=10u l=1u
xpbf bf bf vdda vdda sg13_lv_pmos w=10u l=1u

* DAC at mid code
xdac 0 0 0 0 0 0 0 vddd dc iref d0 d1 d2 d3 vdda vddd 0 dac
vd0 d0 0 0.5
vd1 d1 0 0.5
vd2 d2 0 0.5
vd3 d3 0 0.5

* alpha code and enable
va0 a0 0 0
va1 a1 0 {vdd_logic}
va2 a2 0 {vdd_logic}
ven en 0 {vdd_logic}

* up and dn from pulse sources through a pair of kit inverters
* Pulses of 1, 0.5 and 0.2 ns, up first, dn 20 ns later.
vupi upi 0 pwl(0 0 20n 0 20.04n {vdd_logic} 21.04n {vdd_logic} 21.08n 0 60n 0 60.04n {vdd_logic} 60.54n {vdd_logic} 60.58n 0 100n 0 100.04n {vdd_logic} 100.24n {vdd_logic} 100.28n 0)
vdni dni 0 pwl(0 0 40n 0 40.04n {vdd_logic} 41.04n {vdd_logic} 41.08n 0 80n 0 80.04n {vdd_logic} 80.54n {vdd_logic} 80.58n 0 120n 0 120.04n {vdd_logic} 120.24n {vdd_logic} 120.28n 0)
vupdc upc upi 0
vdndc dnc dni 0
rupi upc upr 50
rdni dnc dnr 50
xiu1 upm upr vddd 0 sg13g2_inv_1
xiu2 up upm vddd 0 sg13g2_inv_2
xid1 dnm dnr vddd 0 sg13g2_inv_1
xid2 dn dnm vddd 0 sg13g2_inv_2

xpump up dn en a0 a1 a2 pp iref t0 t1 t2 tr vdda_p vddd 0 pump
vt0 t0 0 0.5
vt1 t1 0 0.5
vt2 t2 0 0.5
vtr tr 0 0.5

* The operating point converges at every corner only with a shunt on every node.
.options method=trap rshunt=1e12

.control
set num_threads=1
define mx(a,b) (a+b+abs(a-b))/2
define mn(a,b) (a+b-abs(a-b))/2
define span(w1,w2,w3,w4) mx(mx(w1,w2),mx(w3,w4)) - mn(mn(w1,w2),mn(w3,w4))
let lv_stress = 0

* alpha per code from static currents
* Up is held high through its series source, and the extra tail0 current is divided by the
* total tail current, bias and DAC.
op
let vlogv = v(lg)
let itail = -(i(vb0)+i(vd0))
let x = itail*1e3
echo i_tail_total_ma = $&x
let x = -i(vt0)*1e6
echo i_idle_tail0_ua = $&x
let x = -i(vt1)*1e6
echo i_idle_tail1_ua = $&x
let x = -i(vt2)*1e6
echo i_idle_tail2_ua = $&x
let x = -i(vtr)*1e6
echo i_idle_tailr_ua = $&x
let x = i(vmp)*v(vdda)*1e6
echo p_pump_idle_uw = $&x
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(pp), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pa), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pa0), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pa1), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pa2), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.na0), v(xpump.na0), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.pc), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.gp), v(xpump.gp), v(xpump.spc))))
let lv_stress = mx(lv_stress, vecmax(span(v(vddd), v(xpump.up_q), v(xpump.uptm), v(vddd))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.up_q), v(xpump.uptm), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(vddd), v(xpump.upn), v(xpump.upnd))))
let lv_stress = mx(lv_stress, vecmax(span(v(vddd), v(xpump.up_qb), v(xpump.upbm), v(vddd))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.up_qb), v(xpump.upbm), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vddd), v(xpump.dn_q), v(xpump.dntm), v(vddd))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.dn_q), v(xpump.dntm), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(vddd), v(xpump.dnn), v(xpump.dnnd))))
let lv_stress = mx(lv_stress, vecmax(span(v(vddd), v(xpump.dn_qb), v(xpump.dnbm), v(vddd))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.dn_qb), v(xpump.dnbm), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sa0), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sb0), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pp0), v(xpump.gp), v(xpump.sp0))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sa1), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sb1), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pp1), v(xpump.gp), v(xpump.sp1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sa2), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sb2), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pp2), v(xpump.gp), v(xpump.sp2))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sar), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sbr), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.ppr), v(xpump.gp), v(xpump.spr))))
set vl = "$&vlogv"
set it = "$&itail"
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter vupdc dc = 0
op
let i0 = -i(vt0)
let ir0 = -i(vtr)
alter vupdc dc = $vl
op
let x = (-i(vt0) - op2.i0)/$it
echo alpha_code0 = $&x
let x = (-i(vtr) - op2.ir0)/(-i(vt0) - op2.i0)
echo tailr_ratio_code0 = $&x
alter va0 dc = $vl
alter va1 dc = 0
alter va2 dc = 0
alter vupdc dc = 0
op
let i0 = -i(vt0)
let ir0 = -i(vtr)
alter vupdc dc = $vl
op
let x = (-i(vt0) - op4.i0)/$it
echo alpha_code1 = $&x
let x = (-i(vtr) - op4.ir0)/(-i(vt0) - op4.i0)
echo tailr_ratio_code1 = $&x
alter va0 dc = 0
alter va1 dc = $vl
alter va2 dc = 0
alter vupdc dc = 0
op
let i0 = -i(vt0)
let ir0 = -i(vtr)
alter vupdc dc = $vl
op
let x = (-i(vt0) - op6.i0)/$it
echo alpha_code2 = $&x
let x = (-i(vtr) - op6.ir0)/(-i(vt0) - op6.i0)
echo tailr_ratio_code2 = $&x
alter va0 dc = $vl
alter va1 dc = $vl
alter va2 dc = 0
alter vupdc dc = 0
op
let i0 = -i(vt0)
let ir0 = -i(vtr)
alter vupdc dc = $vl
op
let x = (-i(vt0) - op8.i0)/$it
echo alpha_code3 = $&x
let x = (-i(vtr) - op8.ir0)/(-i(vt0) - op8.i0)
echo tailr_ratio_code3 = $&x
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = $vl
alter vupdc dc = 0
op
let i0 = -i(vt0)
let ir0 = -i(vtr)
alter vupdc dc = $vl
op
let x = (-i(vt0) - op10.i0)/$it
echo alpha_code4 = $&x
let x = (-i(vtr) - op10.ir0)/(-i(vt0) - op10.i0)
echo tailr_ratio_code4 = $&x
alter va0 dc = $vl
alter va1 dc = 0
alter va2 dc = $vl
alter vupdc dc = 0
op
let i0 = -i(vt0)
let ir0 = -i(vtr)
alter vupdc dc = $vl
op
let x = (-i(vt0) - op12.i0)/$it
echo alpha_code5 = $&x
let x = (-i(vtr) - op12.ir0)/(-i(vt0) - op12.i0)
echo tailr_ratio_code5 = $&x
alter va0 dc = 0
alter va1 dc = $vl
alter va2 dc = $vl
alter vupdc dc = 0
op
let i0 = -i(vt0)
let ir0 = -i(vtr)
alter vupdc dc = $vl
op
let x = (-i(vt0) - op14.i0)/$it
echo alpha_code6 = $&x
let x = (-i(vtr) - op14.ir0)/(-i(vt0) - op14.i0)
echo tailr_ratio_code6 = $&x
alter va0 dc = $vl
alter va1 dc = $vl
alter va2 dc = $vl
alter vupdc dc = 0
op
let i0 = -i(vt0)
let ir0 = -i(vtr)
alter vupdc dc = $vl
op
let x = (-i(vt0) - op16.i0)/$it
echo alpha_code7 = $&x
let x = (-i(vtr) - op16.ir0)/(-i(vt0) - op16.i0)
echo tailr_ratio_code7 = $&x
alter vupdc dc = 0
alter va0 dc = 0
alter va1 dc = $vl
alter va2 dc = $vl

* pulses at code 6
tran 4p 130n 15n
meas tran idle avg i(vt0) from=15n to=19n
meas tran idler avg i(vtr) from=15n to=19n
meas tran qu1 integ i(vt0) from=19n to=24n
meas tran qd1 integ i(vt0) from=39n to=44n
meas tran qur1 integ i(vtr) from=19n to=24n
let q_up = -(qu1 - idle*5n)*1e15
let q_dn = (qd1 - idle*5n)*1e15
let q_upr = -(qur1 - idler*5n)*1e15
echo q_up_1ns_fc = $&q_up
echo q_dn_1ns_fc = $&q_dn
echo q_up_tailr_1ns_fc = $&q_upr
let x = 200*(q_up-q_dn)/(q_up+q_dn)
echo mismatch_1ns_pct = $&x
meas tran qu05 integ i(vt0) from=59n to=64n
meas tran qd05 integ i(vt0) from=79n to=84n
meas tran qur05 integ i(vtr) from=59n to=64n
let q_up = -(qu05 - idle*5n)*1e15
let q_dn = (qd05 - idle*5n)*1e15
let q_upr = -(qur05 - idler*5n)*1e15
echo q_up_0p5ns_fc = $&q_up
echo q_dn_0p5ns_fc = $&q_dn
echo q_up_tailr_0p5ns_fc = $&q_upr
let x = 200*(q_up-q_dn)/(q_up+q_dn)
echo mismatch_0p5ns_pct = $&x
meas tran qu02 integ i(vt0) from=99n to=104n
meas tran qd02 integ i(vt0) from=119n to=124n
meas tran qur02 integ i(vtr) from=99n to=104n
let q_up = -(qu02 - idle*5n)*1e15
let q_dn = (qd02 - idle*5n)*1e15
let q_upr = -(qur02 - idler*5n)*1e15
echo q_up_0p2ns_fc = $&q_up
echo q_dn_0p2ns_fc = $&q_dn
echo q_up_tailr_0p2ns_fc = $&q_upr
let x = 200*(q_up-q_dn)/(q_up+q_dn)
echo mismatch_0p2ns_pct = $&x

* edges of the 1 ns up pulse at tail0
meas tran ion avg i(vt0) from=20.8n to=21.0n
let i10 = idle + 0.1*(ion-idle)
let i90 = idle + 0.9*(ion-idle)
meas tran tr10 when i(vt0)=i10 fall=1 from=20n
meas tran tr90 when i(vt0)=i90 fall=1 from=20n
meas tran tf90 when i(vt0)=i90 rise=1 from=21n
meas tran tf10 when i(vt0)=i10 rise=1 from=21n
let x = (tr90-tr10)*1e12
echo up_rise_10_90_ps = $&x
let x = (tf10-tf90)*1e12
echo up_fall_90_10_ps = $&x
let x = -(ion-idle)*1e6
echo up_current_ua = $&x
meas tran don avg i(vt0) from=40.8n to=41.0n
let x = (don-idle)*1e6
echo dn_current_ua = $&x
meas tran iavg avg i(vmp) from=15n to=130n
let x = iavg*v(vdda)[0]*1e6
echo p_pump_uw = $&x
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(pp), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pa), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pa0), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pa1), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pa2), v(pp), v(vdda_p))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.na0), v(xpump.na0), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.pc), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.gp), v(xpump.gp), v(xpump.spc))))
let lv_stress = mx(lv_stress, vecmax(span(v(vddd), v(xpump.up_q), v(xpump.uptm), v(vddd))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.up_q), v(xpump.uptm), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(vddd), v(xpump.upn), v(xpump.upnd))))
let lv_stress = mx(lv_stress, vecmax(span(v(vddd), v(xpump.up_qb), v(xpump.upbm), v(vddd))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.up_qb), v(xpump.upbm), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vddd), v(xpump.dn_q), v(xpump.dntm), v(vddd))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.dn_q), v(xpump.dntm), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(vddd), v(xpump.dnn), v(xpump.dnnd))))
let lv_stress = mx(lv_stress, vecmax(span(v(vddd), v(xpump.dn_qb), v(xpump.dnbm), v(vddd))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.dn_qb), v(xpump.dnbm), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sa0), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sb0), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pp0), v(xpump.gp), v(xpump.sp0))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sa1), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sb1), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pp1), v(xpump.gp), v(xpump.sp1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sa2), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sb2), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.pp2), v(xpump.gp), v(xpump.sp2))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sar), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xpump.sbr), v(xpump.ga), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_p), v(xpump.ppr), v(xpump.gp), v(xpump.spr))))
echo lv_stress_v = $&lv_stress
.endc

.end
