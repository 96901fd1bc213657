core bias bench, bandgap and bias with their loads

* supply ramped from zero over 10 us in the transient, pd high from 25 to 30 us
vdd vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vmg vdda vdda_g 0
vmb vdda vdda_b 0
vpd pds pdt 0
vpdt pdt 0 pwl(0 0 25u 0 25.05u {vdd_logic} 30u {vdd_logic} 30.05u 0)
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
* Each is the diode of its block (div2 Xpd, outbuf Xbias_diode, dac xp0, pump xps); the
* amplifier and DAC diodes stand on their source resistors as in their blocks.
vmsw swr sw 0
xrsw vdda swr 0 rppd w=2u l=3.1u
vmam amr am 0
xpam amr amr sam vdda sg13_lv_pmos w=4u l=0.5u ng=2
xram vdda sam 0 rppd w=0.5u l=10u
vmdv dvr dv 0
xpdv dvr dvr vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2
vmbf bfr bf 0
xpbf bfr bfr vdda vdda sg13_hv_pmos w=28u l=0.45u ng=4
vmdc dcr dc 0
xpdc dcr dcr sdc vdda sg13_lv_pmos w=16u l=4u
xrdc vdda sdc 0 rppd w=0.5u l=14.2u
vmpp ppr pp 0
xppp ppr ppr vdda vdda sg13_lv_pmos w=2u l=1u m=16

.options method=trap

.control
set num_threads=1
define mx(a,b) (a+b+abs(a-b))/2
define mn(a,b) (a+b-abs(a-b))/2
define span(w1,w2,w3,w4) mx(mx(w1,w2),mx(w3,w4)) - mn(mn(w1,w2),mn(w3,w4))
let lv_stress = 0

* operating point at 0.5 V tails
op
let vlogic = v(lg)
set vlog = "$&vlogic"
echo vbg_v = $&v(vbg)
set vbg_op = "$&v(vbg)"
let x = -i(vt0)
set it0_op = "$&x"
let x = -i(vt0)*1e3
echo i_tail0_ma = $&x
let x = -i(vt1)*1e3
echo i_tail1_ma = $&x
let x = -i(vt2)*1e3
echo i_tail2_ma = $&x
let x = -i(vtr)*1e3
echo i_tailr_ma = $&x
let x = i(vtr)/i(vt0)
echo tailr_to_tail0 = $&x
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
let x = v(xbias.gr)
echo replica_gate_v = $&x
* start-up sense must have shut the injector off
let x = v(vdda) - v(xbg.s)
echo startup_sense_margin_v = $&x
* largest sg13_lv terminal span
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.n1), v(xbias.t), v(xbias.vbgf))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.n2), v(xbias.t), v(xbias.x))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.d), v(xbias.d), v(vdda_b))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.o), v(xbias.d), v(vdda_b))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.pr), v(xbias.o), v(xbias.sr))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.pt), v(xbias.ot), v(xbias.st))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.ptr), v(xbias.ot), v(xbias.str))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.ph), v(xbias.o), v(xbias.sh))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.gt), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t0), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t1), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t2), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cp), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.gr), v(xbias.gr), v(xbias.snr))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(tr), v(xbias.gr), v(xbias.ssr))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.csw), v(xbias.gr), v(xbias.ssw))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cdc), v(xbias.gr), v(xbias.sdc))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cam), v(xbias.gr), v(xbias.sam))))
let lv_stress = mx(lv_stress, vecmax(span(v(vbg), v(xbias.vbgf), v(xbias.fg), v(vbg))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.nh), v(xbias.gh), v(xbias.fg), v(xbias.nh))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.ot), v(xbias.o), v(xbias.fo), v(xbias.ot))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.ot), v(xbias.o), v(xbias.fs), v(xbias.ot))))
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
* largest sg13_lv terminal span
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.n1), v(xbias.t), v(xbias.vbgf))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.n2), v(xbias.t), v(xbias.x))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.d), v(xbias.d), v(vdda_b))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.o), v(xbias.d), v(vdda_b))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.pr), v(xbias.o), v(xbias.sr))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.pt), v(xbias.ot), v(xbias.st))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.ptr), v(xbias.ot), v(xbias.str))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.ph), v(xbias.o), v(xbias.sh))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.gt), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t0), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t1), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t2), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cp), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.gr), v(xbias.gr), v(xbias.snr))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(tr), v(xbias.gr), v(xbias.ssr))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.csw), v(xbias.gr), v(xbias.ssw))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cdc), v(xbias.gr), v(xbias.sdc))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cam), v(xbias.gr), v(xbias.sam))))
let lv_stress = mx(lv_stress, vecmax(span(v(vbg), v(xbias.vbgf), v(xbias.fg), v(vbg))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.nh), v(xbias.gh), v(xbias.fg), v(xbias.nh))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.ot), v(xbias.o), v(xbias.fo), v(xbias.ot))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.ot), v(xbias.o), v(xbias.fs), v(xbias.ot))))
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

* bandgap over temperature
dc temp -40 125 5
meas dc vbg_cold find v(vbg) at=-40
meas dc vbg_hot find v(vbg) at=125
let vbg_span = vecmax(v(vbg)) - vecmin(v(vbg))
let x = vbg_span/mean(v(vbg))/165*1e6
echo vbg_tc_ppm_per_c = $&x
echo vbg_at_m40_v = $&vbg_cold
echo vbg_at_125_v = $&vbg_hot

* power down
alter vpd dc=$vlog
op
let x = i(vmg)*1e6
echo pd_bandgap_ua = $&x
let x = i(vmb)*1e6
echo pd_bias_ua = $&x
let x = -i(vt0)*1e6
echo pd_tail0_ua = $&x
let x = -i(vtr)*1e6
echo pd_tailr_ua = $&x
* largest sg13_lv terminal span
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.n1), v(xbias.t), v(xbias.vbgf))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.n2), v(xbias.t), v(xbias.x))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.d), v(xbias.d), v(vdda_b))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.o), v(xbias.d), v(vdda_b))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.pr), v(xbias.o), v(xbias.sr))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.pt), v(xbias.ot), v(xbias.st))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.ptr), v(xbias.ot), v(xbias.str))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.ph), v(xbias.o), v(xbias.sh))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.gt), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t0), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t1), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t2), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cp), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.gr), v(xbias.gr), v(xbias.snr))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(tr), v(xbias.gr), v(xbias.ssr))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.csw), v(xbias.gr), v(xbias.ssw))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cdc), v(xbias.gr), v(xbias.sdc))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cam), v(xbias.gr), v(xbias.sam))))
let lv_stress = mx(lv_stress, vecmax(span(v(vbg), v(xbias.vbgf), v(xbias.fg), v(vbg))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.nh), v(xbias.gh), v(xbias.fg), v(xbias.nh))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.ot), v(xbias.o), v(xbias.fo), v(xbias.ot))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.ot), v(xbias.o), v(xbias.fs), v(xbias.ot))))
alter vpd dc=0

* start-up from the supply ramp, then power down and restart
tran 20n 45u 0 20n
meas tran vbg_ramp find v(vbg) at=24.9u
meas tran it0_ramp find i(vt0) at=24.9u
meas tran vbg_end find v(vbg) at=44.9u
meas tran it0_end find i(vt0) at=44.9u
let vbg_95 = 0.95*vbg_end
meas tran t_vbg95 when v(vbg)=vbg_95 rise=1
let x = t_vbg95*1e6
echo startup_vbg95_us = $&x
let x = (vbg_ramp - $vbg_op)*1e3
echo startup_vbg_from_op_mv = $&x
let x = (-it0_ramp - $it0_op)/$it0_op*100
echo startup_tail0_from_op_pct = $&x
let x = (vbg_end - $vbg_op)*1e3
echo restart_vbg_from_op_mv = $&x
let x = (-it0_end - $it0_op)/$it0_op*100
echo restart_tail0_from_op_pct = $&x
meas tran it0_hi min i(vt0) from=0 to=45u
let x = -it0_hi*1e3
echo startup_tail0_peak_ma = $&x
meas tran vbg_pd find v(vbg) at=29.9u
echo pd_vbg_v = $&vbg_pd

* settling after pd falls at 30.05 us
* The last time each node stands outside a band around its final value is its
* settling time. The bands are 0.05% of vbgf and 50 uV at the gates, which is
* about 0.05% of the tail current.
meas tran final find v(xbias.vbgf) at=44.9u
let away = abs(v(xbias.vbgf) - final)/(0.0005*final)
meas tran last when away=1 cross=last from=30.05u
let x = (last - 30.05u)*1e6
echo settle_vbgf_us = $&x
meas tran final find v(xbias.o) at=44.9u
let away = abs(v(xbias.o) - final)/(50u)
meas tran last when away=1 cross=last from=30.05u
let x = (last - 30.05u)*1e6
echo settle_o_us = $&x
meas tran final find v(xbias.ot) at=44.9u
let away = abs(v(xbias.ot) - final)/(50u)
meas tran last when away=1 cross=last from=30.05u
let x = (last - 30.05u)*1e6
echo settle_ot_us = $&x
meas tran final find v(xbias.gt) at=44.9u
let away = abs(v(xbias.gt) - final)/(50u)
meas tran last when away=1 cross=last from=30.05u
let x = (last - 30.05u)*1e6
echo settle_gt_us = $&x
meas tran final find v(xbias.gr) at=44.9u
let away = abs(v(xbias.gr) - final)/(50u)
meas tran last when away=1 cross=last from=30.05u
let x = (last - 30.05u)*1e6
echo settle_gr_us = $&x
meas tran final find v(xbias.gh) at=44.9u
let away = abs(v(xbias.gh) - final)/(50u)
meas tran last when away=1 cross=last from=30.05u
let x = (last - 30.05u)*1e6
echo settle_gh_us = $&x

* tail currents after pd falls at 30.05 us
* Each band's time is the last moment the current stands outside it, and the shares
* are taken against the value at 44.9 us. A failed measure leaves its line empty
* rather than repeating the figure before it.
let it = -i(vt0)
unlet final
meas tran final find it at=44.9u
let away = abs(it - final)/(0.01*final)
unlet last
meas tran last when away=1 cross=last from=30.05u
unlet x
let x = (last - 30.05u)*1e6
echo tail0_settle_1pct_us = $&x
let away = abs(it - final)/(0.001*final)
unlet last
meas tran last when away=1 cross=last from=30.05u
unlet x
let x = (last - 30.05u)*1e6
echo tail0_settle_0p1pct_us = $&x
let away = abs(it - final)/(0.0005*final)
unlet last
meas tran last when away=1 cross=last from=30.05u
unlet x
let x = (last - 30.05u)*1e6
echo tail0_settle_0p05pct_us = $&x
unlet share
meas tran share find it at=30.55u
unlet x
let x = share/final*100
echo tail0_share_0p5us_pct = $&x
unlet share
meas tran share find it at=31.05u
unlet x
let x = share/final*100
echo tail0_share_1p0us_pct = $&x
unlet share
meas tran share find it at=31.55u
unlet x
let x = share/final*100
echo tail0_share_1p5us_pct = $&x
unlet share
meas tran share find it at=32.05u
unlet x
let x = share/final*100
echo tail0_share_2p0us_pct = $&x
let it = -i(vtr)
unlet final
meas tran final find it at=44.9u
let away = abs(it - final)/(0.01*final)
unlet last
meas tran last when away=1 cross=last from=30.05u
unlet x
let x = (last - 30.05u)*1e6
echo tailr_settle_1pct_us = $&x
let away = abs(it - final)/(0.001*final)
unlet last
meas tran last when away=1 cross=last from=30.05u
unlet x
let x = (last - 30.05u)*1e6
echo tailr_settle_0p1pct_us = $&x
let away = abs(it - final)/(0.0005*final)
unlet last
meas tran last when away=1 cross=last from=30.05u
unlet x
let x = (last - 30.05u)*1e6
echo tailr_settle_0p05pct_us = $&x
unlet share
meas tran share find it at=30.55u
unlet x
let x = share/final*100
echo tailr_share_0p5us_pct = $&x
unlet share
meas tran share find it at=31.05u
unlet x
let x = share/final*100
echo tailr_share_1p0us_pct = $&x
unlet share
meas tran share find it at=31.55u
unlet x
let x = share/final*100
echo tailr_share_1p5us_pct = $&x
unlet share
meas tran share find it at=32.05u
unlet x
let x = share/final*100
echo tailr_share_2p0us_pct = $&x
* largest sg13_lv terminal span
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.n1), v(xbias.t), v(xbias.vbgf))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.n2), v(xbias.t), v(xbias.x))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.d), v(xbias.d), v(vdda_b))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.o), v(xbias.d), v(vdda_b))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.pr), v(xbias.o), v(xbias.sr))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.pt), v(xbias.ot), v(xbias.st))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.ptr), v(xbias.ot), v(xbias.str))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_b), v(xbias.ph), v(xbias.o), v(xbias.sh))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.gt), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t0), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t1), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t2), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cp), v(xbias.gt), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.gr), v(xbias.gr), v(xbias.snr))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(tr), v(xbias.gr), v(xbias.ssr))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.csw), v(xbias.gr), v(xbias.ssw))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cdc), v(xbias.gr), v(xbias.sdc))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xbias.cam), v(xbias.gr), v(xbias.sam))))
let lv_stress = mx(lv_stress, vecmax(span(v(vbg), v(xbias.vbgf), v(xbias.fg), v(vbg))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.nh), v(xbias.gh), v(xbias.fg), v(xbias.nh))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.ot), v(xbias.o), v(xbias.fo), v(xbias.ot))))
let lv_stress = mx(lv_stress, vecmax(span(v(xbias.ot), v(xbias.o), v(xbias.fs), v(xbias.ot))))
echo lv_stress_v = $&lv_stress
.endc

.end
