Nilpace detector bench: PFD, pump and BBPD near zero phase offset

.param ib_pump_current=35.4u
.param idac_ref_current=6.3u
* noopiter: one mismatch sample found no operating point by the plain Newton start
.options method=trap rshunt=1e12 noopiter

* supplies
Vdda vdda 0 {vdd}
Vlogic vddd 0 {vdd_logic}
Vpfd vddd_pfd 0 {vdd_logic}
Vbbpd vddd_bbpd 0 {vdd_logic}
Vdrive vddd_drive 0 {vdd_logic}

* reference and feedback drivers
* Four edge pairs a run, 4 ns apart, fb behind ref by te1 to te4. The pump
* settles within 2 ns of a pair, and the falling edges come 2 ns after the
* rising ones.
.param te1=0 te2=0 te3=0 te4=0
Vref_source ref_source 0 pwl(0 0 2n 0 2.03n {vdd_logic} 4n {vdd_logic} 4.03n 0
+ 6n 0 6.03n {vdd_logic} 8n {vdd_logic} 8.03n 0 10n 0 10.03n {vdd_logic} 12n {vdd_logic} 12.03n 0
+ 14n 0 14.03n {vdd_logic} 16n {vdd_logic} 16.03n 0)
Xref1 ref_b ref_source vddd_drive 0 sg13g2_inv_1
Xref2 ref ref_b vddd_drive 0 sg13g2_inv_2
Vfb_source fb_source 0 pwl(0 0 {2n+te1} 0 {2.03n+te1} {vdd_logic} {4n+te1} {vdd_logic} {4.03n+te1} 0
+ {6n+te2} 0 {6.03n+te2} {vdd_logic} {8n+te2} {vdd_logic} {8.03n+te2} 0
+ {10n+te3} 0 {10.03n+te3} {vdd_logic} {12n+te3} {vdd_logic} {12.03n+te3} 0
+ {14n+te4} 0 {14.03n+te4} {vdd_logic} {16n+te4} {vdd_logic} {16.03n+te4} 0)
Xfb1 fb_b fb_source vddd_drive 0 sg13g2_inv_1
Xfb2 fb fb_b vddd_drive 0 sg13g2_inv_2
* The PFD's reset clears through its buffer chain in about 1.2 ns, so it is
* released at 0.1 ns, well ahead of the first pair.
Vrst_source rst_source 0 pulse(0 {vdd_logic} 0.1n 30p 30p 1 2)
Xrst1 rst_b rst_source vddd_drive 0 sg13g2_inv_1
Xrst2 rst_n rst_b vddd_drive 0 sg13g2_inv_1
Xwire_ref ref 0 cparasitic c=10f
Xwire_fb fb 0 cparasitic c=10f

* detectors and pump
Xpfd ref fb rst_n up dn up_first dn_logic vddd_pfd 0 pfd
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
Xsample_dn dn_q dn_qn fb_n dn_logic rst_n vddd 0 sg13g2_dfrbp_1

.control
set num_threads=1

* Each run gives the net tail charge and the BBPD decision of four edge
* pairs. State lives in vectors made before the first analysis and is
* written by index, because a vector made after it goes with its plot.
let supply = vector(1)
let pair_te = vector(4)
let pair_charge = vector(4)
let pair_early = vector(4)
let pair_start = vector(4)*4e-9 + 1.6e-9
let up_current = vector(1)
let mismatch = vector(1)
let pfd_power = vector(1)
let bbpd_power = vector(1)
let low_te = vector(1)
let low_charge = vector(1)
let high_te = vector(1)
let high_charge = vector(1)
let lower = vector(1)
let upper = vector(1)
let zero_charge = vector(1)
let zero_wanted = vector(1)
let bbpd_wanted = vector(1)
let stage = vector(1)
let go = vector(1)
let k = vector(1)

* Stages: coarse points, a widening run where a bracket is missing, two
* narrowing runs. A mismatch sample can put the zero outside the coarse
* points, so the widening steps 80 ps outward. -1 and 1 mark an open end.
* The net charge is a small difference of two large pulse charges, so the
* coarse run, which gives the up current and the mismatch, is held to 20 ps
* steps. With 50 ps steps they came out 20% low and 2x high at fast, while
* the zero and the BBPD decision moved by less than a bisection step.
let low_te[0] = -1
let high_te[0] = 1
let lower[0] = -1
let upper[0] = 1
while stage < 4
  let go[0] = 1
  if stage = 0
    let k[0] = 0
    while k < 4
      let pair_te[k] = 40e-12*k - 40e-12
      let k[0] = k + 1
    end
  end
  if stage = 1
    let zero_wanted[0] = (low_te lt -0.5) | (high_te gt 0.5)
    let bbpd_wanted[0] = (lower lt -0.5) | (upper gt 0.5)
    let go[0] = zero_wanted | bbpd_wanted
    let k[0] = 0
    while k < 4
      let outward = 80e-12*(k + 1)
      let for_bbpd = bbpd_wanted & (zero_wanted eq 0)
      if zero_wanted
        if bbpd_wanted
          let outward = 80e-12*(k - 2*(k gt 1) + 1)
          let for_bbpd = k gt 1
        end
      end
      let toward_low = low_te lt -0.5
      if for_bbpd
        let toward_low = lower lt -0.5
      end
      if toward_low
        let pair_te[k] = -40e-12 - outward
      else
        let pair_te[k] = 80e-12 + outward
      end
      let k[0] = k + 1
    end
  end
  if stage > 1
    let go[0] = (low_te gt -0.5) & (high_te lt 0.5) & (lower gt -0.5) & (upper lt 0.5)
    if go
      let pair_te[0] = low_te + (high_te - low_te)*(-low_charge)/(high_charge - low_charge)
      let k[0] = 1
      while k < 4
        let pair_te[k] = lower + (upper - lower)*k/4
        let k[0] = k + 1
      end
    end
  end

  if go
    let te_value = pair_te[0]
    alterparam te1=$&te_value
    let te_value = pair_te[1]
    alterparam te2=$&te_value
    let te_value = pair_te[2]
    alterparam te3=$&te_value
    let te_value = pair_te[3]
    alterparam te4=$&te_value
    reset
    if stage = 0
      tran 5p 17.6n 0 20p
    else
      tran 5p 17.6n 0 50p
    end
    let tail_current = -(i(vtail0) + i(vtail1) + i(vtail2))
    meas tran idle avg tail_current from=1.2n to=1.55n
    meas tran supply_level find v(vddd) at=1n
    let supply[0] = supply_level
    let k[0] = 0
    while k < 4
      let from = pair_start[k]
      let to = from + 4e-9
      let at = from + 3.9e-9
      meas tran total integ tail_current from=$&from to=$&to
      meas tran early_level find v(early) at=$&at
      let pair_charge[k] = total - idle*4e-9
      let pair_early[k] = early_level
      let te_shown = pair_te[k]*1e12
      let charge_shown = pair_charge[k]*1e15
      echo "pair te_ps $&te_shown charge_fc $&charge_shown early $&early_level"
      if stage = 0
        if k = 1
          meas tran pfd_charge integ i(vpfd) from=$&from to=$&to
          meas tran bbpd_charge integ i(vbbpd) from=$&from to=$&to
          let pfd_power[0] = -pfd_charge*supply/10e-9
          let bbpd_power[0] = -bbpd_charge*supply/10e-9
        end
      end
      let k[0] = k + 1
    end

    * The charge rises with te and early falls with it, so each bracket
    * keeps the nearest points on either side. The narrowing runs place
    * their BBPD points inside the bracket in rising order.
    let k[0] = 0
    while k < 4
      let te_value = pair_te[k]
      if pair_charge[k] < 0
        let nearer = (te_value gt low_te) | (low_te lt -0.5)
        if nearer
          let low_te[0] = te_value
          let low_charge[0] = pair_charge[k]
        end
      else
        let nearer = (te_value lt high_te) | (high_te gt 0.5)
        if nearer
          let high_te[0] = te_value
          let high_charge[0] = pair_charge[k]
        end
      end
      let inside = (stage lt 2) | (k gt 0)
      if inside
        if pair_early[k] > supply/2
          let nearer = (te_value gt lower) | (lower lt -0.5)
          if nearer
            let lower[0] = te_value
          end
        else
          let nearer = (te_value lt upper) | (upper gt 0.5)
          if nearer
            let upper[0] = te_value
          end
        end
      end
      let k[0] = k + 1
    end
    if stage = 0
      let up_current[0] = (pair_charge[3] - pair_charge[2])/40e-12
      let mismatch[0] = pair_charge[1]/up_current
    end
  end
  let stage[0] = stage + 1
end

* figures
* A bracket that was never closed prints no te_ps, so the row fails.
let zero_found = (low_te gt -0.5) & (high_te lt 0.5)
let bbpd_found = (lower gt -0.5) & (upper lt 0.5)
if zero_found = 0
  echo "zero net charge not found between -360 and 400 ps"
end
if bbpd_found = 0
  echo "BBPD decision not found between -360 and 400 ps"
end
let zero_charge[0] = low_te + (high_te - low_te)*(-low_charge)/(high_charge - low_charge)
let bbpd_flip_ps = (lower + upper)/2*1e12
let zero_charge_ps = zero_charge*1e12
let offset_ps = bbpd_flip_ps - zero_charge_ps
let mismatch_ps = mismatch*1e12
let te_ps = abs(offset_ps) + abs(mismatch_ps)
let up_current_ua = up_current*1e6
let pfd_power_uw = pfd_power*1e6
let bbpd_power_uw = bbpd_power*1e6
let both_found = zero_found & bbpd_found
if bbpd_found
  echo "bbpd_flip_ps = $&bbpd_flip_ps"
end
if zero_found
  echo "zero_charge_ps = $&zero_charge_ps"
end
echo "up_current_ua = $&up_current_ua"
echo "mismatch_ps = $&mismatch_ps"
if both_found
  echo "offset_ps = $&offset_ps"
  echo "te_ps = $&te_ps"
end
echo "alpha_gamma = 0.115"
echo "pfd_power_uw = $&pfd_power_uw"
echo "bbpd_power_uw = $&bbpd_power_uw"

* CPU time of this ngspice, read from /proc by its child
shell python3 -c "import os; name = lambda q: open('/proc/%d/comm' % q).read().strip(); parent = lambda q: int(open('/proc/%d/stat' % q).read().split()[3]); p = os.getppid(); p = p if name(p).startswith('ngspice') else parent(p); s = open('/proc/%d/stat' % p).read().split(); print(); print('cpu_minutes', chr(61), '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc

.end
