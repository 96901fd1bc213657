Ring tuning curves, every band at the least and greatest integral code

.param band=0 dcode=1
* No nodeset, noopiter or rshunt: with the present bandgap each of them makes the
* operating point fail in some of the mismatch samples.
* gshunt puts 1e-12 S from every node to ground, under 2 pA at the supply. Without
* it the plain operating point at ff, 1.575 V, -40 C, band 20, code 1, ends in NaN
* at a ring transistor and every stepping fails; with it each of the 16 run starts
* converges at tt, slow, fast and in the five tt mismatch samples.
.options method=trap gshunt=1e-12

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd_logic}

* static logic inputs
* The band sources give the first band of each run. The control section then
* moves the band with alter while the ring runs.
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
xring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda 0 ring
xreplica tailr vpl ib_sw ib_amp vdda 0 replica

* divide-by-2 input
* The ring sees only the divider's clock amplifier and the buffer's receiver, so
* these stand here for the two blocks, each with its bias, coupling caps and the
* gates behind them. The latches behind them, clocked at the ring's rate, took a
* fifth of the run time. With the whole blocks the ring reads 0.03% lower (bands
* 0 to 3 at typical).
Xdiv_diode ib_div ib_div vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2
Xdiv_mirror div_vbn ib_div vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2
Xdiv_tail_diode div_vbn div_vbn 0 0 sg13_lv_nmos w=1.25u l=0.13u
Xdiv_hold div_vbn 0 cap_cmim w=12u l=12u
Xdiv_tail div_em div_vbn 0 0 sg13_lv_nmos w=10u l=0.13u ng=8
Xdiv_ampp div_clkn ckp div_em 0 npn13G2 Nx=1
Xdiv_ampn div_clkp ckn div_em 0 npn13G2 Nx=1
Xdiv_loadp vdda div_clkp 0 rppd w=1u l=3.3u
Xdiv_loadn vdda div_clkn 0 rppd w=1u l=3.3u
Xdiv_wirep div_clkp 0 cparasitic c=3f
Xdiv_wiren div_clkn 0 cparasitic c=3f
Xdiv_couplep div_clkp div_gp cap_cmim w=5.4u l=5.4u
Xdiv_couplen div_clkn div_gn cap_cmim w=5.4u l=5.4u
Xdiv_gate_biasp div_vbn div_gp 0 rppd w=0.5u l=38u
Xdiv_gate_biasn div_vbn div_gn 0 rppd w=0.5u l=38u
Xdiv_gate_wirep div_gp 0 cparasitic c=4f
Xdiv_gate_wiren div_gn 0 cparasitic c=4f
Xdiv_latch1 0 div_gp 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
Xdiv_latch2 0 div_gn 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
Xdiv_latch3 0 div_gn 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
Xdiv_latch4 0 div_gp 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2

* output buffer input
Xbuf_diode ib_buf ib_buf vdda vdda sg13_hv_pmos w=28u l=0.45u ng=4
Xbuf_mirror buf_vbn ib_buf vdda vdda sg13_hv_pmos w=28u l=0.45u ng=4
Xbuf_clock_mirror buf_vclk ib_buf vdda vdda sg13_hv_pmos w=28u l=0.45u ng=4
Xbuf_tail_diode buf_vbn buf_vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Xbuf_hold buf_vbn 0 cap_cmim w=10u l=10u
Xbuf_replica buf_vclk buf_vclk buf_replica_source 0 sg13_lv_nmos w=4.5u l=0.13u
Xbuf_replica_source buf_replica_source 0 0 rppd w=0.5u l=11.4u
Xbuf_clock_hold buf_vclk 0 cap_cmim w=10u l=10u
Xbuf_loadp vdda buf_clkn 0 rppd w=2u l=2u
Xbuf_loadn vdda buf_clkp 0 rppd w=2u l=2u
Xbuf_receiverp buf_clkn bufp buf_em 0 npn13G2 Nx=1 le=0.9u
Xbuf_receivern buf_clkp bufn buf_em 0 npn13G2 Nx=1 le=0.9u
Xbuf_tail buf_em buf_vbn 0 0 sg13_lv_nmos w=80u l=0.5u ng=40
Xbuf_wirep buf_clkp 0 cparasitic c=38f
Xbuf_wiren buf_clkn 0 cparasitic c=38f
Xbuf_couplep buf_lowp buf_clkp cap_cmim w=22u l=22u
Xbuf_couplen buf_lown buf_clkn cap_cmim w=22u l=22u
Xbuf_gate_biasp buf_vclk buf_lowp 0 rppd w=0.5u l=20u
Xbuf_gate_biasn buf_vclk buf_lown 0 rppd w=0.5u l=20u
Xbuf_low_wirep buf_lowp 0 cparasitic c=15f
Xbuf_low_wiren buf_lown 0 cparasitic c=15f
Xbuf_latchesp 0 buf_lowp 0 0 sg13_lv_nmos w=6u l=0.13u m=5
Xbuf_latchesn 0 buf_lown 0 0 sg13_lv_nmos w=6u l=0.13u m=5
Xbuf_outputp 0 buf_lowp 0 0 sg13_lv_nmos w=60u l=0.13u ng=6
Xbuf_outputn 0 buf_lown 0 0 sg13_lv_nmos w=60u l=0.13u ng=6

* start near the limit cycle
* Every stage starts with 0.1 V across its inputs, so the ring runs at full swing
* within a period and each tail starts at its running level. A start from a true
* snapshot of the cycle steps the tails, and the step kicks the DAC's filtered gate
* through the output devices, which then takes some 70 ns to recover (0.7% in f).
* A 0.3 mA differential kick on the first stage, released at 1 ps, read the first
* point 1.3% high with the tails 1.6% above their running level.
* The six nodes are pulled to the levels below through 5 Ohm, which lets go over
* the first picosecond, and sit within 7 mV of them in the operating point. An .ic
* pinned them instead. With base and collector of every ring transistor pinned,
* gmin stepping failed with NaN in the transistors' self-heating, and with ff
* devices and wcs passives no operating point was found.
Vstart start 0 pwl(0 1 1p 0)
Bstart1 ckp 0 i = 0.2*(v(ckp) - ({vdd}-0.1))*v(start)
Bstart2 ckn 0 i = 0.2*(v(ckn) - ({vdd}-0.2))*v(start)
Bstart3 bufp 0 i = 0.2*(v(bufp) - ({vdd}-0.1))*v(start)
Bstart4 bufn 0 i = 0.2*(v(bufn) - ({vdd}-0.2))*v(start)
Bstart5 xring.ring3p 0 i = 0.2*(v(xring.ring3p) - ({vdd}-0.2))*v(start)
Bstart6 xring.ring3n 0 i = 0.2*(v(xring.ring3n) - ({vdd}-0.1))*v(start)

* logic level for the band bits
.csparam logic={vdd_logic}

* first period guess, band 0 at code 253 less 5%, told apart by the supply
.csparam first_period={vdd > 1.55 ? 113p : vdd < 1.45 ? 214p : 155p}

.control
set num_threads=1
save v(ckp) v(ckn) v(bufp) v(bufn) i(vsense0) i(vsense1) i(vsense2)

* points
* Every band is read at the least and greatest codes that the modulator can set,
* 1 and 253. A run holds one code and four adjacent bands, and the band moves to
* the next once a point is read, so only the first point of a run starts the ring.
* Loop state lives in the const plot and is handed back from each run as text.
let codes = vector(2)
let codes[0] = 253
let codes[1] = 1
let group = 4
let failures = 0

* time step and run length
* A run steps at a fiftieth of the period of the point before it, the shortest
* period that the run will meet. A point is read once five periods are steady
* within 2% with ten more behind them, and fails after 68 periods.
let guess = first_period
let lead = first_period
let most = 68

let k = 0
while k lt 2
  let code = codes[k]
  if code eq 1
    set ctag = "c0"
    let guess = lead
  else
    set ctag = "c1"
  end
  let first = 0
  while first lt 32
    let attempt = 0
    let done = 0
    while (done eq 0) & (attempt lt 3)
      let attempt = attempt + 1
      alterparam band = $&first
      alterparam dcode = $&code
      reset
      let maxstep = guess/50
      let bound = group*most*guess*1.5
      let b = first
      let expected = guess
      let begin = 0
      let next = 17*expected
      delete all
      stop when time > $&next
      tran 1p $&bound 0 $&maxstep
      let redo = 0
      let move = 0
      while b lt first + group

        * rising zero crossings of stage 1 since the band was set
        let diff = v(ckp) - v(ckn)
        let cross = vector(100)*0
        let count = 0
        let found = 1
        while found
          let n = count + 1
          let edge = -1
          meas tran edge when diff=0 rise=$&n from=$&begin
          if edge gt begin
            let cross[count] = edge
            let count = count + 1
          else
            let found = 0
          end
          if count ge 100
            let found = 0
          end
        end

        * peak-to-peak of each whole period
        let amplitude = vector(100)*0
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

        let now = time[length(time)-1]
        let measured = expected
        if count gt 2
          let measured = (cross[count-1] - cross[0])/(count - 1)
        end
        let spent = (now - begin)/measured

        if start ge 0
          let from = cross[start]
          let to = cross[start+10]
          let measured = (to - from)/10

          * fewer than 45 steps a period: the run is repeated at this period
          if measured lt 45*maxstep
            let guess = measured
            let redo = 1
            let b = first + group
          else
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
            if b lt 10
              set tag = "b0$&b"
            else
              set tag = "b$&b"
            end
            let ghz = 1e-9/measured
            let ma = 1000*(itail0 + itail1 + itail2)/3
            let least = vecmin(sides)
            echo "f_{$tag}_{$ctag}_ghz = $&ghz"
            echo "i_{$tag}_{$ctag}_ma = $&ma"
            echo "swing_{$tag}_{$ctag}_v = $&least"
            echo "settle_{$tag}_{$ctag}_periods = $&start"
            let guess = measured
            if b eq 0
              let lead = measured
            end
            let move = 1
          end
        else
          if (spent lt most) & (now lt 0.999*bound)
            let next = now + 4*measured
            delete all
            stop when time > $&next
            resume
          else
            let failures = failures + 1
            echo "point failed: band $&b code $&code"
            let move = 1
          end
        end

        * next band, switched while the ring runs
        if move
          let move = 0
          let b = b + 1
          if b lt first + group
            let level = logic*(b%2)
            alter vb0 dc = $&level
            let level = logic*(floor(b/2)%2)
            alter vb1 dc = $&level
            let level = logic*(floor(b/4)%2)
            alter vb2 dc = $&level
            let level = logic*(floor(b/8)%2)
            alter vb3 dc = $&level
            let level = logic*(floor(b/16)%2)
            alter vb4 dc = $&level
            let begin = now
            let expected = 1.05*measured
            let next = now + 16.3*expected
            delete all
            stop when time > $&next
            resume
          end
        end
      end
      delete all

      * back to the const plot
      set guess_text = "$&guess"
      set lead_text = "$&lead"
      set failures_text = "$&failures"
      set redo_text = "$&redo"
      setplot const
      destroy all
      let guess = $guess_text
      let lead = $lead_text
      let failures = $failures_text
      if $redo_text eq 0
        let done = 1
      end
    end
    if done eq 0
      let failures = failures + group
      echo "run failed: bands from $&first, code $&code"
    end
    let first = first + group
  end
  let k = k + 1
end

echo
echo "point_failures = $&failures"

* CPU time of this ngspice, read from /proc by its child
shell python3 -c "import os; name = lambda q: open('/proc/%d/comm' % q).read().strip(); parent = lambda q: int(open('/proc/%d/stat' % q).read().split()[3]); p = os.getppid(); p = p if name(p).startswith('ngspice') else parent(p); s = open('/proc/%d/stat' % p).read().split(); print(); print('cpu_minutes', chr(61), '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
