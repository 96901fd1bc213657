Nilpace PFD first-edge flag over a whole reference period

.param te=0
.options method=trap trtol=1

* supplies
Vlogic vddd 0 {vdd_logic}
Vpfd vddd_pfd 0 {vdd_logic}
Vdrive vddd_drive 0 {vdd_logic}

* reference and feedback drivers
Vref_source ref_source 0 pulse(0 {vdd_logic} 10.4n 30p 30p 4.97n 10n)
Xref1 ref_b ref_source vddd_drive 0 sg13g2_inv_1
Xref2 ref ref_b vddd_drive 0 sg13g2_inv_2
Vfb_source fb_source 0 pulse(0 {vdd_logic} {10.4n+te} 30p 30p 4.97n 10n)
Xfb1 fb_b fb_source vddd_drive 0 sg13g2_inv_1
Xfb2 fb fb_b vddd_drive 0 sg13g2_inv_2
Vrst_source rst_source 0 pulse(0 {vdd_logic} 0.2n 30p 30p 1 2)
Xrst1 rst_b rst_source vddd_drive 0 sg13g2_inv_1
Xrst2 rst_n rst_b vddd_drive 0 sg13g2_inv_1
Xwire_ref ref 0 cparasitic c=10f
Xwire_fb fb 0 cparasitic c=10f

* detectors
Xpfd ref fb rst_n up dn up_first dn_logic vddd_pfd 0 pfd
Xbbpd ref fb early vddd 0 bbpd

* pump inputs and wire
Xpump_up up 0 cparasitic c=10f
Xpump_dn dn 0 cparasitic c=10f

* logic inputs, taken at the fb falling edge
Xreference_toggle ref_q ref_qn ref ref_qn rst_n vddd 0 sg13g2_dfrbp_1
Xsample_clock fb_n fb vddd 0 sg13g2_inv_1
Xsample_early early_q early_qn fb_n early rst_n vddd 0 sg13g2_dfrbp_1
Xsample_first first_q first_qn fb_n up_first rst_n vddd 0 sg13g2_dfrbp_1
Xsample_dn dn_q dn_qn fb_n dn_logic rst_n vddd 0 sg13g2_dfrbp_1

.control
set num_threads=1
let period = 10e-9
let grid = 24
let te_list = vector(grid + 6)
let k = 0
while k < grid
  let te_list[k] = -9.9e-9 + k*19.8e-9/(grid - 1)
  let k = k + 1
end
let te_list[grid] = -30e-12
let te_list[grid + 1] = 30e-12
let te_list[grid + 2] = -100e-12
let te_list[grid + 3] = 100e-12
let te_list[grid + 4] = -9.97e-9
let te_list[grid + 5] = 9.97e-9
let points = length(te_list)
let first_errors = vector(2)
let pump_errors = vector(2)
let first_errors[0] = 0
let pump_errors[0] = 0
let decision = vector(2)
let lower = vector(1)
let upper = vector(1)
let which = vector(1)
let step = vector(1)
let level = vector(1)

* whole-period sweep, two sampled cycles a point
let k = 0
while k < points
  let tv = te_list[k]
  alterparam te=$&tv
  reset
  tran 5p 47n 0 100p
  meas tran supply find v(vddd) at=0.1n
  let sample1 = 10.4e-9 + tv + 16e-9
  let sample2 = sample1 + period
  meas tran flag1 find v(first_q) at=$&sample1
  meas tran flag2 find v(first_q) at=$&sample2
  meas tran up_area integ v(up) from=20.4n to=40.4n
  meas tran dn_area integ v(dn) from=20.4n to=40.4n
  let wrong = 0
  if tv > 0
    if flag1 < supply/2
      let wrong = 1
    end
    if flag2 < supply/2
      let wrong = 1
    end
    if up_area < dn_area
      let pump_errors[0] = pump_errors[0] + 1
    end
  else
    if flag1 > supply/2
      let wrong = 1
    end
    if flag2 > supply/2
      let wrong = 1
    end
    if up_area > dn_area
      let pump_errors[0] = pump_errors[0] + 1
    end
  end
  let first_errors[0] = first_errors[0] + wrong
  let te_ns = tv*1e9
  echo "point te_ns $&te_ns flags $&flag1 $&flag2 wrong $&wrong"
  let k = k + 1
end

* decision points
* The flag and the BBPD are each bisected from -100 to 100 ps to 3.1 ps,
* reading the blocks' outputs 4.5 ns after the second edge pair. The flag
* of the first pair is not used, because before the first ref edge both
* parity flops hold 0 and the sense amplifiers see no difference.
let which[0] = 0
while which < 2
  let lower[0] = -100e-12
  let upper[0] = 100e-12
  let step[0] = 0
  while step < 6
    let tv = (lower + upper)/2
    alterparam te=$&tv
    reset
    tran 5p 25n 0 100p
    meas tran supply find v(vddd) at=0.1n
    meas tran flag_level find v(up_first) at=24.9n
    meas tran early_level find v(early) at=24.9n
    if which = 0
      let level[0] = flag_level
      if level > supply/2
        let upper[0] = tv
      else
        let lower[0] = tv
      end
    else
      let level[0] = early_level
      if level > supply/2
        let lower[0] = tv
      else
        let upper[0] = tv
      end
    end
    let step[0] = step + 1
  end
  let decision[which] = (lower + upper)/2
  let which[0] = which + 1
end
let flag_flip_ps = decision[0]*1e12
let bbpd_flip_ps = decision[1]*1e12
* The reduction refuses a decision at an end of the bisection.
echo "flag_flip_ps = $&flag_flip_ps"
echo "bbpd_flip_ps = $&bbpd_flip_ps"

* reset overlap and pulse height at zero offset
* At slow the phase flops take about 1.6 ns from the ref edge, so the run
* goes to 16 ns. A 12 ns run ended while up was still rising.
alterparam te=0
reset
tran 5p 16n 0 100p
meas tran supply find v(vddd) at=0.1n
let half = supply/2
meas tran up_width trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dn_width trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
meas tran up_peak max v(up) from=10.4n to=16n
meas tran dn_peak max v(dn) from=10.4n to=16n

let pfd_reset_ps = up_width*1e12
let pfd_reset_dn_ps = dn_width*1e12
let dead_zone_ps = 1000
if up_peak > 0.9*supply
  if dn_peak > 0.9*supply
    let dead_zone_ps = 0
  end
end
let first_edge_errors = first_errors[0]
let pump_sign_errors = pump_errors[0]
echo "first_edge_errors = $&first_edge_errors"
echo "pump_sign_errors = $&pump_sign_errors"
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_reset_dn_ps = $&pfd_reset_dn_ps"
echo "dead_zone_ps = $&dead_zone_ps"
.endc

.end
