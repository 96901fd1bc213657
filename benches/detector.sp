Nilpace detector bench: PFD, pump and BBPD near zero phase offset

.param te=0
.param ib_pump_current=35.4u
.param idac_ref_current=6.3u
* noopiter: one mismatch sample found no operating point by the plain Newton start
.options method=trap trtol=1 rshunt=1e12 noopiter

* supplies
Vdda vdda 0 {vdd}
Vlogic vddd 0 {vdd_logic}
Vpfd vddd_pfd 0 {vdd_logic}
Vbbpd vddd_bbpd 0 {vdd_logic}
Vdrive vddd_drive 0 {vdd_logic}

* reference and feedback drivers
Vref_source ref_source 0 pulse(0 {vdd_logic} 2n 30p 30p 4.97n 10n)
Xref1 ref_b ref_source vddd_drive 0 sg13g2_inv_1
Xref2 ref ref_b vddd_drive 0 sg13g2_inv_2
Vfb_source fb_source 0 pulse(0 {vdd_logic} {2n+te} 30p 30p 4.97n 10n)
Xfb1 fb_b fb_source vddd_drive 0 sg13g2_inv_1
Xfb2 fb fb_b vddd_drive 0 sg13g2_inv_2
Vrst_source rst_source 0 pulse(0 {vdd_logic} 0.5n 30p 30p 1 2)
Xrst1 rst_b rst_source vddd_drive 0 sg13g2_inv_1
Xrst2 rst_n rst_b vddd_drive 0 sg13g2_inv_1
Xwire_ref ref 0 cparasitic c=10f
Xwire_fb fb 0 cparasitic c=10f

* detectors and pump
Xpfd ref fb rst_n up dn up_first vddd_pfd 0 pfd
Xbbpd ref fb early vddd_bbpd 0 bbpd
Xpump up dn vddd 0 0 vddd ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd 0 pump

* pump references, a forty-eighth of a 1.70 mA bias tail and of the mid-code DAC tail
Iib_pump ib_pump 0 {ib_pump_current}
Iidac_ref idac_ref 0 {idac_ref_current}

* tails held at the ring level
Vtail0 tail0 0 0.5
Vtail1 tail1 0 0.5
Vtail2 tail2 0 0.5
Vtailr tailr 0 0.5

* logic inputs, taken at the fb falling edge
Xreference_toggle ref_q ref_qn ref ref_qn rst_n vddd 0 sg13g2_dfrbp_1
Xsample_clock fb_n fb vddd 0 sg13g2_inv_1
Xsample_early early_q early_qn fb_n early rst_n vddd 0 sg13g2_dfrbp_1
Xsample_first first_q first_qn fb_n up_first rst_n vddd 0 sg13g2_dfrbp_1
Xsample_dn dn_q dn_qn fb_n dn rst_n vddd 0 sg13g2_dfrbp_1

.control
set num_threads=1
let step = 8e-12
let points = 11
let te_list = vector(points)*step - 40e-12
let early_list = vector(points)
let charge_list = vector(points)
let supply = vector(1)
let pfd_power = vector(1)
let bbpd_power = vector(1)
let zero_charge = vector(1)
let lower = vector(1)
let upper = vector(1)
let iteration = vector(1)

* coarse scan, one edge pair a run
let k = 0
while k < points
  let tv = te_list[k]
  alterparam te=$&tv
  reset
  tran 5p 8n 0 50p
  let tail_current = -(i(vtail0) + i(vtail1) + i(vtail2))
  meas tran idle avg tail_current from=1.2n to=1.9n
  meas tran total integ tail_current from=1.9n to=8n
  meas tran early_level find v(early) at=7n
  meas tran supply_level find v(vddd) at=1n
  let supply[0] = supply_level
  let charge_list[k] = total - idle*6.1e-9
  let early_list[k] = early_level
  if k = (points - 1)/2
    meas tran pfd_charge integ i(vpfd) from=1.9n to=8n
    meas tran bbpd_charge integ i(vbbpd) from=1.9n to=8n
    let pfd_power[0] = -pfd_charge*supply/10e-9
    let bbpd_power[0] = -bbpd_charge*supply/10e-9
  end
  let k = k + 1
end

* zero net charge, interpolated
let zero_charge[0] = 1e-6
let k = 1
while k < points
  if charge_list[k-1] < 0
    if charge_list[k] >= 0
      let zero_charge[0] = te_list[k-1] + step*(-charge_list[k-1])/(charge_list[k] - charge_list[k-1])
    end
  end
  let k = k + 1
end

* BBPD decision, bisected
let lower[0] = -1e-6
let upper[0] = -1e-6
let k = 1
while k < points
  if early_list[k-1] > supply/2
    if early_list[k] < supply/2
      let lower[0] = te_list[k-1]
      let upper[0] = te_list[k]
    end
  end
  let k = k + 1
end
let iteration[0] = 0
while iteration < 6
  let tv = (lower + upper)/2
  alterparam te=$&tv
  reset
  tran 5p 7.2n 0 50p
  meas tran early_level find v(early) at=7n
  if early_level > supply/2
    let lower[0] = tv
  else
    let upper[0] = tv
  end
  let iteration[0] = iteration + 1
end

* figures
setplot const
let bbpd_flip = (lower + upper)/2
let up_current = (charge_list[points-1] - charge_list[points-3])/(2*step)
let center = (points - 1)/2
let offset_ps = (bbpd_flip - zero_charge)*1e12
let mismatch_ps = charge_list[center]/up_current*1e12
let te_ps = abs(offset_ps) + abs(mismatch_ps)
let bbpd_flip_ps = bbpd_flip*1e12
let zero_charge_ps = zero_charge*1e12
let up_current_ua = up_current*1e6
let pfd_power_uw = pfd_power*1e6
let bbpd_power_uw = bbpd_power*1e6
echo "bbpd_flip_ps = $&bbpd_flip_ps"
echo "zero_charge_ps = $&zero_charge_ps"
echo "up_current_ua = $&up_current_ua"
echo "offset_ps = $&offset_ps"
echo "mismatch_ps = $&mismatch_ps"
echo "te_ps = $&te_ps"
echo "alpha_gamma = 0.115"
echo "pfd_power_uw = $&pfd_power_uw"
echo "bbpd_power_uw = $&bbpd_power_uw"
.endc

.end
