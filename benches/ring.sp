Ring tuning curves, every band at the least, middle and greatest DAC code

.param band=0 dcode=0 wire=1
* noopiter with the bandgap nodeset below: a mismatch sample found no operating point
.options method=trap rshunt=1e12 noopiter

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

* tail currents, sensed between the ring and its sinks
* The pump is left out: with pump_en low its standing source and sink cancel
* to about 3 uA a tail, and its drivers add a quarter to the run time.
xbandgap pd vbg vdda 0 bandgap
xbias pd vbg sink0 sink1 sink2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda 0 bias
xdac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac ib_pump sink0 sink1 sink2 tailr vdda vddd 0 dac
Rpump_ref vdda ib_pump 16k                 ; stands for the pump's reference diode, about 40 uA
Vsense0 tail0 sink0 0
Vsense1 tail1 sink1 0
Vsense2 tail2 sink2 0

* oscillator
xring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda 0 ring wire={wire}
xreplica tailr vpl ib_sw ib_amp vdda 0 replica

* next stages
xdiv2 ckp ckn d2p d2n ib_div vdda 0 div2
xcml2cmos d2p d2n ck vdda vddd 0 cml2cmos
xoutbuf bufp bufn en outp outn ib_buf vdda vddd 0 outbuf
Cloadp outp 0 50f
Cloadn outn 0 50f
Rload outp outn 2k

* The bandgap has a second, dead operating point, which one mismatch sample fell into.
.nodeset v(vbg)=0.81

* start-up kick
Ikick ckp 0 pulse(0 200u 20p 10p 10p 50p)

.control
set num_threads=1
let freq = vector(96)*0
let current = vector(96)*0
let swing = vector(96)*0
let failures = 0
let codes = vector(3)
let codes[0] = 0
let codes[1] = 128
let codes[2] = 255
let period = 200p
let b = 0
while b < 32
  let k = 0
  while k < 3
    let index = 3*b + k
    let code = codes[k]
    let stop = 1.2n + 10*period
    let maxstep = period/40
    alterparam band = $&b
    alterparam dcode = $&code
    reset
    tran 1p $&stop 0 $&maxstep

    * five periods after start-up
    let diff = v(ckp) - v(ckn)
    let sum = i(vsense0) + i(vsense1) + i(vsense2)
    let edge_start = 0
    let edge_end = 0
    let high = 0
    let low = 0
    let itail = 0
    meas tran edge_start when diff=0 rise=1 td=1.2n
    meas tran edge_end when diff=0 rise=6 td=1.2n
    let late = stop - 3*period
    meas tran high max v(ckp) from=$&late
    meas tran low min v(ckp) from=$&late
    meas tran itail avg sum from=1.2n
    * A start-up ring-down also crosses zero, so a point counts only with a
    * swing of 20 mV or more in its last three periods.
    let good = (edge_start gt 0) and (edge_end gt edge_start) and (high - low gt 0.02) and (itail gt 0)
    let value = good*5/(edge_end - edge_start + 1e-15)
    let amplitude = high - low
    let stage = itail/3
    set value_text = "$&value"
    set amplitude_text = "$&amplitude"
    set current_text = "$&stage"
    set good_text = "$&good"
    setplot const
    destroy all
    let freq[index] = $value_text
    let swing[index] = $amplitude_text
    let current[index] = $current_text
    if $good_text
      let period = 1/freq[index]
    else
      let failures = failures + 1
    end
    let k = k + 1
  end
  let b = b + 1
end

* figures
* A failed measure leaves a zero frequency, which the reduction refuses.
echo "meas_failures = $&failures"
let ma = current*1000
let c0 = ma[48]
let c1 = ma[49]
let c2 = ma[50]
echo "itail_c0_ma = $&c0"
echo "itail_c1_ma = $&c1"
echo "itail_c2_ma = $&c2"
let ghz = freq/1e9
let swing_mid = swing[49]
echo "swing_v = $&swing_mid"
let b = 0
while b < 32
  let fa = ghz[3*b]
  let fb = ghz[3*b+1]
  let fc = ghz[3*b+2]
  if b < 10
    set tag = "b0$&b"
  else
    set tag = "b$&b"
  end
  echo "f_{$tag}_c0_ghz = $&fa"
  echo "f_{$tag}_c1_ghz = $&fb"
  echo "f_{$tag}_c2_ghz = $&fc"
  let b = b + 1
end
.endc
.end
