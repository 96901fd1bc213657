Ring alone at the top band and the greatest DAC code, its outputs loaded as by the divider and buffer

.include $ROOT/circuits/replica.spice
.options method=trap

* supplies
Vdda vdda 0 {vdd}

* band bits low, band 0 is the fastest
Vband band 0 0
Rb0 band b0 100
Rb1 band b1 100
Rb2 band b2 100
Rb3 band b3 100
Rb4 band b4 100

* tail currents at the greatest code
* Each tail takes the bias sink of 1.625 mA and the DAC's 32-LSB pedestal plus code 253,
* the modulator's greatest, at 2.35 uA a code (bias and DAC schematics), so 2.295 mA.
* The sinks are ideal because this bench judges the drawn ring alone at a set current.
.param itail={1.625m + (32 + 253)*2.35u}
Itail0 tail0 0 {itail}
Itail1 tail1 0 {itail}
Itail2 tail2 0 {itail}
Itailr tailr 0 {itail/4}

* sink drain capacitance
* Copies of the bias and DAC output devices, held off, give each tail the capacitance that
* its sinks give it in the PLL. With bare ideal sinks the ring ran 16% slower (tt, schematic).
Xbias_sink0 tail0 0 0 0 sg13_lv_nmos w=370u l=0.5u ng=74
Xbias_sink1 tail1 0 0 0 sg13_lv_nmos w=370u l=0.5u ng=74
Xbias_sink2 tail2 0 0 0 sg13_lv_nmos w=370u l=0.5u ng=74
Xbias_sinkr tailr 0 0 0 sg13_lv_nmos w=92.5u l=0.5u ng=18
Xdac_out0 tail0 0 0 0 sg13_lv_nmos w=192u l=0.5u ng=48
Xdac_out1 tail1 0 0 0 sg13_lv_nmos w=192u l=0.5u ng=48
Xdac_out2 tail2 0 0 0 sg13_lv_nmos w=192u l=0.5u ng=48
Xdac_outr tailr 0 0 0 sg13_lv_nmos w=48u l=0.5u ng=12
Xsink_wire0 tail0 0 cparasitic c=40f
Xsink_wire1 tail1 0 cparasitic c=40f
Xsink_wire2 tail2 0 cparasitic c=40f
Xsink_wirer tailr 0 cparasitic c=40f

* reference currents of the replica, divider and buffer
* Design values, as for the tails. The replica's swing reference then follows the rppd
* corner where the bias would move the currents instead, so the ring keeps its 1/(R C).
Isw ib_sw 0 100u
Iamp ib_amp 0 50u
Idiv ib_div 0 50u
Ibuf ib_buf 0 50u

* oscillator
xring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda 0 ring
xreplica tailr vpl ib_sw ib_amp vdda 0 replica

* divide-by-2 input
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

* start with 0.1 V across two stages
* Only ports are set, because the extraction need not keep the inner net names.
.ic v(ckp)={vdd-0.1} v(ckn)={vdd-0.2} v(bufp)={vdd-0.1} v(bufn)={vdd-0.2}

.control
set num_threads=1
save v(ckp) v(ckn) v(bufp) v(bufn) v(vpl)

* 2 ps steps give 50 a period up to 10 GHz, and 14 ns holds 24 periods after
* the first 4 ns down to 2.4 GHz
tran 1p 14n 0 2p

* rising zero crossings 0, 10 and 20 after the start-up
let diff = v(ckp) - v(ckn)
let first = -1
let middle = -1
let last = -1
meas tran first when diff=0 rise=1 from=4n
meas tran middle when diff=0 rise=11 from=4n
meas tran last when diff=0 rise=21 from=4n

* amplitude of each half, which a dying ring fails
let early = -1
let late = -1
let steady = 0
if (first gt 4e-9) & (middle gt first) & (last gt middle)
  meas tran early_top max diff from=$&first to=$&middle
  meas tran early_bottom min diff from=$&first to=$&middle
  meas tran late_top max diff from=$&middle to=$&last
  meas tran late_bottom min diff from=$&middle to=$&last
  let early = early_top - early_bottom
  let late = late_top - late_bottom
  if (late gt 0.1) & (abs(late - early) le 0.02*late)
    let steady = 1
  end
end

if steady
  let ghz = 20e-9/(last - first)
  meas tran vpl_v avg v(vpl) from=$&first to=$&last
  echo "f_high_ghz = $&ghz"
  echo "swing_diff_v = $&late"
  echo "vpl_v = $&vpl_v"
else
  echo "no steady oscillation from 4 ns: crossings $&first $&middle $&last s, amplitude $&early then $&late V"
end
.endc
.end
