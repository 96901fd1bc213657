Feedback divider chain, CML divide-by-2 to fb

.param fghz=3.2 r0v=0 r1v=0
* single-ended peak amplitude, set to the least settled ring swing at the corner
.param amp=0.15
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
set pair_hi = ( $pair_hi pck pck pck xswallow.xf0.net12 xswallow.xf0.net12 )
set pair_lo = ( $pair_lo xprescaler.pckb vddd_pre zero xswallow.xf0.net2 zero )
set pair_block = ( $pair_block 2 2 2 3 3 )
set pair_hi = ( $pair_hi xswallow.xf0.net2 xswallow.xf0.clkneg xswallow.xf0.net12 xswallow.xf0.net5 xswallow.xf0.clkneg )
set pair_lo = ( $pair_lo zero xswallow.xf0.net5 xswallow.xf0.net5 zero xswallow.xf0.net12 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf0.clkneg xswallow.xf0.net2 xswallow.xf0.net11 xswallow.xf0.net11 xswallow.xf0.net11 )
set pair_lo = ( $pair_lo zero xswallow.xf0.net5 xswallow.xf0.net2 xswallow.xf0.net5 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw vddd_sw xswallow.q0b xswallow.q0b xswallow.d0 )
set pair_lo = ( $pair_lo xswallow.xf0.net11 zero xswallow.xf0.net5 zero xswallow.xf0.db )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf0.db xswallow.xf0.db xswallow.d0 xswallow.d0 xswallow.xf0.net10 )
set pair_lo = ( $pair_lo xswallow.xf0.net10 zero xswallow.xf0.net10 zero zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.xf0.clkneg xswallow.xf0.db xswallow.xf0.clkneg xswallow.xf0.net6 )
set pair_lo = ( $pair_lo xswallow.xf0.net10 xswallow.xf0.db xswallow.xf0.net6 xswallow.xf0.net6 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf0.clkpos xswallow.xf0.net6 xswallow.xf0.clkpos xswallow.xf0.clkpos xswallow.xf0.net9 )
set pair_lo = ( $pair_lo xswallow.xf0.net6 xswallow.xf0.net9 xswallow.xf0.net9 zero zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf0.net4 xswallow.xf0.net8 xswallow.xf0.net4 xswallow.xf0.net4 xswallow.xf0.net8 )
set pair_lo = ( $pair_lo xswallow.xf0.net9 xswallow.xf0.net9 xswallow.xf0.net8 zero zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.xf0.net4 pck pck xswallow.xf0.clkpos )
set pair_lo = ( $pair_lo xswallow.xf0.net8 xswallow.xf0.net6 xswallow.xf0.clkneg zero xswallow.xf0.net4 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf0.net4 xswallow.xf0.clkpos xswallow.xf0.clkneg xswallow.q0 xswallow.q0 )
set pair_lo = ( $pair_lo xswallow.xf0.net5 xswallow.xf0.net5 xswallow.xf0.clkpos xswallow.xf0.net1 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf0.net1 xswallow.xf0.net1 xswallow.xf0.net3 vddd_sw xswallow.xf0.clkpos )
set pair_lo = ( $pair_lo zero xswallow.xf0.net5 xswallow.xf0.net5 xswallow.xf0.net5 xswallow.xf0.net3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw vddd_sw vddd_sw vddd_sw xswallow.xf0.clkpos )
set pair_lo = ( $pair_lo xswallow.xf0.clkpos xswallow.xf0.net3 xswallow.xf0.net2 xswallow.q0b xswallow.xf0.db )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw vddd_sw vddd_sw xswallow.xf0.net4 vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf0.db xswallow.xf0.net6 xswallow.d0 xswallow.xf0.net7 xswallow.xf0.net7 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.xf0.net6 xswallow.xf0.clkneg vddd_sw pck )
set pair_lo = ( $pair_lo xswallow.xf0.net4 xswallow.xf0.net7 xswallow.xf0.net7 xswallow.xf0.clkneg vddd_sw )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf0.clkneg vddd_sw vddd_sw xswallow.xf0.net2 xswallow.xf1.net12 )
set pair_lo = ( $pair_lo xswallow.xf0.net4 xswallow.q0 xswallow.xf0.net1 xswallow.xf0.net3 xswallow.xf1.net2 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.net12 xswallow.xf1.net2 xswallow.xf1.clkneg xswallow.xf1.net12 xswallow.xf1.net5 )
set pair_lo = ( $pair_lo zero zero xswallow.xf1.net5 xswallow.xf1.net5 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.clkneg xswallow.xf1.clkneg xswallow.xf1.net2 xswallow.xf1.net11 xswallow.xf1.net11 )
set pair_lo = ( $pair_lo xswallow.xf1.net12 zero xswallow.xf1.net5 xswallow.xf1.net2 xswallow.xf1.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.net11 vddd_sw xswallow.q1b xswallow.q1b xswallow.q0 )
set pair_lo = ( $pair_lo zero xswallow.xf1.net11 xswallow.xf1.net5 zero xswallow.xf1.db )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.db xswallow.xf1.db xswallow.q0 xswallow.xf1.net10 vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf1.net10 zero xswallow.xf1.net10 zero xswallow.xf1.net10 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.clkneg xswallow.xf1.db xswallow.xf1.clkneg xswallow.xf1.net6 xswallow.xf1.clkpos )
set pair_lo = ( $pair_lo xswallow.xf1.db xswallow.xf1.net6 xswallow.xf1.net6 zero xswallow.xf1.net6 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.net6 xswallow.xf1.clkpos xswallow.xf1.clkpos xswallow.xf1.net9 xswallow.xf1.net4 )
set pair_lo = ( $pair_lo xswallow.xf1.net9 xswallow.xf1.net9 zero zero xswallow.xf1.net9 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.net8 xswallow.xf1.net4 xswallow.xf1.net4 xswallow.xf1.net8 vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf1.net9 xswallow.xf1.net8 zero zero xswallow.xf1.net8 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.net4 pck xswallow.xf1.clkpos xswallow.xf1.net4 xswallow.xf1.clkpos )
set pair_lo = ( $pair_lo xswallow.xf1.net6 xswallow.xf1.clkneg xswallow.xf1.net4 xswallow.xf1.net5 xswallow.xf1.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.clkneg xswallow.q1 xswallow.q1 xswallow.xf1.net1 xswallow.xf1.net1 )
set pair_lo = ( $pair_lo xswallow.xf1.clkpos xswallow.xf1.net1 zero zero xswallow.xf1.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.net3 vddd_sw xswallow.xf1.clkpos vddd_sw vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf1.net5 xswallow.xf1.net5 xswallow.xf1.net3 xswallow.xf1.clkpos xswallow.xf1.net3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw vddd_sw xswallow.xf1.clkpos vddd_sw vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf1.net2 xswallow.q1b xswallow.xf1.db xswallow.xf1.db xswallow.xf1.net6 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf1.net4 vddd_sw vddd_sw xswallow.xf1.net6 xswallow.xf1.clkneg )
set pair_lo = ( $pair_lo xswallow.xf1.net7 xswallow.xf1.net7 xswallow.xf1.net4 xswallow.xf1.net7 xswallow.xf1.net7 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.xf1.clkneg vddd_sw vddd_sw xswallow.xf1.net2 )
set pair_lo = ( $pair_lo xswallow.xf1.clkneg xswallow.xf1.net4 xswallow.q1 xswallow.xf1.net1 xswallow.xf1.net3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf2.net12 xswallow.xf2.net12 xswallow.xf2.net2 xswallow.xf2.clkneg xswallow.xf2.net12 )
set pair_lo = ( $pair_lo xswallow.xf2.net2 zero zero xswallow.xf2.net5 xswallow.xf2.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf2.net5 xswallow.xf2.clkneg xswallow.xf2.clkneg xswallow.xf2.net2 xswallow.xf2.net11 )
set pair_lo = ( $pair_lo zero xswallow.xf2.net12 zero xswallow.xf2.net5 xswallow.xf2.net2 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf2.net11 xswallow.xf2.net11 vddd_sw xswallow.q2b xswallow.q2b )
set pair_lo = ( $pair_lo xswallow.xf2.net5 zero xswallow.xf2.net11 xswallow.xf2.net5 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.q1 xswallow.xf2.db xswallow.xf2.db xswallow.q1 xswallow.xf2.net10 )
set pair_lo = ( $pair_lo xswallow.xf2.db xswallow.xf2.net10 zero xswallow.xf2.net10 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.xf2.clkneg xswallow.xf2.db xswallow.xf2.clkneg xswallow.xf2.net6 )
set pair_lo = ( $pair_lo xswallow.xf2.net10 xswallow.xf2.db xswallow.xf2.net6 xswallow.xf2.net6 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf2.clkpos xswallow.xf2.net6 xswallow.xf2.clkpos xswallow.xf2.clkpos xswallow.xf2.net9 )
set pair_lo = ( $pair_lo xswallow.xf2.net6 xswallow.xf2.net9 xswallow.xf2.net9 zero zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf2.net4 xswallow.xf2.net8 xswallow.xf2.net4 xswallow.xf2.net4 xswallow.xf2.net8 )
set pair_lo = ( $pair_lo xswallow.xf2.net9 xswallow.xf2.net9 xswallow.xf2.net8 zero zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.xf2.net4 pck xswallow.xf2.clkpos xswallow.xf2.net4 )
set pair_lo = ( $pair_lo xswallow.xf2.net8 xswallow.xf2.net6 xswallow.xf2.clkneg xswallow.xf2.net4 xswallow.xf2.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf2.clkpos xswallow.xf2.clkneg xswallow.q2 xswallow.q2 xswallow.xf2.net1 )
set pair_lo = ( $pair_lo xswallow.xf2.net5 xswallow.xf2.clkpos xswallow.xf2.net1 zero zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf2.net1 xswallow.xf2.net3 vddd_sw xswallow.xf2.clkpos vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf2.net5 xswallow.xf2.net5 xswallow.xf2.net5 xswallow.xf2.net3 xswallow.xf2.clkpos )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw vddd_sw vddd_sw xswallow.xf2.clkpos vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf2.net3 xswallow.xf2.net2 xswallow.q2b xswallow.xf2.db xswallow.xf2.db )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.xf2.net4 vddd_sw vddd_sw xswallow.xf2.net6 )
set pair_lo = ( $pair_lo xswallow.xf2.net6 xswallow.xf2.net7 xswallow.xf2.net7 xswallow.xf2.net4 xswallow.xf2.net7 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf2.clkneg vddd_sw xswallow.xf2.clkneg vddd_sw vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf2.net7 xswallow.xf2.clkneg xswallow.xf2.net4 xswallow.q2 xswallow.xf2.net1 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf2.net2 xswallow.xf3.net12 xswallow.xf3.net12 xswallow.xf3.net2 xswallow.xf3.clkneg )
set pair_lo = ( $pair_lo xswallow.xf2.net3 xswallow.xf3.net2 zero zero xswallow.xf3.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf3.net12 xswallow.xf3.net5 xswallow.xf3.clkneg xswallow.xf3.clkneg xswallow.xf3.net2 )
set pair_lo = ( $pair_lo xswallow.xf3.net5 zero xswallow.xf3.net12 zero xswallow.xf3.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf3.net11 xswallow.xf3.net11 xswallow.xf3.net11 vddd_sw xswallow.q3b )
set pair_lo = ( $pair_lo xswallow.xf3.net2 xswallow.xf3.net5 zero xswallow.xf3.net11 xswallow.xf3.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.q3b xswallow.q2 xswallow.xf3.db xswallow.xf3.db xswallow.q2 )
set pair_lo = ( $pair_lo zero xswallow.xf3.db xswallow.xf3.net10 zero xswallow.xf3.net10 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf3.net10 vddd_sw xswallow.xf3.clkneg xswallow.xf3.db xswallow.xf3.clkneg )
set pair_lo = ( $pair_lo zero xswallow.xf3.net10 xswallow.xf3.db xswallow.xf3.net6 xswallow.xf3.net6 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf3.net6 xswallow.xf3.clkpos xswallow.xf3.net6 xswallow.xf3.clkpos xswallow.xf3.clkpos )
set pair_lo = ( $pair_lo zero xswallow.xf3.net6 xswallow.xf3.net9 xswallow.xf3.net9 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf3.net9 xswallow.xf3.net4 xswallow.xf3.net8 xswallow.xf3.net4 xswallow.xf3.net4 )
set pair_lo = ( $pair_lo zero xswallow.xf3.net9 xswallow.xf3.net9 xswallow.xf3.net8 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf3.net8 vddd_sw xswallow.xf3.net4 pck xswallow.xf3.clkpos )
set pair_lo = ( $pair_lo zero xswallow.xf3.net8 xswallow.xf3.net6 xswallow.xf3.clkneg xswallow.xf3.net4 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf3.net4 xswallow.xf3.clkpos xswallow.xf3.clkneg xswallow.q3 xswallow.q3 )
set pair_lo = ( $pair_lo xswallow.xf3.net5 xswallow.xf3.net5 xswallow.xf3.clkpos xswallow.xf3.net1 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf3.net1 xswallow.xf3.net1 xswallow.xf3.net3 vddd_sw xswallow.xf3.clkpos )
set pair_lo = ( $pair_lo zero xswallow.xf3.net5 xswallow.xf3.net5 xswallow.xf3.net5 xswallow.xf3.net3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw vddd_sw vddd_sw vddd_sw xswallow.xf3.clkpos )
set pair_lo = ( $pair_lo xswallow.xf3.clkpos xswallow.xf3.net3 xswallow.xf3.net2 xswallow.q3b xswallow.xf3.db )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw vddd_sw xswallow.xf3.net4 vddd_sw vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf3.db xswallow.xf3.net6 xswallow.xf3.net7 xswallow.xf3.net7 xswallow.xf3.net4 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf3.net6 xswallow.xf3.clkneg vddd_sw xswallow.xf3.clkneg vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf3.net7 xswallow.xf3.net7 xswallow.xf3.clkneg xswallow.xf3.net4 xswallow.q3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.xf3.net2 xswallow.d0 xswallow.d0 xswallow.q3 )
set pair_lo = ( $pair_lo xswallow.xf3.net1 xswallow.xf3.net3 xswallow.q3 xswallow.q2 xswallow.xg0.net1 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.d0 xswallow.q2 r0 xswallow.xg1.net1 )
set pair_lo = ( $pair_lo xswallow.xg0.net1 xswallow.xg0.net1 xswallow.xg0.net1 xswallow.xg1.net1 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi r0 xswallow.q3b xswallow.sel xswallow.sel xswallow.q3b )
set pair_lo = ( $pair_lo zero xswallow.sel xswallow.xg1.net1 zero xswallow.xg1.net1 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.q1 xswallow.xg1.net2 r1 xswallow.sel r1 )
set pair_lo = ( $pair_lo xswallow.xg1.net2 zero xswallow.sel xswallow.xg1.net2 xswallow.xg1.net2 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi r1 r0 xswallow.sel vddd_sw r0 )
set pair_lo = ( $pair_lo zero xswallow.sel xswallow.xg1.net3 xswallow.sel xswallow.xg1.net3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi r0 vddd_sw xswallow.q3b xswallow.q1 r1 )
set pair_lo = ( $pair_lo vddd_sw xswallow.xg1.net3 xswallow.xg1.net3 xswallow.xg1.net3 xswallow.xg1.net3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi r1 xswallow.mc_next xswallow.mc_next xswallow.mc_next xswallow.q2b )
set pair_lo = ( $pair_lo vddd_sw xswallow.q2b zero xswallow.sel xswallow.xg2.net1 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.mc_next vddd_sw xswallow.sel xswallow.xf4.net12 )
set pair_lo = ( $pair_lo xswallow.xg2.net1 xswallow.xg2.net1 xswallow.mc_next xswallow.xg2.net1 xswallow.xf4.net2 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.net12 xswallow.xf4.net2 xswallow.xf4.clkneg xswallow.xf4.net12 xswallow.xf4.net5 )
set pair_lo = ( $pair_lo zero zero xswallow.xf4.net5 xswallow.xf4.net5 zero )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.clkneg xswallow.xf4.clkneg xswallow.xf4.net2 xswallow.xf4.net11 xswallow.xf4.net11 )
set pair_lo = ( $pair_lo xswallow.xf4.net12 zero xswallow.xf4.net5 xswallow.xf4.net2 xswallow.xf4.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.net11 vddd_sw xswallow.mc_b xswallow.mc_b xswallow.mc_next )
set pair_lo = ( $pair_lo zero xswallow.xf4.net11 xswallow.xf4.net5 zero xswallow.xf4.db )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.db xswallow.xf4.db xswallow.mc_next xswallow.xf4.net10 vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf4.net10 zero xswallow.xf4.net10 zero xswallow.xf4.net10 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.clkneg xswallow.xf4.db xswallow.xf4.clkneg xswallow.xf4.net6 xswallow.xf4.clkpos )
set pair_lo = ( $pair_lo xswallow.xf4.db xswallow.xf4.net6 xswallow.xf4.net6 zero xswallow.xf4.net6 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.net6 xswallow.xf4.clkpos xswallow.xf4.clkpos xswallow.xf4.net9 xswallow.xf4.net4 )
set pair_lo = ( $pair_lo xswallow.xf4.net9 xswallow.xf4.net9 zero zero xswallow.xf4.net9 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.net8 xswallow.xf4.net4 xswallow.xf4.net4 xswallow.xf4.net8 vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf4.net9 xswallow.xf4.net8 zero zero xswallow.xf4.net8 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.net4 pck xswallow.xf4.clkpos xswallow.xf4.net4 xswallow.xf4.clkpos )
set pair_lo = ( $pair_lo xswallow.xf4.net6 xswallow.xf4.clkneg xswallow.xf4.net4 xswallow.xf4.net5 xswallow.xf4.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.clkneg mc mc xswallow.xf4.net1 xswallow.xf4.net1 )
set pair_lo = ( $pair_lo xswallow.xf4.clkpos xswallow.xf4.net1 zero zero xswallow.xf4.net5 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.net3 vddd_sw xswallow.xf4.clkpos vddd_sw vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf4.net5 xswallow.xf4.net5 xswallow.xf4.net3 xswallow.xf4.clkpos xswallow.xf4.net3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw vddd_sw xswallow.xf4.clkpos vddd_sw vddd_sw )
set pair_lo = ( $pair_lo xswallow.xf4.net2 xswallow.mc_b xswallow.xf4.db xswallow.xf4.db xswallow.xf4.net6 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.xf4.net4 vddd_sw vddd_sw xswallow.xf4.net6 xswallow.xf4.clkneg )
set pair_lo = ( $pair_lo xswallow.xf4.net7 xswallow.xf4.net7 xswallow.xf4.net4 xswallow.xf4.net7 xswallow.xf4.net7 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw xswallow.xf4.clkneg mc vddd_sw xswallow.xf4.net2 )
set pair_lo = ( $pair_lo xswallow.xf4.clkneg xswallow.xf4.net4 vddd_sw xswallow.xf4.net1 xswallow.xf4.net3 )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi xswallow.q3 xswallow.xg3.net1 fb fb fb )
set pair_lo = ( $pair_lo xswallow.xg3.net1 zero xswallow.xg3.net1 zero vddd_sw )
set pair_block = ( $pair_block 3 3 3 3 3 )
set pair_hi = ( $pair_hi vddd_sw )
set pair_lo = ( $pair_lo xswallow.xg3.net1 )
set pair_block = ( $pair_block 3 )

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
