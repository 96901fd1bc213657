Feedback divider chain, CML divide-by-2 to fb

.param fghz=3.2 r0v=0 r1v=0
* single-ended peak amplitude, half the least settled ring swing (0.161 V a side at slow)
.param amp=0.08
.param fin={fghz*1e9}
.param vcm={vdd-amp}
.options method=trap

* ring stand-in behind 100 Ohm
Vckp srcp 0 sin({vcm} {amp} {fin} 0 0 0)
Vckn srcn 0 sin({vcm} {amp} {fin} 0 0 180)
Rckp srcp ckp 100
Rckn srcn ckn 100

* one supply source a block for power
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd_logic}
Vdiv2 vdda_div2 0 {vdd}
Vconva vdda_conv 0 {vdd}
Vconvd vddd_conv 0 {vdd_logic}
Vpre vddd_pre 0 {vdd_logic}
Vsw vddd_sw 0 {vdd_logic}

* bias block stand-in, 50 uA sink
Ibias ib_div 0 50u

* ratio select
Vr0 r0 0 {r0v*vdd_logic}
Vr1 r1 0 {r1v*vdd_logic}

* chain
xdiv2 ckp ckn d2p d2n ib_div vdda_div2 0 div2
xcml2cmos d2p d2n ck vdda_conv vddd_conv 0 cml2cmos
xprescaler ck mc pck vddd_pre 0 prescaler
xswallow pck r0 r1 mc fb vddd_sw 0 swallow

* fb load, one flop for the PFD, BBPD and logic clock pins and their wiring
xload fbq fbqb fb d_load vddd vddd 0 sg13g2_dfrbp_1
Vload d_load 0 0
xwfb fb 0 cparasitic c=30f

.control
set num_threads=1
set lv_div2 = 0
set lv_cml2cmos = 0
set lv_prescaler = 0
set lv_swallow = 0
set vce_all = 10

* sg13_lv terminal pairs
* Every pair of terminals of every sg13_lv device in the four blocks, kit
* cells included, with the block it belongs to (0 div2, 1 cml2cmos,
* 2 prescaler, 3 swallow) and vss as zero. The lists are taken from the
* flattened netlists and must be made again when a block changes. A node
* that no longer exists stops the run.
set pair_hi = ( ib_div ib_div vdda_div2 xdiv2.vbn xdiv2.em_amp )
set pair_lo = ( vdda_div2 xdiv2.vbn xdiv2.vbn zero xdiv2.vbn )
set pair_block = ( 0 0 0 0 0 )
set pair_hi = ( $pair_hi xdiv2.em_amp xdiv2.em_md xdiv2.em_md xdiv2.gp xdiv2.em_mh )
set pair_lo = ( $pair_lo zero xdiv2.gp zero zero xdiv2.gn )
set pair_block = ( $pair_block 0 0 0 0 0 )
set pair_hi = ( $pair_hi xdiv2.em_mh xdiv2.gn xdiv2.em_sd xdiv2.em_sd xdiv2.em_sh )
set pair_lo = ( $pair_lo zero zero xdiv2.gn zero xdiv2.gp )
set pair_block = ( $pair_block 0 0 0 0 0 )
set pair_hi = ( $pair_hi xdiv2.em_sh xcml2cmos.dummy xcml2cmos.odummy xcml2cmos.dummy vddd_conv )
set pair_lo = ( $pair_lo zero xcml2cmos.odummy zero zero xcml2cmos.odummy )
set pair_block = ( $pair_block 0 1 1 1 1 )
set pair_hi = ( $pair_hi vddd_conv xcml2cmos.in xcml2cmos.o1 xcml2cmos.in vddd_conv )
set pair_lo = ( $pair_lo xcml2cmos.dummy xcml2cmos.o1 zero zero xcml2cmos.o1 )
set pair_block = ( $pair_block 1 1 1 1 1 )
set pair_hi = ( $pair_hi vddd_conv xcml2cmos.o1 xcml2cmos.o2 vddd_conv xcml2cmos.o2 )
set pair_lo = ( $pair_lo xcml2cmos.in xcml2cmos.o2 zero xcml2cmos.o2 xcml2cmos.o3 )
set pair_block = ( $pair_block 1 1 1 1 1 )
set pair_hi = ( $pair_hi xcml2cmos.o3 vddd_conv ck ck ck )
set pair_lo = ( $pair_lo zero xcml2cmos.o3 xcml2cmos.o3 zero vddd_conv )
set pair_block = ( $pair_block 1 1 1 1 1 )
set pair_hi = ( $pair_hi ck vddd_pre ck xprescaler.q1 xprescaler.s0 )
set pair_lo = ( $pair_lo xprescaler.s0 xprescaler.s0 vddd_pre xprescaler.s1 xprescaler.s1 )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi vddd_pre xprescaler.q1 vddd_pre xprescaler.a1 xprescaler.a1 )
set pair_lo = ( $pair_lo xprescaler.s1 xprescaler.s0 xprescaler.q1 xprescaler.q2b xprescaler.s1 )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi vddd_pre xprescaler.q2b vddd_pre mc mc )
set pair_lo = ( $pair_lo xprescaler.a1 xprescaler.s1 xprescaler.q2b xprescaler.a1 xprescaler.s1 )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi mc xprescaler.a1 xprescaler.a1 xprescaler.q1 xprescaler.a1 )
set pair_lo = ( $pair_lo vddd_pre xprescaler.q1 zero zero xprescaler.t1 )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi xprescaler.q2b xprescaler.q2b xprescaler.t1 mc mc )
set pair_lo = ( $pair_lo xprescaler.t1 zero zero xprescaler.t1 zero )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi ck vddd_pre xprescaler.a1 xprescaler.b1 xprescaler.b1 )
set pair_lo = ( $pair_lo xprescaler.b1 xprescaler.b1 xprescaler.b1 xprescaler.t2 zero )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi xprescaler.a1 xprescaler.t2 ck ck xprescaler.b1 )
set pair_lo = ( $pair_lo xprescaler.t2 zero xprescaler.t2 zero xprescaler.q1 )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi xprescaler.q1 xprescaler.b1 xprescaler.t3 ck ck )
set pair_lo = ( $pair_lo xprescaler.t3 xprescaler.t3 zero xprescaler.t3 xprescaler.s3 )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi vddd_pre xprescaler.a2 xprescaler.a2 vddd_pre xprescaler.q1 )
set pair_lo = ( $pair_lo xprescaler.s3 xprescaler.q1 xprescaler.s3 xprescaler.a2 xprescaler.s3 )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi xprescaler.a2 ck vddd_pre xprescaler.a2 xprescaler.b2 )
set pair_lo = ( $pair_lo zero xprescaler.b2 xprescaler.b2 xprescaler.b2 xprescaler.t4 )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi xprescaler.b2 xprescaler.a2 xprescaler.t4 ck xprescaler.b2 )
set pair_lo = ( $pair_lo zero xprescaler.t4 zero xprescaler.t4 xprescaler.q2 )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi vddd_pre xprescaler.q2 xprescaler.q2 xprescaler.b2 xprescaler.t5 )
set pair_lo = ( $pair_lo xprescaler.q2 xprescaler.t5 zero xprescaler.t5 zero )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi ck xprescaler.q2 xprescaler.pckb vddd_pre xprescaler.pckb )
set pair_lo = ( $pair_lo xprescaler.t5 xprescaler.q2b xprescaler.q1 xprescaler.pckb zero )
set pair_block = ( $pair_block 2 2 2 2 2 )
set pair_hi = ( $pair_hi pck pck pck pck xswallow.f0_ckb )
set pair_lo = ( $pair_lo xprescaler.pckb vddd_pre zero xswallow.f0_ckb zero )
set pair_block = ( $pair_block 2 2 2 3 3 )
set pair_hi = ( $pair_hi pck vddd_sw pck xswallow.f0_ckb xswallow.f0_cki )
set pair_lo = ( $pair_lo zero xswallow.f0_ckb vddd_sw xswallow.f0_cki zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.d0 xswallow.d0 xswallow.d0 xswallow.f0_ckb )
set pair_lo = ( $pair_lo xswallow.f0_cki xswallow.f0_ckb xswallow.f0_m zero xswallow.f0_m )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f0_m xswallow.d0 vddd_sw xswallow.f0_cki vddd_sw )
set pair_lo = ( $pair_lo zero xswallow.f0_cki xswallow.d0 xswallow.f0_m xswallow.f0_m )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f0_m xswallow.f0_mb vddd_sw xswallow.f0_mb xswallow.f0_mf )
set pair_lo = ( $pair_lo xswallow.f0_mb zero xswallow.f0_mb xswallow.f0_mf zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.f0_cki xswallow.f0_m xswallow.f0_ckb xswallow.f0_cki )
set pair_lo = ( $pair_lo xswallow.f0_mf xswallow.f0_mf xswallow.f0_mf xswallow.f0_mf xswallow.f0_mb )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f0_mb xswallow.f0_cki xswallow.f0_s xswallow.f0_ckb xswallow.f0_ckb )
set pair_lo = ( $pair_lo xswallow.f0_s xswallow.f0_s zero xswallow.f0_mb xswallow.f0_s )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.f0_s xswallow.q0 vddd_sw xswallow.q0 )
set pair_lo = ( $pair_lo xswallow.f0_s xswallow.q0 zero xswallow.q0 xswallow.q0_k )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.q0_k vddd_sw xswallow.f0_ckb xswallow.f0_s xswallow.f0_cki )
set pair_lo = ( $pair_lo zero xswallow.q0_k xswallow.q0_k xswallow.q0_k xswallow.q0_k )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi pck xswallow.f1_ckb vddd_sw xswallow.f1_ckb xswallow.f1_cki )
set pair_lo = ( $pair_lo xswallow.f1_ckb zero xswallow.f1_ckb xswallow.f1_cki zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.f1_ckb xswallow.f1_m xswallow.f1_ckb xswallow.f1_m )
set pair_lo = ( $pair_lo xswallow.f1_cki xswallow.q0 xswallow.q0 xswallow.f1_m zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f1_cki xswallow.f1_cki vddd_sw xswallow.f1_m xswallow.f1_mb )
set pair_lo = ( $pair_lo xswallow.q0 xswallow.f1_m xswallow.f1_m xswallow.f1_mb zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.f1_mb xswallow.f1_mf vddd_sw xswallow.f1_cki )
set pair_lo = ( $pair_lo xswallow.f1_mb xswallow.f1_mf zero xswallow.f1_mf xswallow.f1_mf )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f1_m xswallow.f1_ckb xswallow.f1_cki xswallow.f1_mb xswallow.f1_cki )
set pair_lo = ( $pair_lo xswallow.f1_mf xswallow.f1_mf xswallow.f1_mb xswallow.f1_s xswallow.f1_s )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f1_s xswallow.f1_ckb xswallow.f1_ckb vddd_sw xswallow.f1_s )
set pair_lo = ( $pair_lo zero xswallow.f1_mb xswallow.f1_s xswallow.f1_s xswallow.q1 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.q1 vddd_sw xswallow.q1 xswallow.q1_k vddd_sw )
set pair_lo = ( $pair_lo zero xswallow.q1 xswallow.q1_k zero xswallow.q1_k )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f1_ckb xswallow.f1_s xswallow.f1_cki pck xswallow.f2_ckb )
set pair_lo = ( $pair_lo xswallow.q1_k xswallow.q1_k xswallow.q1_k xswallow.f2_ckb zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.f2_ckb xswallow.f2_cki vddd_sw xswallow.f2_ckb )
set pair_lo = ( $pair_lo xswallow.f2_ckb xswallow.f2_cki zero xswallow.f2_cki xswallow.q1 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f2_m xswallow.f2_ckb xswallow.f2_m xswallow.f2_cki xswallow.f2_cki )
set pair_lo = ( $pair_lo xswallow.q1 xswallow.f2_m zero xswallow.q1 xswallow.f2_m )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.f2_m xswallow.f2_mb vddd_sw xswallow.f2_mb )
set pair_lo = ( $pair_lo xswallow.f2_m xswallow.f2_mb zero xswallow.f2_mb xswallow.f2_mf )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f2_mf vddd_sw xswallow.f2_cki xswallow.f2_m xswallow.f2_ckb )
set pair_lo = ( $pair_lo zero xswallow.f2_mf xswallow.f2_mf xswallow.f2_mf xswallow.f2_mf )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f2_cki xswallow.f2_mb xswallow.f2_cki xswallow.f2_s xswallow.f2_ckb )
set pair_lo = ( $pair_lo xswallow.f2_mb xswallow.f2_s xswallow.f2_s zero xswallow.f2_mb )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f2_ckb vddd_sw xswallow.f2_s xswallow.q2 vddd_sw )
set pair_lo = ( $pair_lo xswallow.f2_s xswallow.f2_s xswallow.q2 zero xswallow.q2 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.q2 xswallow.q2_k vddd_sw xswallow.f2_ckb xswallow.f2_s )
set pair_lo = ( $pair_lo xswallow.q2_k zero xswallow.q2_k xswallow.q2_k xswallow.q2_k )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f2_cki pck xswallow.f3_ckb vddd_sw xswallow.f3_ckb )
set pair_lo = ( $pair_lo xswallow.q2_k xswallow.f3_ckb zero xswallow.f3_ckb xswallow.f3_cki )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f3_cki vddd_sw xswallow.f3_ckb xswallow.f3_m xswallow.f3_ckb )
set pair_lo = ( $pair_lo zero xswallow.f3_cki xswallow.q2 xswallow.q2 xswallow.f3_m )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f3_m xswallow.f3_cki xswallow.f3_cki vddd_sw xswallow.f3_m )
set pair_lo = ( $pair_lo zero xswallow.q2 xswallow.f3_m xswallow.f3_m xswallow.f3_mb )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f3_mb vddd_sw xswallow.f3_mb xswallow.f3_mf vddd_sw )
set pair_lo = ( $pair_lo zero xswallow.f3_mb xswallow.f3_mf zero xswallow.f3_mf )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f3_cki xswallow.f3_m xswallow.f3_ckb xswallow.f3_cki xswallow.f3_mb )
set pair_lo = ( $pair_lo xswallow.f3_mf xswallow.f3_mf xswallow.f3_mf xswallow.f3_mb xswallow.f3_s )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f3_cki xswallow.f3_s xswallow.f3_ckb xswallow.f3_ckb vddd_sw )
set pair_lo = ( $pair_lo xswallow.f3_s zero xswallow.f3_mb xswallow.f3_s xswallow.f3_s )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f3_s xswallow.q3 vddd_sw xswallow.q3 xswallow.q3_k )
set pair_lo = ( $pair_lo xswallow.q3 zero xswallow.q3 xswallow.q3_k zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.f3_ckb xswallow.f3_s xswallow.f3_cki xswallow.d0 )
set pair_lo = ( $pair_lo xswallow.q3_k xswallow.q3_k xswallow.q3_k xswallow.q3_k xswallow.q2 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.d0 xswallow.d0 xswallow.g0_s vddd_sw xswallow.g0_s )
set pair_lo = ( $pair_lo xswallow.q3 xswallow.g0_s xswallow.q2 xswallow.g0_s xswallow.q3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.g0_s r0 xswallow.r0_b r0 vddd_sw )
set pair_lo = ( $pair_lo zero xswallow.r0_b zero zero xswallow.r0_b )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi r0 r1 xswallow.r1_b r1 vddd_sw )
set pair_lo = ( $pair_lo vddd_sw xswallow.r1_b zero zero xswallow.r1_b )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi r1 r1 xswallow.sel3 xswallow.r0_b xswallow.s3_s )
set pair_lo = ( $pair_lo vddd_sw xswallow.sel3 zero xswallow.sel3 xswallow.sel3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw r1 vddd_sw xswallow.r0_b xswallow.s3_s )
set pair_lo = ( $pair_lo xswallow.sel3 xswallow.s3_s xswallow.s3_s xswallow.s3_s zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.sel3 xswallow.sel3_b vddd_sw r1 xswallow.selz )
set pair_lo = ( $pair_lo xswallow.sel3_b zero xswallow.sel3_b xswallow.selz zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi r0 xswallow.selz vddd_sw r1 vddd_sw )
set pair_lo = ( $pair_lo xswallow.selz xswallow.sz_s xswallow.selz xswallow.sz_s xswallow.sz_s )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi r0 xswallow.sz_s xswallow.q3 xswallow.q3_b vddd_sw )
set pair_lo = ( $pair_lo xswallow.sz_s zero xswallow.q3_b zero xswallow.q3_b )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi r1 xswallow.msel r1 xswallow.msel xswallow.q1 )
set pair_lo = ( $pair_lo xswallow.q1 xswallow.q1 xswallow.msel zero xswallow.r1_b )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.msel vddd_sw xswallow.q3_b xswallow.msel xswallow.msel )
set pair_lo = ( $pair_lo xswallow.r1_b xswallow.msel xswallow.sel3 xswallow.q3_b xswallow.sel3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.q3_b xswallow.msel xswallow.msel xswallow.mc_next_b xswallow.mc_next_b )
set pair_lo = ( $pair_lo xswallow.sel3_b xswallow.sel3_b xswallow.selz xswallow.msel xswallow.mcn_s )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.mc_next_b xswallow.mcn_s xswallow.mcn_s xswallow.mcn_s vddd_sw )
set pair_lo = ( $pair_lo zero xswallow.msel zero xswallow.q2 xswallow.mc_next_b )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.mc_next_b vddd_sw xswallow.mc_next xswallow.mc_next vddd_sw )
set pair_lo = ( $pair_lo xswallow.q2 xswallow.mcn_s xswallow.mc_next_b zero xswallow.mc_next )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi pck xswallow.f4_ckb vddd_sw xswallow.f4_ckb xswallow.f4_cki )
set pair_lo = ( $pair_lo xswallow.f4_ckb zero xswallow.f4_ckb xswallow.f4_cki zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.f4_ckb xswallow.f4_m xswallow.f4_ckb xswallow.f4_m )
set pair_lo = ( $pair_lo xswallow.f4_cki xswallow.mc_next xswallow.mc_next xswallow.f4_m zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f4_cki xswallow.f4_cki vddd_sw xswallow.f4_m xswallow.f4_mb )
set pair_lo = ( $pair_lo xswallow.mc_next xswallow.f4_m xswallow.f4_m xswallow.f4_mb zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.f4_mb xswallow.f4_mf vddd_sw xswallow.f4_cki )
set pair_lo = ( $pair_lo xswallow.f4_mb xswallow.f4_mf zero xswallow.f4_mf xswallow.f4_mf )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f4_m xswallow.f4_ckb xswallow.f4_cki xswallow.f4_mb xswallow.f4_cki )
set pair_lo = ( $pair_lo xswallow.f4_mf xswallow.f4_mf xswallow.f4_mb xswallow.f4_s xswallow.f4_s )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f4_s xswallow.f4_ckb xswallow.f4_ckb vddd_sw mc )
set pair_lo = ( $pair_lo zero xswallow.f4_mb xswallow.f4_s xswallow.f4_s xswallow.f4_s )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi mc mc mc xswallow.mc_k vddd_sw )
set pair_lo = ( $pair_lo zero vddd_sw xswallow.mc_k zero xswallow.mc_k )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.f4_ckb xswallow.f4_s xswallow.f4_cki xswallow.fb_b xswallow.fb_b )
set pair_lo = ( $pair_lo xswallow.mc_k xswallow.mc_k xswallow.mc_k xswallow.q3 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw fb fb fb )
set pair_lo = ( $pair_lo xswallow.fb_b xswallow.fb_b zero vddd_sw )
set pair_block = ( $pair_block 3 3 3 3 )

* ratio runs at 3.2 GHz
* fb is measured over its last whole period, well after the counter has
* recovered from its power-up state.
foreach code 14 15 16
  if $code = 14
    alterparam r0v=0
    alterparam r1v=0
  end
  if $code = 15
    alterparam r0v=1
    alterparam r1v=0
  end
  if $code = 16
    alterparam r0v=0
    alterparam r1v=1
  end
  reset
  tran 2p 28n 0 6p

  meas tran vlogic avg v(vddd) from=1n to=28n
  let vhalf = vlogic/2
  let ratio = 0
  let duty = 0
  meas tran fb_top max v(fb) from=14n to=27.9n
  meas tran fb_bottom min v(fb) from=14n to=27.9n
  if fb_top > 0.8*vlogic & fb_bottom < 0.2*vlogic
    meas tran tfb2 when v(fb)=$&vhalf rise=LAST
    let tback = tfb2-1.5*$code*2/3.2e9
    meas tran tfb1 when v(fb)=$&vhalf rise=1 td=$&tback
    meas tran tfall when v(fb)=$&vhalf fall=1 td=$&tfb1
    let ratio = (tfb2-tfb1)*3.2e9
    let duty = 100*(tfall-tfb1)/(tfb2-tfb1)
  end
  echo "fb_ratio_$code = $&ratio"
  echo "duty_pct_$code = $&duty"

  if $code = 16
    echo "duty_pct = $&duty"
    meas tran td1 when v(d2p)=v(d2n) rise=1 td=6n
    meas tran td2 when v(d2p)=v(d2n) rise=21 td=6n
    let div2_ratio = (td2-td1)/20*3.2e9
    meas tran tck1 when v(ck)=$&vhalf rise=1 td=6n
    meas tran tck2 when v(ck)=$&vhalf rise=11 td=6n
    meas tran tckf when v(ck)=$&vhalf fall=1 td=$&tck1
    let ck_duty_pct = 1000*(tckf-tck1)/(tck2-tck1)
    echo "ck_duty_pct = $&ck_duty_pct"
    set fmax_div2 = 0
    if abs(div2_ratio-2) < 0.02
      set fmax_div2 = 3.2
    end

    * power per block over two fb periods
    meas tran i_div2 avg i(Vdiv2) from=6n to=26n
    meas tran i_conva avg i(Vconva) from=6n to=26n
    meas tran i_convd avg i(Vconvd) from=6n to=26n
    meas tran i_pre avg i(Vpre) from=6n to=26n
    meas tran i_sw avg i(Vsw) from=6n to=26n
    meas tran vanalog avg v(vdda) from=1n to=28n
    let p_div2_mw = -1e3*vanalog*i_div2
    let p_cml2cmos_mw = -1e3*(vanalog*i_conva+vlogic*i_convd)
    let p_prescaler_mw = -1e3*vlogic*i_pre
    let p_swallow_mw = -1e3*vlogic*i_sw
    echo "p_div2_mw = $&p_div2_mw"
    echo "p_cml2cmos_mw = $&p_cml2cmos_mw"
    echo "p_prescaler_mw = $&p_prescaler_mw"
    echo "p_swallow_mw = $&p_swallow_mw"
  end

  * sg13_lv terminal stress per block
  let zero = 0*time
  let lv_block = vector(4)*0
  let k = 1
  while k <= $#pair_hi
    set i = $&k
    let lv_pair = vecmax(abs(v($pair_hi[$i])-v($pair_lo[$i])))
    if lv_pair > lv_block[$pair_block[$i]]
      let lv_block[$pair_block[$i]] = lv_pair
    end
    let k = k + 1
  end
  let lv_prev = $lv_div2
  let lv_this = lv_block[0]
  if lv_this > lv_prev
    set lv_div2 = "$&lv_this"
  end
  let lv_prev = $lv_cml2cmos
  let lv_this = lv_block[1]
  if lv_this > lv_prev
    set lv_cml2cmos = "$&lv_this"
  end
  let lv_prev = $lv_prescaler
  let lv_this = lv_block[2]
  if lv_this > lv_prev
    set lv_prescaler = "$&lv_this"
  end
  let lv_prev = $lv_swallow
  let lv_this = lv_block[3]
  if lv_this > lv_prev
    set lv_swallow = "$&lv_this"
  end

  * least HBT collector-emitter voltage
  let vce = vector(4)
  let vce[0] = vecmin(v(xdiv2.mn)-v(xdiv2.em_md))
  let vce[1] = vecmin(v(xdiv2.mp)-v(xdiv2.em_mh))
  let vce[2] = vecmin(v(d2n)-v(xdiv2.em_sd))
  let vce[3] = vecmin(v(d2p)-v(xdiv2.em_sh))
  let vce_run = vecmin(vce)
  let vce_prev = $vce_all
  if vce_run < vce_prev
    set vce_all = "$&vce_run"
  end
end

* frequency sweep at r = 16, lowest ring band to the fast-corner top
* div2 is counted over 20 output periods and the chain over the last fb period.
* A maximum is the highest point below the first failure.
set div2_ok = 1
set chain_ok = 1
set fmax_chain = 3.2
foreach fghz 2.2 4.2 5.2 6.0 6.7
  alterparam fghz=$fghz
  reset
  let tstep = 1/($fghz*1e9*50)
  let tstop = 6e-9+2.3*32/($fghz*1e9)
  tran $&tstep $&tstop 0 $&tstep
  let fhz = $fghz*1e9
  let tstop = 6e-9+2.3*32/fhz
  meas tran vlogic avg v(vddd) from=1n to=6n
  let vhalf = vlogic/2
  * A stalled stage leaves its measures undefined, so each is taken only
  * when its output still swings in the second half of the run.
  let thalf = tstop/2
  let tend = 0.999*tstop
  let div2_ratio = 0
  let chain_ratio = 0
  let d2_diff = v(d2p)-v(d2n)
  meas tran d2_top max d2_diff from=$&thalf to=$&tend
  meas tran d2_bottom min d2_diff from=$&thalf to=$&tend
  if d2_top > 0.05 & d2_bottom < -0.05
    meas tran td1 when v(d2p)=v(d2n) rise=1 td=6n
    meas tran td2 when v(d2p)=v(d2n) rise=21 td=6n
    let div2_ratio = (td2-td1)/20*fhz
  end
  meas tran fb_top max v(fb) from=$&thalf to=$&tend
  meas tran fb_bottom min v(fb) from=$&thalf to=$&tend
  if fb_top > 0.8*vlogic & fb_bottom < 0.2*vlogic
    meas tran tf2 when v(fb)=$&vhalf rise=LAST
    let tback = tf2-1.5*32/fhz
    meas tran tf1 when v(fb)=$&vhalf rise=1 td=$&tback
    let chain_ratio = (tf2-tf1)*fhz
  end
  echo "sweep $fghz GHz: div2 ratio $&div2_ratio, chain ratio $&chain_ratio"

  * sg13_lv terminal stress per block
  let zero = 0*time
  let lv_block = vector(4)*0
  let k = 1
  while k <= $#pair_hi
    set i = $&k
    let lv_pair = vecmax(abs(v($pair_hi[$i])-v($pair_lo[$i])))
    if lv_pair > lv_block[$pair_block[$i]]
      let lv_block[$pair_block[$i]] = lv_pair
    end
    let k = k + 1
  end
  let lv_prev = $lv_div2
  let lv_this = lv_block[0]
  if lv_this > lv_prev
    set lv_div2 = "$&lv_this"
  end
  let lv_prev = $lv_cml2cmos
  let lv_this = lv_block[1]
  if lv_this > lv_prev
    set lv_cml2cmos = "$&lv_this"
  end
  let lv_prev = $lv_prescaler
  let lv_this = lv_block[2]
  if lv_this > lv_prev
    set lv_prescaler = "$&lv_this"
  end
  let lv_prev = $lv_swallow
  let lv_this = lv_block[3]
  if lv_this > lv_prev
    set lv_swallow = "$&lv_this"
  end
  if $fghz = 2.2
    echo "fb_ratio_low = $&chain_ratio"
  else
    if abs(div2_ratio-2) < 0.02
      if $div2_ok = 1
        set fmax_div2 = $fghz
      end
    else
      set div2_ok = 0
    end
    if abs(chain_ratio-32) < 0.1
      if $chain_ok = 1
        set fmax_chain = $fghz
      end
    else
      set chain_ok = 0
    end
  end

  let vce = vector(4)
  let vce[0] = vecmin(v(xdiv2.mn)-v(xdiv2.em_md))
  let vce[1] = vecmin(v(xdiv2.mp)-v(xdiv2.em_mh))
  let vce[2] = vecmin(v(d2n)-v(xdiv2.em_sd))
  let vce[3] = vecmin(v(d2p)-v(xdiv2.em_sh))
  let vce_run = vecmin(vce)
  let vce_prev = $vce_all
  if vce_run < vce_prev
    set vce_all = "$&vce_run"
  end
end
echo "div2_fmax_ghz = $fmax_div2"
echo "chain_fmax_ghz = $fmax_chain"
let lv_all = vector(4)
let lv_all[0] = $lv_div2
let lv_all[1] = $lv_cml2cmos
let lv_all[2] = $lv_prescaler
let lv_all[3] = $lv_swallow
let lv_stress_v = vecmax(lv_all)
echo "lv_stress_v = $&lv_stress_v"
echo "lv_stress_div2_v = $lv_div2"
echo "lv_stress_cml2cmos_v = $lv_cml2cmos"
echo "lv_stress_prescaler_v = $lv_prescaler"
echo "lv_stress_swallow_v = $lv_swallow"
echo "hbt_vce_min_v = $vce_all"
.endc

.end
