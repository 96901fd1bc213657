core bias bench, bandgap and bias with their loads

* supply, ramped from zero over 10 us in the transient
vdd vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vmg vdda vdda_g 0
vmb vdda vdda_b 0
vpd pds 0 0
vlg lg 0 {vdd_logic}
rpd pds pd 1k

xbg pd vbg vdda_g 0 bandgap
xbias pd vbg t0 t1 t2 tr sw am dv bf dc pp vdda_b 0 bias

* ring tails held by sources
vt0 t0 0 0.5
vt1 t1 0 0.5
vt2 t2 0 0.5
vtr tr 0 0.5

* receiving blocks
* Swing resistor of the replica, then diode PMOS inputs of the amplifier, divider, buffer, DAC and pump.
vmsw swr sw 0
xrsw vdda swr 0 rppd w=1u l=11.2u
vmam amr am 0
xpam amr amr vdda vdda sg13_lv_pmos w=10u l=1u
vmdv dvr dv 0
xpdv dvr dvr vdda vdda sg13_lv_pmos w=10u l=1u
vmbf bfr bf 0
xpbf bfr bfr vdda vdda sg13_lv_pmos w=10u l=1u
vmdc dcr dc 0
xpdc dcr dcr vdda vdda sg13_lv_pmos w=8u l=1u
vmpp ppr pp 0
xppp ppr ppr vdda vdda sg13_lv_pmos w=2u l=1u m=16

* The operating point at ss and -40 C converges only with a shunt on every node.
.options method=trap rshunt=1e12

.control
set num_threads=1
define mx(a,b) (a+b+abs(a-b))/2
define mn(a,b) (a+b-abs(a-b))/2
let lv_stress = 0

* operating point at 0.5 V tails
op
let vlogic = v(lg)
set vlog = "$&vlogic"
echo vbg_v = $&v(vbg)
let x = -i(vt0)*1e3
echo i_tail0_ma = $&x
let x = -i(vt1)*1e3
echo i_tail1_ma = $&x
let x = -i(vt2)*1e3
echo i_tail2_ma = $&x
let x = -i(vtr)*1e3
echo i_tailr_ma = $&x
let x = i(vmsw)*1e6
echo i_sw_ua = $&x
let x = i(vmam)*1e6
echo i_amp_ua = $&x
let x = i(vmdv)*1e6
echo i_div_ua = $&x
let x = i(vmbf)*1e6
echo i_buf_ua = $&x
let x = i(vmdc)*1e6
echo i_dac_ua = $&x
let x = i(vmpp)*1e6
echo i_pump_ua = $&x
let x = v(vdda)-v(sw)
echo sw_pin_drop_v = $&x
let x = i(vmg)*v(vdda)*1e6
echo p_bandgap_uw = $&x
let x = i(vmb)*v(vdda)*1e6
echo p_bias_uw = $&x
let x = i(vmb)*1e6
echo i_bias_supply_ua = $&x
let x = v(xbias.gt)
echo tail_gate_v = $&x
* lv stress at the operating point
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.n1)),mx(v(xbias.t),v(xbias.vbgf))) - mn(mn(0*v(vdda),v(xbias.n1)),mn(v(xbias.t),v(xbias.vbgf)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.n2)),mx(v(xbias.t),v(xbias.x))) - mn(mn(0*v(vdda),v(xbias.n2)),mn(v(xbias.t),v(xbias.x)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.d)),mx(v(vdda_b),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.d)),mn(v(vdda_b),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.d)),mx(v(xbias.o),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.d)),mn(v(xbias.o),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.pr),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.pr),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.pt),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.pt),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.nt)),mx(0*v(vdda),0*v(vdda))) - mn(mn(0*v(vdda),v(xbias.nt)),mn(0*v(vdda),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t0)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t0)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t1)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t1)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t2)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t2)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(tr)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(tr)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.cp)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(xbias.cp)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.ph),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.ph),v(vdda_b)))))

* tail headroom
foreach vt 0.4 0.6
  alter vt0 dc=$vt
  alter vt1 dc=$vt
  alter vt2 dc=$vt
  alter vtr dc=$vt
  op
  let x = -i(vt0)*1e3
  echo i_tail0_at_$vt = $&x
  let x = -i(vtr)*1e3
  echo i_tailr_at_$vt = $&x
  let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.n1)),mx(v(xbias.t),v(xbias.vbgf))) - mn(mn(0*v(vdda),v(xbias.n1)),mn(v(xbias.t),v(xbias.vbgf)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.n2)),mx(v(xbias.t),v(xbias.x))) - mn(mn(0*v(vdda),v(xbias.n2)),mn(v(xbias.t),v(xbias.x)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.d)),mx(v(vdda_b),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.d)),mn(v(vdda_b),v(vdda_b)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.d)),mx(v(xbias.o),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.d)),mn(v(xbias.o),v(vdda_b)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.pr),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.pr),v(vdda_b)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.pt),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.pt),v(vdda_b)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.nt)),mx(0*v(vdda),0*v(vdda))) - mn(mn(0*v(vdda),v(xbias.nt)),mn(0*v(vdda),0*v(vdda)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t0)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t0)),mn(v(xbias.gt),0*v(vdda)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t1)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t1)),mn(v(xbias.gt),0*v(vdda)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t2)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t2)),mn(v(xbias.gt),0*v(vdda)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(tr)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(tr)),mn(v(xbias.gt),0*v(vdda)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.cp)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(xbias.cp)),mn(v(xbias.gt),0*v(vdda)))))
  let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.ph),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.ph),v(vdda_b)))))
end
alter vt0 dc=0.5
alter vt1 dc=0.5
alter vt2 dc=0.5
alter vtr dc=0.5

* tail sink curve
dc vt0 0.1 0.7 0.05
let it = -i(vt0)*1e3
meas dc it_02 find it at=0.2
echo i_tail0_at_0.2 = $&it_02
meas dc i_05 find it at=0.5
let it_90 = 0.9*i_05
meas dc vds_90 when it=it_90
echo tail_vds_for_90pct_v = $&vds_90

* power down
alter vpd dc=$vlog
op
let x = i(vmg)*1e6
echo pd_bandgap_ua = $&x
let x = i(vmb)*1e6
echo pd_bias_ua = $&x
let x = -i(vt0)*1e6
echo pd_tail0_ua = $&x
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.n1)),mx(v(xbias.t),v(xbias.vbgf))) - mn(mn(0*v(vdda),v(xbias.n1)),mn(v(xbias.t),v(xbias.vbgf)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.n2)),mx(v(xbias.t),v(xbias.x))) - mn(mn(0*v(vdda),v(xbias.n2)),mn(v(xbias.t),v(xbias.x)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.d)),mx(v(vdda_b),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.d)),mn(v(vdda_b),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.d)),mx(v(xbias.o),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.d)),mn(v(xbias.o),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.pr),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.pr),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.pt),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.pt),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.nt)),mx(0*v(vdda),0*v(vdda))) - mn(mn(0*v(vdda),v(xbias.nt)),mn(0*v(vdda),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t0)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t0)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t1)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t1)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t2)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t2)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(tr)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(tr)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.cp)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(xbias.cp)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.ph),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.ph),v(vdda_b)))))
alter vpd dc=0

* start-up from the supply ramp
tran 20n 20u
meas tran vbg_end find v(vbg) at=19.9u
let vbg_95 = 0.95*vbg_end
meas tran t_vbg95 when v(vbg)=vbg_95 rise=1
let x = t_vbg95*1e6
echo startup_vbg95_us = $&x
echo startup_vbg_end_v = $&vbg_end
meas tran it0_end find i(vt0) at=19.9u
let x = -it0_end*1e3
echo startup_tail0_end_ma = $&x
meas tran it0_hi min i(vt0) from=0 to=20u
let x = -it0_hi*1e3
echo startup_tail0_peak_ma = $&x
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.n1)),mx(v(xbias.t),v(xbias.vbgf))) - mn(mn(0*v(vdda),v(xbias.n1)),mn(v(xbias.t),v(xbias.vbgf)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.n2)),mx(v(xbias.t),v(xbias.x))) - mn(mn(0*v(vdda),v(xbias.n2)),mn(v(xbias.t),v(xbias.x)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.d)),mx(v(vdda_b),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.d)),mn(v(vdda_b),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.d)),mx(v(xbias.o),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.d)),mn(v(xbias.o),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.pr),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.pr),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.pt),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.pt),v(vdda_b)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.nt)),mx(0*v(vdda),0*v(vdda))) - mn(mn(0*v(vdda),v(xbias.nt)),mn(0*v(vdda),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t0)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t0)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t1)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t1)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(t2)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(t2)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(tr)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(tr)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(0*v(vdda),v(xbias.cp)),mx(v(xbias.gt),0*v(vdda))) - mn(mn(0*v(vdda),v(xbias.cp)),mn(v(xbias.gt),0*v(vdda)))))
let lv_stress = mx(lv_stress, vecmax(mx(mx(v(vdda_b),v(xbias.o)),mx(v(xbias.ph),v(vdda_b))) - mn(mn(v(vdda_b),v(xbias.o)),mn(v(xbias.ph),v(vdda_b)))))
echo lv_stress_v = $&lv_stress
.endc

.end
