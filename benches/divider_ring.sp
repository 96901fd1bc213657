Divide-by-2 and converter driven by the ring, top of the range, 3.2 GHz and the least swing

.param band=0 dcode=253
.options method=trap rshunt=1e12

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
Vmc mc 0 0

* tail currents
* The pump is left out: with pump_en low its standing source and sink cancel
* to about 3 uA a tail, and its drivers would double the run time.
xbandgap pd vbg vdda 0 bandgap
xbias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda 0 bias
xdac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac ib_pump tail0 tail1 tail2 tailr vdda vddd 0 dac
Rpump_ref vdda ib_pump 16k                 ; stands for the pump's reference diode, about 40 uA

* oscillator
xring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda 0 ring
xreplica tailr vpl ib_sw ib_amp vdda 0 replica

* divider chain
xdiv2 ckp ckn d2p d2n ib_div vdda 0 div2
xcml2cmos d2p d2n ck vdda vddd 0 cml2cmos
xprescaler ck mc pck vddd 0 prescaler
Cpck pck 0 15f                             ; counter clock pins

* output buffer
xoutbuf bufp bufn en outp outn ib_buf vdda vddd 0 outbuf
Cloadp outp 0 50f
Cloadn outn 0 50f
Rload outp outn 2k

* point of the least settled swing
* Ring bench on the schematic, one run a corner: band 24 at code 1 at tt (0.185 V a
* side) and slow (0.183 V), band 28 at code 253 at fast (0.184 V).
.csparam least_band={vdd > 1.55 ? 28 : 24}
.csparam least_code={vdd > 1.55 ? 253 : 1}
.csparam least_period={vdd < 1.45 ? 640p : vdd > 1.55 ? 290p : 470p}

* The ring starts by itself from the operating point, as on the chip, so the
* start-up stress on the divider is that of a real start.

.control
set num_threads=1

* sg13_lv devices, drain gate source bulk
set lv_drain = ( ib_div xdiv2.vbn xdiv2.vbn xdiv2.em_md xdiv2.em_mh xdiv2.em_sd xdiv2.em_sh )
set lv_gate = ( ib_div ib_div xdiv2.vbn xdiv2.gp xdiv2.gn xdiv2.gn xdiv2.gp )
set lv_source = ( vdda vdda zero zero zero zero zero )
set lv_bulk = ( vdda vdda zero zero zero zero zero )
set lv_drain = ( $lv_drain xcml2cmos.odummy xcml2cmos.odummy xcml2cmos.o1 xcml2cmos.o1 xcml2cmos.o2 )
set lv_gate = ( $lv_gate xcml2cmos.dummy xcml2cmos.dummy xcml2cmos.in xcml2cmos.in xcml2cmos.o1 )
set lv_source = ( $lv_source zero vddd zero vddd zero )
set lv_bulk = ( $lv_bulk zero vddd zero vddd zero )
set lv_drain = ( $lv_drain xcml2cmos.o2 xcml2cmos.o3 xcml2cmos.o3 ck ck )
set lv_gate = ( $lv_gate xcml2cmos.o1 xcml2cmos.o2 xcml2cmos.o2 xcml2cmos.o3 xcml2cmos.o3 )
set lv_source = ( $lv_source vddd zero vddd zero vddd )
set lv_bulk = ( $lv_bulk vddd zero vddd zero vddd )

* npn13G2 in div2, collector and emitter
set hbt_collector = ( xdiv2.mn xdiv2.mp xdiv2.mn xdiv2.mp d2n d2p d2n d2p )
set hbt_emitter = ( xdiv2.em_md xdiv2.em_md xdiv2.em_mh xdiv2.em_mh xdiv2.em_sd xdiv2.em_sd xdiv2.em_sh xdiv2.em_sh )

* points, top of the range, 3.2 GHz at typical and the least swing
set least_band_text = "$&least_band"
set least_code_text = "$&least_code"
set least_period_text = "$&least_period"
set point_names = ( fast nominal least )
set point_bands = ( 0 13 $least_band_text )
set point_codes = ( 253 128 $least_code_text )
set point_periods = ( 110p 250p $least_period_text )

let settle = 5n
let all_good = 1
let vce_all = 10
let lv_all = 0

let p = 1
while p <= 3
  set i = $&p
  set point = $point_names[$i]
  alterparam band = $point_bands[$i]
  alterparam dcode = $point_codes[$i]
  let period = $point_periods[$i]

  * 20 ring periods after the settling time, at least 12 ns
  let stop = settle + 12n
  if 24*period gt 12n
    let stop = settle + 24*period
  end
  let attempt = 0
  let repeat = 1

  * The period guess sets the step. A run that got fewer than 55 steps a ring
  * period is repeated once with the measured period.
  while repeat
    let maxstep = period/60
    reset
    tran 1p $&stop 0 $&maxstep
    let zero = 0*time
    let run_end = time[length(time)-1]
    let run_good = run_end gt 0.999*stop

    * ring, 20 periods
    let ring_diff = v(ckp) - v(ckn)
    let ring_start = -1
    let ring_end = -1
    meas tran ring_start when ring_diff=0 rise=1 td=$&settle
    meas tran ring_end when ring_diff=0 rise=21 td=$&settle
    let ring_good = run_good and (ring_start gt 0) and (ring_end gt ring_start)
    let ring_period = ring_good*(ring_end - ring_start)/20
    let f_ring = ring_good/(ring_period + 1e-15)
    let coarse = ring_good and (maxstep gt ring_period/55)
    let ring_high = 0
    let ring_low = 0
    meas tran ring_high max v(ckp) from=$&settle
    meas tran ring_low min v(ckp) from=$&settle
    let ring_swing = ring_high - ring_low

    * divider, 10 periods
    let div2_diff = v(d2p) - v(d2n)
    let div2_start = -1
    let div2_end = -1
    meas tran div2_start when div2_diff=0 rise=1 td=$&settle
    meas tran div2_end when div2_diff=0 rise=11 td=$&settle
    let div2_good = ring_good and (div2_start gt 0) and (div2_end gt div2_start)
    let f_div2 = div2_good*10/(div2_end - div2_start + 1e-15)
    let ratio = div2_good*f_ring/(f_div2 + 1e-3)

    * converter duty, 10 periods
    let vlogic = 0
    meas tran vlogic avg v(vddd) from=0 to=$&stop
    let vhalf = vlogic/2
    let ck_start = -1
    let ck_end = -1
    meas tran ck_start when v(ck)=$&vhalf rise=1 td=$&settle
    meas tran ck_end when v(ck)=$&vhalf rise=11 td=$&settle
    let duty_good = run_good and (vlogic gt 0) and (ck_start gt 0) and (ck_end gt ck_start)
    let high_time = 0
    let k = 1
    while k <= 10
      let ck_fall = -1
      meas tran ck_fall when v(ck)=$&vhalf fall=$&k td=$&ck_start
      let duty_good = duty_good and (ck_fall gt ck_start) and (ck_fall lt ck_end)
      let high_time = high_time + ck_fall
      let ck_rise = -1
      meas tran ck_rise when v(ck)=$&vhalf rise=$&k td=$&settle
      let duty_good = duty_good and (ck_rise gt 0)
      let high_time = high_time - ck_rise
      let k = k + 1
    end
    let duty = duty_good*100*high_time/(ck_end - ck_start + 1e-15)

    * least HBT collector-emitter voltage
    let vce_run = 10
    let k = 1
    while k <= $#hbt_collector
      set j = $&k
      let vce = vecmin(v($hbt_collector[$j]) - v($hbt_emitter[$j]))
      if vce lt vce_run
        let vce_run = vce
      end
      let k = k + 1
    end

    * sg13_lv terminal stress, every pair, bulk included
    let lv_run = 0
    let k = 1
    while k <= $#lv_drain
      set j = $&k
      let pair = vector(6)
      let pair[0] = vecmax(abs(v($lv_drain[$j]) - v($lv_gate[$j])))
      let pair[1] = vecmax(abs(v($lv_drain[$j]) - v($lv_source[$j])))
      let pair[2] = vecmax(abs(v($lv_drain[$j]) - v($lv_bulk[$j])))
      let pair[3] = vecmax(abs(v($lv_gate[$j]) - v($lv_source[$j])))
      let pair[4] = vecmax(abs(v($lv_gate[$j]) - v($lv_bulk[$j])))
      let pair[5] = vecmax(abs(v($lv_source[$j]) - v($lv_bulk[$j])))
      let device_max = vecmax(pair)
      if device_max gt lv_run
        let lv_run = device_max
      end
      let k = k + 1
    end

    set run_good_text = "$&run_good"
    set ring_good_text = "$&ring_good"
    set div2_good_text = "$&div2_good"
    set duty_good_text = "$&duty_good"
    set coarse_text = "$&coarse"
    set period_text = "$&ring_period"
    set f_ring_text = "$&f_ring"
    set swing_text = "$&ring_swing"
    set f_div2_text = "$&f_div2"
    set ratio_text = "$&ratio"
    set duty_text = "$&duty"
    set vce_text = "$&vce_run"
    set lv_text = "$&lv_run"
    setplot const
    destroy all
    let attempt = attempt + 1
    let repeat = $coarse_text and (attempt lt 2)
    if repeat
      let period = $period_text
    end
  end

  * figures of this point
  if $run_good_text
    let vce_point = $vce_text
    let lv_point = $lv_text
    if vce_point lt vce_all
      let vce_all = vce_point
    end
    if lv_point gt lv_all
      let lv_all = lv_point
    end
  else
    let all_good = 0
  end
  if $ring_good_text
    let f_ghz = $f_ring_text/1e9
    echo "f_ring_{$point}_ghz = $&f_ghz"
    echo "ring_swing_{$point}_v = $swing_text"
  end
  if $div2_good_text
    let f_ghz = $f_div2_text/1e9
    echo "f_div2_{$point}_ghz = $&f_ghz"
    echo "div2_ratio_{$point} = $ratio_text"
  end
  if $duty_good_text
    echo "ck_duty_pct_{$point} = $duty_text"
  end
  let p = p + 1
end

* figures over both points
* Vce and stress are taken over the whole of both runs, start-up included.
if all_good
  echo "hbt_vce_min_v = $&vce_all"
  echo "lv_stress_v = $&lv_all"
end
.endc
.end
