core DAC bench, transfer, linearity and filter step

vdd vdda 0 {vdd}
vdl vddd 0 {vdd_logic}
vmd vdda vdda_d 0
vpd pd 0 0
xbg pd vbg vdda 0 bandgap
xbias pd vbg b0 b1 b2 br sw am dv bf dc pp vdda 0 bias

* bias tails and loads
vb0 b0 0 0.5
vb1 b1 0 0.5
vb2 b2 0 0.5
vbr br 0 0.5
xrsw vdda sw 0 rppd w=2u l=3.1u
xpam am am sam vdda sg13_lv_pmos w=4u l=0.5u ng=2
xram vdda sam 0 rppd w=0.5u l=10u
xpdv dv dv vdda vdda sg13_lv_pmos w=10u l=1u
xpbf bf bf vdda vdda sg13_lv_pmos w=10u l=1u

* pump sense diode takes ib_pump and idac_ref
vmpp ppj pp 0
vmir ppj iref 0
xps ppj ppj vdda vdda sg13_lv_pmos w=2u l=1u m=16

xdac d0 d1 d2 d3 d4 d5 d6 d7 dc iref t0 t1 t2 tr vdda_d vddd 0 dac
vt0 t0 0 0.5
vt1 t1 0 0.5
vt2 t2 0 0.5
vtr tr 0 0.5

* static code
vcode code 0 0
bc0 c0 0 v = {vdd_logic}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bc1 c1 0 v = {vdd_logic}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc2 c2 0 v = {vdd_logic}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc3 c3 0 v = {vdd_logic}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc4 c4 0 v = {vdd_logic}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc5 c5 0 v = {vdd_logic}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bc6 c6 0 v = {vdd_logic}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bc7 c7 0 v = {vdd_logic}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))

* bit drivers, a pair of kit inverters each
* From code 127 the steps go to 128 at 100 ns, then bit 7 alone falls at 500 ns.
vs0 s0 c0 pwl(0 0 100n 0 100.04n {-vdd_logic})
xi0a n0 s0 vddd 0 sg13g2_inv_1
xi0b d0 n0 vddd 0 sg13g2_inv_1
vs1 s1 c1 pwl(0 0 100n 0 100.04n {-vdd_logic})
xi1a n1 s1 vddd 0 sg13g2_inv_1
xi1b d1 n1 vddd 0 sg13g2_inv_1
vs2 s2 c2 pwl(0 0 100n 0 100.04n {-vdd_logic})
xi2a n2 s2 vddd 0 sg13g2_inv_1
xi2b d2 n2 vddd 0 sg13g2_inv_1
vs3 s3 c3 pwl(0 0 100n 0 100.04n {-vdd_logic})
xi3a n3 s3 vddd 0 sg13g2_inv_1
xi3b d3 n3 vddd 0 sg13g2_inv_1
vs4 s4 c4 pwl(0 0 100n 0 100.04n {-vdd_logic})
xi4a n4 s4 vddd 0 sg13g2_inv_1
xi4b d4 n4 vddd 0 sg13g2_inv_1
vs5 s5 c5 pwl(0 0 100n 0 100.04n {-vdd_logic})
xi5a n5 s5 vddd 0 sg13g2_inv_1
xi5b d5 n5 vddd 0 sg13g2_inv_1
vs6 s6 c6 pwl(0 0 100n 0 100.04n {-vdd_logic})
xi6a n6 s6 vddd 0 sg13g2_inv_1
xi6b d6 n6 vddd 0 sg13g2_inv_1
vs7 s7 c7 pwl(0 0 100n 0 100.04n {vdd_logic} 500n {vdd_logic} 500.04n 0)
xi7a n7 s7 vddd 0 sg13g2_inv_1
xi7b d7 n7 vddd 0 sg13g2_inv_1

* The operating point converges at every corner only with a shunt on every node.
.options method=trap rshunt=1e12

.control
set num_threads=1
define mx(a,b) (a+b+abs(a-b))/2
define mn(a,b) (a+b-abs(a-b))/2
define span(w1,w2,w3,w4) mx(mx(w1,w2),mx(w3,w4)) - mn(mn(w1,w2),mn(w3,w4))
let lv_stress = 0

* transfer at 0.5 V tails
dc vcode 0 255 1
let it = -i(vt0)*1e6
let itr = -i(vtr)*1e6
let iir = i(vmir)*1e6
let n = length(it)
echo transfer_codes = $&n
* A sweep that stops early gives no figures.
if n eq 256
  let lsb = (it[n-1]-it[0])/(n-1)
  let step = it[1,n-1] - it[0,n-2]
  let dnl = step/lsb - 1
  let codes = vector(n)
  let inl = (it - it[0] - codes*lsb)/lsb
  let x = it[0]
  echo i_code0_ua = $&x
  let x = it[128]
  echo i_code128_ua = $&x
  let x = it[n-1]
  echo i_code255_ua = $&x
  let x = it[n-1]-it[0]
  echo span_ua = $&x
  echo lsb_ua = $&lsb
  let x = vecmin(dnl)
  echo dnl_min_lsb = $&x
  let x = vecmax(dnl)
  echo dnl_max_lsb = $&x
  let x = vecmax(abs(inl))
  echo inl_max_lsb = $&x
  let x = vecmin(step)
  echo step_min_ua = $&x
  let x = (itr[n-1]-itr[0])/(it[n-1]-it[0])
  echo tailr_ratio = $&x
  let x = (iir[n-1]-iir[0])/(it[n-1]-it[0])
  echo idac_ref_ratio = $&x
  let x = it[128]-it[127]
  echo step_127_128_ua = $&x
  let x = i(vmd)[128]*v(vdda)[128]*1e6
  echo p_dac_mid_uw = $&x
  let x = (i(vmpp)[128]+i(vmir)[128])*1e6
  echo pump_sense_mid_ua = $&x
  let x = vecmin(step)
  if x gt 0
    echo monotonic = 1
  else
    echo monotonic = 0
  end
else
  echo "transfer sweep stopped after $&n of 256 codes"
end
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_d), v(dc), v(dc), v(xdac.s0))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_d), v(xdac.pu), v(dc), v(xdac.s1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.nu), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cellp), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell0), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell1), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell2), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell3), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell4), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell5), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell6), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell7), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(xdac.s2), v(xdac.collect), v(xdac.collect), v(vdda_d))))
let lv_stress = mx(lv_stress, vecmax(span(v(xdac.s3), v(xdac.po), v(xdac.collect), v(vdda_d))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.y), v(xdac.g1), v(xdac.sn1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.f), v(xdac.y), v(xdac.g1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.g1), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t0), v(xdac.gd), v(xdac.so0))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t1), v(xdac.gd), v(xdac.so1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t2), v(xdac.gd), v(xdac.so2))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(tr), v(xdac.gd), v(xdac.sor))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.ci), v(xdac.gd), v(xdac.soi))))

* headroom at 0.40 and 0.60 V tails
foreach vt 0.4 0.6
  alter vt0 dc=$vt
  alter vtr dc=$vt
  dc vcode 0 255 5
  let it = -i(vt0)*1e6
  let n = length(it)
  if n eq 52
    let x = it[n-1]
    echo i_code255_at_$vt = $&x
    let x = (it[n-1]-it[0])/(n-1)/5
    echo lsb_at_$vt = $&x
  else
    echo "sweep at $vt V stopped after $&n of 52 points"
  end
end
alter vt0 dc=0.5
alter vtr dc=0.5

* code steps
alter vcode dc=127
tran 20p 900n 60n
meas tran i_127 find i(vt0) at=99n
meas tran i_128 find i(vt0) at=499n
meas tran i_0 find i(vt0) at=899n
meas tran i_dip max i(vt0) from=100n to=499n
let x = (i_dip-i_127)*1e6
echo glitch_127_128_ua = $&x
let x = (i_127-i_128)*1e6
echo step_127_128_tran_ua = $&x
let i10 = i_128 + 0.1*(i_0-i_128)
let i63 = i_128 + 0.632*(i_0-i_128)
let i90 = i_128 + 0.9*(i_0-i_128)
meas tran t10 when i(vt0)=i10 cross=1 from=500n
meas tran t63 when i(vt0)=i63 cross=1 from=500n
meas tran t90 when i(vt0)=i90 cross=1 from=500n
let x = (t90-t10)*1e9
echo step_128_0_10_90_ns = $&x
let x = 1/(2*3.14159*(t63-500.02e-9))/1e6
echo filter_corner_mhz = $&x
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_d), v(dc), v(dc), v(xdac.s0))))
let lv_stress = mx(lv_stress, vecmax(span(v(vdda_d), v(xdac.pu), v(dc), v(xdac.s1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.nu), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cellp), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell0), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell1), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell2), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell3), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell4), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell5), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell6), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.cell7), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(v(xdac.s2), v(xdac.collect), v(xdac.collect), v(vdda_d))))
let lv_stress = mx(lv_stress, vecmax(span(v(xdac.s3), v(xdac.po), v(xdac.collect), v(vdda_d))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.y), v(xdac.g1), v(xdac.sn1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.f), v(xdac.y), v(xdac.g1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.g1), v(xdac.nu), 0*v(vdda))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t0), v(xdac.gd), v(xdac.so0))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t1), v(xdac.gd), v(xdac.so1))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(t2), v(xdac.gd), v(xdac.so2))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(tr), v(xdac.gd), v(xdac.sor))))
let lv_stress = mx(lv_stress, vecmax(span(0*v(vdda), v(xdac.ci), v(xdac.gd), v(xdac.soi))))
echo lv_stress_v = $&lv_stress
.endc

.end
