Ring tuning curves, every band at the least and greatest integral code

.param band=0 dcode=1 wire=1
* No nodeset, noopiter or rshunt: with the present bandgap each of them makes the
* operating point fail in some of the mismatch samples.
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
* The converter behind the divide-by-2 stands here as its input, the coupling cap in
* series with the first stage. Its rail-to-rail edges cost a fifth of the run time,
* and the ring sees only the divider's input pair.
xdiv2 ckp ckn d2p d2n ib_div vdda 0 div2
Xconvertp d2p 0 cap_cmim w=3.3u l=3.3u     ; about 17 fF
Xconvertn d2n 0 cap_cmim w=3.3u l=3.3u
xoutbuf bufp bufn en outp outn ib_buf vdda vddd 0 outbuf
Cloadp outp 0 50f
Cloadn outn 0 50f
Rload outp outn 2k

* start near the limit cycle
* Every stage starts with 0.1 V across its inputs, so the ring runs at full swing
* within a period and each tail starts at its running level. A start from a true
* snapshot of the cycle steps the tails, and the step kicks the DAC's filtered gate
* through the output devices, which then takes some 70 ns to recover (0.7% in f).
.ic v(ckp)={vdd-0.1} v(ckn)={vdd-0.2} v(bufp)={vdd-0.1} v(bufn)={vdd-0.2}
+ v(xring.ring3p)={vdd-0.2} v(xring.ring3n)={vdd-0.1}

.control
set num_threads=1
save v(ckp) v(ckn) v(bufp) v(bufn) i(vsense0) i(vsense1) i(vsense2)

* points, bands 0 to 31 at the integral word's limits
* The modulator holds the word between codes 1 and 253, so those are the least and
* greatest codes that the loop can set.
let codes = vector(2)
let codes[0] = 1
let codes[1] = 253
let points = 64
let freq = vector(points)*0
let current = vector(points)*0
let swing = vector(points)*0
let periods = vector(points)*0
let failures = 0

* run length
* A point runs 17 periods of its guess: about two to settle from the initial
* condition, five to show a steady amplitude and ten to measure. Each guess is
* the period that the same code gave in the band before. A point fails when it
* is not steady within 68 periods or four runs.
let guess = vector(2)
let guess[0] = 150p
let guess[1] = 150p
let most = 68

let b = 0
while b lt 32
  let k = 0
  while k lt 2
    let index = 2*b + k
    let code = codes[k]
    alterparam band = $&b
    alterparam dcode = $&code
    let length = 17
    let attempt = 0
    let good = 0
    while (good eq 0) & (attempt lt 4)
      let attempt = attempt + 1
      let period = guess[k]
      let stop = length*period
      let maxstep = period/50
      reset
      tran 1p $&stop 0 $&maxstep

      * rising zero crossings of stage 1
      let diff = v(ckp) - v(ckn)
      let cross = vector(80)*0
      let count = 0
      let found = 1
      while found
        let n = count + 1
        let edge = -1
        meas tran edge when diff=0 rise=$&n
        if edge gt 0
          let cross[count] = edge
          let count = count + 1
        else
          let found = 0
        end
        if count ge 80
          let found = 0
        end
      end

      * peak-to-peak of each whole period
      let amplitude = vector(80)*0
      let j = 0
      while j lt count - 1
        let from = cross[j]
        let to = cross[j+1]
        meas tran top max diff from=$&from to=$&to
        meas tran bottom min diff from=$&from to=$&to
        let amplitude[j] = top - bottom
        let j = j + 1
      end

      * first five steady periods with ten more behind them
      let start = -1
      let j = 0
      while (j + 15 lt count) & (start lt 0)
        let window = amplitude[j,j+4]
        if vecmax(window) - vecmin(window) le 0.02*mean(window)
          let start = j + 5
        end
        let j = j + 1
      end

      * measured window, ten periods
      let measured = period
      if count gt 2
        let measured = (cross[count-1] - cross[0])/(count - 1)
      end
      let fine = 0
      if start ge 0
        let from = cross[start]
        let to = cross[start+10]
        let measured = (to - from)/10
        let fine = measured gt 45*maxstep
        meas tran itail0 avg i(vsense0) from=$&from to=$&to
        meas tran itail1 avg i(vsense1) from=$&from to=$&to
        meas tran itail2 avg i(vsense2) from=$&from to=$&to
        meas tran ckp_high max v(ckp) from=$&from to=$&to
        meas tran ckp_low min v(ckp) from=$&from to=$&to
        meas tran ckn_high max v(ckn) from=$&from to=$&to
        meas tran ckn_low min v(ckn) from=$&from to=$&to
        meas tran bufp_high max v(bufp) from=$&from to=$&to
        meas tran bufp_low min v(bufp) from=$&from to=$&to
        meas tran bufn_high max v(bufn) from=$&from to=$&to
        meas tran bufn_low min v(bufn) from=$&from to=$&to
        let sides = vector(4)
        let sides[0] = ckp_high - ckp_low
        let sides[1] = ckn_high - ckn_low
        let sides[2] = bufp_high - bufp_low
        let sides[3] = bufn_high - bufn_low
        let least = vecmin(sides)
        let stage = (itail0 + itail1 + itail2)/3
        set current_text = "$&stage"
        set swing_text = "$&least"
        set start_text = "$&start"
      end

      * A run too short for five steady periods and ten more gets twice the
      * periods, and a run with fewer than 45 steps a period is repeated.
      let longer = (start lt 0) & (count gt length - 4)
      let dead = count lt 3
      set value_text = "$&measured"
      set good_text = "$&fine"
      set longer_text = "$&longer"
      set dead_text = "$&dead"
      setplot const
      destroy all

      let guess[k] = $value_text
      if $good_text
        let freq[index] = 1/guess[k]
        let current[index] = $current_text
        let swing[index] = $swing_text
        let periods[index] = $start_text
        let good = 1
      end
      if $longer_text
        let length = 2*length
      end
      if (length gt most) | $dead_text
        let attempt = 4
      end
    end
    if good eq 0
      let failures = failures + 1
      echo "point failed: band $&b code $&code"
    end
    let k = k + 1
  end
  let b = b + 1
end

* figures
echo
echo "point_failures = $&failures"
let b = 0
while b lt 32
  if b lt 10
    set tag = "b0$&b"
  else
    set tag = "b$&b"
  end
  let k = 0
  while k lt 2
    set ctag = "c$&k"
    let index = 2*b + k
    let ghz = freq[index]/1e9
    let ma = current[index]*1000
    let volts = swing[index]
    let settle = periods[index]
    echo "f_{$tag}_{$ctag}_ghz = $&ghz"
    echo "i_{$tag}_{$ctag}_ma = $&ma"
    echo "swing_{$tag}_{$ctag}_v = $&volts"
    echo "settle_{$tag}_{$ctag}_periods = $&settle"
    let k = k + 1
  end
  let b = b + 1
end

* CPU time of this ngspice, read from /proc by its child
shell python3 -c "import os; name = lambda q: open('/proc/%d/comm' % q).read().strip(); parent = lambda q: int(open('/proc/%d/stat' % q).read().split()[3]); p = os.getppid(); p = p if name(p).startswith('ngspice') else parent(p); s = open('/proc/%d/stat' % p).read().split(); print(); print('cpu_minutes', chr(61), '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
