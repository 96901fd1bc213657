outbuf enable bench
.param period=312.5p top=0.06

* least settled swing of the ring, a side
* Ring bench on the extracted ring with the full-size replica, one run a corner:
* 0.171 V at tt, 0.161 V at slow and 0.177 V at fast.
.param swing={vdd < 1.45 ? 0.161 : vdd > 1.55 ? 0.177 : 0.171}
.param enable_period={16*period+period/20} enable_width={8*period}
.csparam clock_period={period} enable_cycle={16+1/20}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd_logic}
Vlogic vlogic 0 {vdd_logic}

* bias block sink
Ibias ib_buf 0 50u

* ring clock, 100 ohm per side
* The ring runs near sinusoidal at 3.2 GHz, with the high level about 60 mV below
* vdda. The clock starts at its common mode, so the operating point leaves the
* coupling caps in the buffer balanced.
Vclockp sourcep 0 SIN({vdd-top-swing/2} {swing/2} {1/period} 0 0 0)
Vclockn sourcen 0 SIN({vdd-top-swing/2} {swing/2} {1/period} 0 0 180)
Rsourcep sourcep bufp 100
Rsourcen sourcen bufn 100

* enable from kit inverters
* The enable period is 16 clock periods and a twentieth, so 20 rising and 20 falling enable
* edges step across the clock period.
Venable enable_in 0 PULSE(0 {vdd_logic} 2n 50p 50p {enable_width} {enable_period})
Xdrive1 enable_mid enable_in vlogic 0 sg13g2_inv_1
Xdrive2 en enable_mid vlogic 0 sg13g2_inv_1

Xdut bufp bufn en outp outn ib_buf vdda vddd 0 outbuf

* next stage, 50 fF a side and 2k across
Xloadp outp 0 cap_cmim w=5.77u l=5.77u
Xloadn outn 0 cap_cmim w=5.77u l=5.77u
Xload outp outn 0 rppd w=1u l=7.4u

.options method=trap
.tran 1p {2n+20*enable_period} 0 5p

.control
set num_threads=1
save v(outp) v(outn) v(vdda) v(vddd) i(vdda) i(vddd)
run
meas tran supply_a avg i(vdda) from=1n
meas tran logic_a avg i(vddd) from=1n
let power_mw = -1000 * (supply_a * v(vdda)[0] + logic_a * v(vddd)[0])
set power = "$&power_mw"

* uniform 1 ps grid
linearize v(outp) v(outn)
let period = clock_period
let step = time[1] - time[0]
let first = ceil(1n / step)
let dif = v(outp)[first, length(time) - 1] - v(outn)[first, length(time) - 1]
let n = length(dif)
let before = dif[0, n - 2]
let after = dif[1, n - 1]
let change = ((before le 0) & (after gt 0)) | ((before gt 0) & (after le 0))
let frac = change * before / (before - after + 1 - change)

* shortest run between two crossings
* Crossing pairs are searched at growing index distance. The first distance that holds a pair
* gives the shortest pulse to one step, and that distance and the next refine it.
let edges = mean(change) * length(change)
let shift = 1
let found = 0
while (found eq 0) & (shift < n - 2)
  let pairs = change[0, n - 2 - shift] * change[shift, n - 2]
  if vecmax(pairs) > 0
    let found = 1
  else
    let shift = shift + 1
  end
end
let shortest = 1
let trial = shift
while trial <= shift + 1
  let pairs = change[0, n - 2 - trial] * change[trial, n - 2]
  let width = trial + frac[trial, n - 2] - frac[0, n - 2 - trial]
  let candidate = vecmin(width * pairs + 1e9 * (1 - pairs)) * step
  if candidate < shortest
    let shortest = candidate
  end
  let trial = trial + 1
end
let min_pulse_pct = 100 * shortest / period
if (found eq 0) | (edges < 200)
  let min_pulse_pct = 0
end

* duty and swing inside the enabled windows
let cycle = (time - 2n) / (enable_cycle * period)
let phase = cycle - floor(cycle)
let window = (time gt 2n) & (phase ge 5 / enable_cycle) & (phase lt 9 / enable_cycle)
let duty_pct = 100 * mean((v(outp) gt v(outn)) * window) / mean(window)
let swing_v = vecmax(v(outp) * window) - vecmin(v(outp) + 10 * (1 - window))

echo "min_pulse_pct = $&min_pulse_pct"
echo "duty_pct = $&duty_pct"
echo "swing_v = $&swing_v"
echo "power_mw = $power"
echo "edges = $&edges"

* CPU time of this ngspice, read from /proc by its child
shell python3 -c "import os; name = lambda q: open('/proc/%d/comm' % q).read().strip(); parent = lambda q: int(open('/proc/%d/stat' % q).read().split()[3]); p = os.getppid(); p = p if name(p).startswith('ngspice') else parent(p); s = open('/proc/%d/stat' % p).read().split(); print(); print('cpu_minutes', chr(61), '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
