Ring tail headroom with its sinks, pump and DAC, pump held up, held down and off

.param band=0 dcode=253 up_on=0 dn_on=0
.options method=trap

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd_logic}

* static logic inputs
Vpd pd 0 0
Ven en 0 {vdd_logic}
Vb0 b0s 0 {vdd_logic*(band%2)}
Vb1 b1s 0 {vdd_logic*(floor(band/2)%2)}
Vb2 b2s 0 {vdd_logic*(floor(band/4)%2)}
Vb3 b3s 0 {vdd_logic*(floor(band/8)%2)}
Vb4 b4s 0 {vdd_logic*(floor(band/16)%2)}
Rb0 b0s b0 100
Rb1 b1s b1 100
Rb2 b2s b2 100
Rb3 b3s b3 100
Rb4 b4s b4 100
Vd0 d0 0 {vdd_logic*(dcode%2)}
Vd1 d1 0 {vdd_logic*(floor(dcode/2)%2)}
Vd2 d2 0 {vdd_logic*(floor(dcode/4)%2)}
Vd3 d3 0 {vdd_logic*(floor(dcode/8)%2)}
Vd4 d4 0 {vdd_logic*(floor(dcode/16)%2)}
Vd5 d5 0 {vdd_logic*(floor(dcode/32)%2)}
Vd6 d6 0 {vdd_logic*(floor(dcode/64)%2)}
Vd7 d7 0 {vdd_logic*(floor(dcode/128)%2)}

* pump at its greatest alpha, the most tail current
Va0 a0 0 {vdd_logic}
Va1 a1 0 {vdd_logic}
Va2 a2 0 {vdd_logic}
Vpump_en pump_en 0 {vdd_logic}

* up and dn rise 0.5 ns into the run
* At -40 C the bandgap found no operating point with the pump's up leg on.
Vup up_source 0 PWL(0 0 0.5n 0 0.55n {vdd_logic*up_on})
Vdn dn_source 0 PWL(0 0 0.5n 0 0.55n {vdd_logic*dn_on})
Rup up_source up 100
Rdn dn_source dn 100

* tails with their real sinks
xbandgap pd vbg vdda 0 bandgap
xbias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda 0 bias
xdac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd 0 dac
xpump up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd 0 pump

* oscillator and its next stages
xring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda 0 ring
xreplica tailr vpl ib_sw ib_amp vdda 0 replica
xdiv2 ckp ckn d2p d2n ib_div vdda 0 div2
Xconvertp d2p 0 cap_cmim w=3.3u l=3.3u     ; converter input, about 17 fF
Xconvertn d2n 0 cap_cmim w=3.3u l=3.3u
xoutbuf bufp bufn en outp outn ib_buf vdda vddd 0 outbuf
Xloadp outp 0 cap_cmim w=5.77u l=5.77u     ; 50 fF a side and 2k across
Xloadn outn 0 cap_cmim w=5.77u l=5.77u
Xload outp outn 0 rppd w=1u l=7.4u

* The ring starts by itself from the operating point. With the ring bench's initial
* condition the operating point failed at band 31 at 1.425 V and -40 C.

.control
set num_threads=1
save v(ckp) v(ckn) v(tail0) v(tail1) v(tail2) v(tailr)

* sinks into the tails, by group
* Each is in saturation while its own vds, inside any source resistor, stays above
* the model's vdss.
set bias_sinks = ( xbias.xs0 xbias.xs1 xbias.xs2 xbias.xsr )
set dac_outputs = ( xdac.xo0 xdac.xo1 xdac.xo2 xdac.xor )
set pump_sinks = ( xpump.xsa0 xpump.xsb0 xpump.xsa1 xpump.xsb1 xpump.xsa2 xpump.xsb2 xpump.xsar xpump.xsbr )

* bands 0 and 31 at code 253, pump off, up and dn
* Each run lasts 60 periods of its guess and is read over periods 25 to 35. The
* guesses are the slow corner's periods less a tenth.
let bands = vector(2)
let bands[1] = 31
let guesses = vector(2)
let guesses[0] = 200p
let guesses[1] = 560p
let freq = vector(6)*0
let least = vector(6)*0
let failures = 0
let saturation_bias = vector(6)*0
let saturation_dac = vector(6)*0
let saturation_pump = vector(6)*0

let p = 0
while p lt 6
  let point = floor(p/3)
  let state = p%3
  let band = bands[point]
  alterparam band = $&band
  alterparam up_on = 0
  alterparam dn_on = 0
  if state eq 1
    alterparam up_on = 1
  end
  if state eq 2
    alterparam dn_on = 1
  end
  let period = guesses[point]
  let stop = 60*period
  let maxstep = period/50
  reset

  * reset drops the save list, so it is given again before each run
  save v(ckp) v(ckn) v(tail0) v(tail1) v(tail2) v(tailr)
  foreach device $bias_sinks $dac_outputs $pump_sinks
    save @n.{$device}.nsg13_lv_nmos[vds] @n.{$device}.nsg13_lv_nmos[vdss]
  end
  tran 1p $&stop 0 $&maxstep

  let diff = v(ckp) - v(ckn)
  let first = -1
  let last = -1
  meas tran first when diff=0 rise=25
  meas tran last when diff=0 rise=35
  set good_text = "0"
  if (first gt 0) & (last gt first)
    meas tran low0 min v(tail0) from=$&first to=$&last
    meas tran low1 min v(tail1) from=$&first to=$&last
    meas tran low2 min v(tail2) from=$&first to=$&last
    meas tran lowr min v(tailr) from=$&first to=$&last
    let lows = vector(4)
    let lows[0] = low0
    let lows[1] = low1
    let lows[2] = low2
    let lows[3] = lowr
    let ghz = 1e-8/(last - first)
    let lowest = vecmin(lows)
    set ghz_text = "$&ghz"
    set low_text = "$&lowest"

    * least saturation margin of each group over the same periods
    let margins = vector(3) + 10
    let worst = 10
    set worst_device = none
    foreach device $bias_sinks
      let margin = @n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss]
      let low = -99
      meas tran low min margin from=$&first to=$&last
      let margins[0] = (margins[0] + low - abs(margins[0] - low))/2
      if low lt worst
        let worst = low
        set worst_device = $device
      end
    end
    foreach device $dac_outputs
      let margin = @n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss]
      let low = -99
      meas tran low min margin from=$&first to=$&last
      let margins[1] = (margins[1] + low - abs(margins[1] - low))/2
      if low lt worst
        let worst = low
        set worst_device = $device
      end
    end
    foreach device $pump_sinks
      let margin = @n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss]
      let low = -99
      meas tran low min margin from=$&first to=$&last
      let margins[2] = (margins[2] + low - abs(margins[2] - low))/2
      if low lt worst
        let worst = low
        set worst_device = $device
      end
    end
    echo "least saturation margin, band $&band, pump state $&state: $&worst V at $worst_device"
    let margin = margins[0]
    set bias_text = "$&margin"
    let margin = margins[1]
    set dac_text = "$&margin"
    let margin = margins[2]
    set pump_text = "$&margin"
    set good_text = "1"
  end
  setplot const
  destroy all
  if $good_text
    let freq[p] = $ghz_text
    let least[p] = $low_text
    let saturation_bias[p] = $bias_text
    let saturation_dac[p] = $dac_text
    let saturation_pump[p] = $pump_text
  else
    let failures = failures + 1
    echo "run failed: band $&band, pump state $&state"
  end
  let p = p + 1
end

* figures
* alpha times gamma is the relative frequency step of the pump held up or down.
echo
echo "run_failures = $&failures"
let point = 0
while point lt 2
  let band = bands[point]
  if band lt 10
    set tag = "b0$&band"
  else
    set tag = "b$&band"
  end
  let base = 3*point
  let off = freq[base]
  let up = freq[base+1]
  let down = freq[base+2]
  let tail = vecmin(least[base,base+2])
  let alpha_gamma_up = up/off - 1
  let alpha_gamma_dn = 1 - down/off
  echo "f_{$tag}_ghz = $&off"
  echo "f_{$tag}_up_ghz = $&up"
  echo "f_{$tag}_dn_ghz = $&down"
  echo "alpha_gamma_up_{$tag} = $&alpha_gamma_up"
  echo "alpha_gamma_dn_{$tag} = $&alpha_gamma_dn"
  echo "tail_min_{$tag}_v = $&tail"
  let margin = vecmin(saturation_bias[base,base+2])
  echo "saturation_margin_bias_{$tag}_v = $&margin"
  let margin = vecmin(saturation_dac[base,base+2])
  echo "saturation_margin_dac_{$tag}_v = $&margin"
  let margin = vecmin(saturation_pump[base,base+2])
  echo "saturation_margin_pump_{$tag}_v = $&margin"
  let point = point + 1
end
.endc
.end
