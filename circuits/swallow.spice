* swallow: modulus control and feedback clock, divide-by-14/15/16 with the prescaler

.subckt swallow pck r0 r1 mc fb vddd vss

* Own gates and flops in place of kit cells. An inner stack node of a kit
* gate floats while both devices beside it are off, and an input edge then
* lifts it 0.2 V beyond the rail. Each stack here has a tie device that holds
* its inner node at the gate output, and each latch node is always driven.

* clock input
Xwpck pck vss cparasitic c=5f

* seven-state twisted ring
* States q3..q0 run 0000 0001 0011 0111 1110 1100 1000. The NOR feedback
* drops 1111 from the plain Johnson ring and draws every other state into
* the cycle within five clocks, so no reset is needed.
Xf0c1n f0_ckb pck vss vss sg13_lv_nmos w=0.3u l=0.13u                   ; one clock buffer a flop, light load on pck
Xf0c1p f0_ckb pck vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf0c2n f0_cki f0_ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf0c2p f0_cki f0_ckb vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf0t1n d0 f0_ckb f0_m vss sg13_lv_nmos w=0.3u l=0.13u
Xf0t1p d0 f0_cki f0_m vddd sg13_lv_pmos w=0.45u l=0.13u
Xf0g1n f0_mb f0_m vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf0g1p f0_mb f0_m vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf0f1n f0_mf f0_mb vss vss sg13_lv_nmos w=0.15u l=0.26u                 ; weak keeper
Xf0f1p f0_mf f0_mb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf0t2n f0_mf f0_cki f0_m vss sg13_lv_nmos w=0.15u l=0.26u
Xf0t2p f0_mf f0_ckb f0_m vddd sg13_lv_pmos w=0.3u l=0.26u
Xf0t3n f0_mb f0_cki f0_s vss sg13_lv_nmos w=0.3u l=0.13u
Xf0t3p f0_mb f0_ckb f0_s vddd sg13_lv_pmos w=0.45u l=0.13u
Xf0g2n q0 f0_s vss vss sg13_lv_nmos w=0.45u l=0.13u
Xf0g2p q0 f0_s vddd vddd sg13_lv_pmos w=0.7u l=0.13u
Xf0f2n q0_k q0 vss vss sg13_lv_nmos w=0.15u l=0.26u
Xf0f2p q0_k q0 vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf0t4n q0_k f0_ckb f0_s vss sg13_lv_nmos w=0.15u l=0.26u
Xf0t4p q0_k f0_cki f0_s vddd sg13_lv_pmos w=0.3u l=0.26u
Xf0_hold f0_m vss cap_cmim w=1.8u l=1.8u                                ; 5 fF holds the master against clock feedthrough
Xwf01 f0_ckb vss cparasitic c=5f
Xwf02 f0_cki vss cparasitic c=5f
Xwf03 f0_m vss cparasitic c=5f
Xwf04 f0_s vss cparasitic c=5f
Xwf05 f0_mb vss cparasitic c=5f
Xwf06 q0 vss cparasitic c=5f
Xwf07 f0_mf vss cparasitic c=4f
Xwf08 q0_k vss cparasitic c=5f

* flop 1
Xf1c1n f1_ckb pck vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf1c1p f1_ckb pck vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf1c2n f1_cki f1_ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf1c2p f1_cki f1_ckb vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf1t1n q0 f1_ckb f1_m vss sg13_lv_nmos w=0.3u l=0.13u
Xf1t1p q0 f1_cki f1_m vddd sg13_lv_pmos w=0.45u l=0.13u
Xf1g1n f1_mb f1_m vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf1g1p f1_mb f1_m vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf1f1n f1_mf f1_mb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xf1f1p f1_mf f1_mb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf1t2n f1_mf f1_cki f1_m vss sg13_lv_nmos w=0.15u l=0.26u
Xf1t2p f1_mf f1_ckb f1_m vddd sg13_lv_pmos w=0.3u l=0.26u
Xf1t3n f1_mb f1_cki f1_s vss sg13_lv_nmos w=0.3u l=0.13u
Xf1t3p f1_mb f1_ckb f1_s vddd sg13_lv_pmos w=0.45u l=0.13u
Xf1g2n q1 f1_s vss vss sg13_lv_nmos w=0.45u l=0.13u
Xf1g2p q1 f1_s vddd vddd sg13_lv_pmos w=0.7u l=0.13u
Xf1f2n q1_k q1 vss vss sg13_lv_nmos w=0.15u l=0.26u
Xf1f2p q1_k q1 vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf1t4n q1_k f1_ckb f1_s vss sg13_lv_nmos w=0.15u l=0.26u
Xf1t4p q1_k f1_cki f1_s vddd sg13_lv_pmos w=0.3u l=0.26u
Xf1_hold f1_m vss cap_cmim w=1.8u l=1.8u
Xwf11 f1_ckb vss cparasitic c=5f
Xwf12 f1_cki vss cparasitic c=5f
Xwf13 f1_m vss cparasitic c=5f
Xwf14 f1_s vss cparasitic c=5f
Xwf15 f1_mb vss cparasitic c=5f
Xwf16 q1 vss cparasitic c=5f
Xwf17 f1_mf vss cparasitic c=4f
Xwf18 q1_k vss cparasitic c=5f

* flop 2
Xf2c1n f2_ckb pck vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf2c1p f2_ckb pck vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf2c2n f2_cki f2_ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf2c2p f2_cki f2_ckb vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf2t1n q1 f2_ckb f2_m vss sg13_lv_nmos w=0.3u l=0.13u
Xf2t1p q1 f2_cki f2_m vddd sg13_lv_pmos w=0.45u l=0.13u
Xf2g1n f2_mb f2_m vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf2g1p f2_mb f2_m vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf2f1n f2_mf f2_mb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xf2f1p f2_mf f2_mb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf2t2n f2_mf f2_cki f2_m vss sg13_lv_nmos w=0.15u l=0.26u
Xf2t2p f2_mf f2_ckb f2_m vddd sg13_lv_pmos w=0.3u l=0.26u
Xf2t3n f2_mb f2_cki f2_s vss sg13_lv_nmos w=0.3u l=0.13u
Xf2t3p f2_mb f2_ckb f2_s vddd sg13_lv_pmos w=0.45u l=0.13u
Xf2g2n q2 f2_s vss vss sg13_lv_nmos w=0.45u l=0.13u
Xf2g2p q2 f2_s vddd vddd sg13_lv_pmos w=0.7u l=0.13u
Xf2f2n q2_k q2 vss vss sg13_lv_nmos w=0.15u l=0.26u
Xf2f2p q2_k q2 vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf2t4n q2_k f2_ckb f2_s vss sg13_lv_nmos w=0.15u l=0.26u
Xf2t4p q2_k f2_cki f2_s vddd sg13_lv_pmos w=0.3u l=0.26u
Xf2_hold f2_m vss cap_cmim w=1.8u l=1.8u
Xwf21 f2_ckb vss cparasitic c=5f
Xwf22 f2_cki vss cparasitic c=5f
Xwf23 f2_m vss cparasitic c=5f
Xwf24 f2_s vss cparasitic c=5f
Xwf25 f2_mb vss cparasitic c=5f
Xwf26 q2 vss cparasitic c=5f
Xwf27 f2_mf vss cparasitic c=4f
Xwf28 q2_k vss cparasitic c=5f

* flop 3
Xf3c1n f3_ckb pck vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf3c1p f3_ckb pck vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf3c2n f3_cki f3_ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf3c2p f3_cki f3_ckb vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf3t1n q2 f3_ckb f3_m vss sg13_lv_nmos w=0.3u l=0.13u
Xf3t1p q2 f3_cki f3_m vddd sg13_lv_pmos w=0.45u l=0.13u
Xf3g1n f3_mb f3_m vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf3g1p f3_mb f3_m vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf3f1n f3_mf f3_mb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xf3f1p f3_mf f3_mb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf3t2n f3_mf f3_cki f3_m vss sg13_lv_nmos w=0.15u l=0.26u
Xf3t2p f3_mf f3_ckb f3_m vddd sg13_lv_pmos w=0.3u l=0.26u
Xf3t3n f3_mb f3_cki f3_s vss sg13_lv_nmos w=0.3u l=0.13u
Xf3t3p f3_mb f3_ckb f3_s vddd sg13_lv_pmos w=0.45u l=0.13u
Xf3g2n q3 f3_s vss vss sg13_lv_nmos w=0.45u l=0.13u
Xf3g2p q3 f3_s vddd vddd sg13_lv_pmos w=0.7u l=0.13u
Xf3f2n q3_k q3 vss vss sg13_lv_nmos w=0.15u l=0.26u
Xf3f2p q3_k q3 vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf3t4n q3_k f3_ckb f3_s vss sg13_lv_nmos w=0.15u l=0.26u
Xf3t4p q3_k f3_cki f3_s vddd sg13_lv_pmos w=0.3u l=0.26u
Xf3_hold f3_m vss cap_cmim w=1.8u l=1.8u
Xwf31 f3_ckb vss cparasitic c=5f
Xwf32 f3_cki vss cparasitic c=5f
Xwf33 f3_m vss cparasitic c=5f
Xwf34 f3_s vss cparasitic c=5f
Xwf35 f3_mb vss cparasitic c=5f
Xwf36 q3 vss cparasitic c=5f
Xwf37 f3_mf vss cparasitic c=4f
Xwf38 q3_k vss cparasitic c=5f

* ring feedback, d0 = not (q2 or q3)
Xg0a d0 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xg0b d0 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xg0c d0 q2 g0_s vddd sg13_lv_pmos w=1.2u l=0.13u
Xg0d g0_s q3 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xg0k g0_s q3 d0 vss sg13_lv_nmos w=0.3u l=0.13u                         ; ties g0_s to d0 while q3 is high
Xwd0 d0 vss cparasitic c=3f

* ratio select, static
Xr0in r0_b r0 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xr0ip r0_b r0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xr1in r1_b r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xr1ip r1_b r1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xs3a sel3 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xs3b sel3 r0_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xs3c sel3 r1 s3_s vddd sg13_lv_pmos w=0.6u l=0.13u
Xs3d s3_s r0_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xs3k s3_s r0_b sel3 vss sg13_lv_nmos w=0.15u l=0.13u
Xs3in sel3_b sel3 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xs3ip sel3_b sel3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsza selz r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xszb selz r0 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xszc selz r1 sz_s vddd sg13_lv_pmos w=0.6u l=0.13u
Xszd sz_s r0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xszk sz_s r0 selz vss sg13_lv_nmos w=0.15u l=0.13u
Xwr0b r0_b vss cparasitic c=3f
Xwr1b r1_b vss cparasitic c=3f
Xwsel3 sel3 vss cparasitic c=3f
Xwsel3b sel3_b vss cparasitic c=3f
Xwselz selz vss cparasitic c=3f

* modulus control, mc_next = q2 and (r1 ? q1 : r0 ? not q3 : 0)
* mc is decoded one state ahead and registered, so it settles one
* clock-to-output delay after pck. It is high in 1110 for r = 01, and in
* 1110 and 1100 for r = 10 (and 11), inside the high phase of fb.
Xq3in q3_b q3 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xq3ip q3_b q3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xm1n q1 r1 msel vss sg13_lv_nmos w=0.15u l=0.13u
Xm1p q1 r1_b msel vddd sg13_lv_pmos w=0.3u l=0.13u
Xm3n q3_b sel3 msel vss sg13_lv_nmos w=0.15u l=0.13u
Xm3p q3_b sel3_b msel vddd sg13_lv_pmos w=0.3u l=0.13u
Xmz msel selz vss vss sg13_lv_nmos w=0.3u l=0.13u
Xmcna mc_next_b msel mcn_s vss sg13_lv_nmos w=0.45u l=0.13u
Xmcnb mcn_s q2 vss vss sg13_lv_nmos w=0.45u l=0.13u
Xmcnc mc_next_b msel vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xmcnd mc_next_b q2 vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xmcnk mcn_s q2 mc_next_b vddd sg13_lv_pmos w=0.3u l=0.13u               ; narrow, a smaller kick from q2's rising edge
Xmcin mc_next mc_next_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xmcip mc_next mc_next_b vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xwq3b q3_b vss cparasitic c=3f
Xwmsel msel vss cparasitic c=3f
Xwmcnb mc_next_b vss cparasitic c=5f
Xwmcn mc_next vss cparasitic c=3f

* mc flop
Xf4c1n f4_ckb pck vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf4c1p f4_ckb pck vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf4c2n f4_cki f4_ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf4c2p f4_cki f4_ckb vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf4t1n mc_next f4_ckb f4_m vss sg13_lv_nmos w=0.3u l=0.13u
Xf4t1p mc_next f4_cki f4_m vddd sg13_lv_pmos w=0.45u l=0.13u
Xf4g1n f4_mb f4_m vss vss sg13_lv_nmos w=0.3u l=0.13u
Xf4g1p f4_mb f4_m vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xf4f1n f4_mf f4_mb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xf4f1p f4_mf f4_mb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf4t2n f4_mf f4_cki f4_m vss sg13_lv_nmos w=0.15u l=0.26u
Xf4t2p f4_mf f4_ckb f4_m vddd sg13_lv_pmos w=0.3u l=0.26u
Xf4t3n f4_mb f4_cki f4_s vss sg13_lv_nmos w=0.3u l=0.13u
Xf4t3p f4_mb f4_ckb f4_s vddd sg13_lv_pmos w=0.45u l=0.13u
Xf4g2n mc f4_s vss vss sg13_lv_nmos w=1u l=0.13u                        ; mc drives the prescaler's first stage
Xf4g2p mc f4_s vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xf4f2n mc_k mc vss vss sg13_lv_nmos w=0.15u l=0.26u
Xf4f2p mc_k mc vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xf4t4n mc_k f4_ckb f4_s vss sg13_lv_nmos w=0.15u l=0.26u
Xf4t4p mc_k f4_cki f4_s vddd sg13_lv_pmos w=0.3u l=0.26u
Xf4_hold f4_m vss cap_cmim w=1.8u l=1.8u
Xwf41 f4_ckb vss cparasitic c=5f
Xwf42 f4_cki vss cparasitic c=5f
Xwf43 f4_m vss cparasitic c=5f
Xwf44 f4_s vss cparasitic c=5f
Xwf45 f4_mb vss cparasitic c=5f
Xwf47 f4_mf vss cparasitic c=4f
Xwf48 mc_k vss cparasitic c=5f

* feedback clock
Xfb1n fb_b q3 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xfb1p fb_b q3 vddd vddd sg13_lv_pmos w=0.45u l=0.13u
Xfb2n fb fb_b vss vss sg13_lv_nmos w=1u l=0.13u                         ; PFD, BBPD and logic clocks with wire, about 30 fF
Xfb2p fb fb_b vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xwfbb fb_b vss cparasitic c=4f
Xwmc mc vss cparasitic c=10f
Xwfb fb vss cparasitic c=10f
.ends swallow
