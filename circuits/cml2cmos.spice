* cml2cmos: CML to CMOS converter, vdda to vddd

.subckt cml2cmos d2p d2n ck vdda vddd vss

* input coupling
* Only d2p is converted. d2n drives a copy of the first stage, so the
* divider outputs stay balanced and the copy input sits at the same level.
Xcp d2p in cap_cmim w=6u l=6u                                          ; 54 fF against about 12 fF of gate
Xcn d2n dummy cap_cmim w=6u l=6u
Xwin in vss cparasitic c=3f
Xwdm dummy vss cparasitic c=3f
Xnd odummy dummy vss vss sg13_lv_nmos w=1.5u l=0.13u
Xpd odummy dummy vddd vddd sg13_lv_pmos w=2.5u l=0.13u
Xrd odummy dummy vss rppd w=0.5u l=76u

* self-biased first stage
* The feedback resistor holds the average output at the input level, so the
* stage corrects its own duty cycle toward the trip point.
Xn1 o1 in vss vss sg13_lv_nmos w=1.5u l=0.13u
Xp1 o1 in vddd vddd sg13_lv_pmos w=2.5u l=0.13u                       ; trip near vddd/2
Xrf o1 in vss rppd w=0.5u l=76u                                        ; 40 kOhm, corner near 60 MHz

* gain stages
Xn2 o2 o1 vss vss sg13_lv_nmos w=1.5u l=0.13u
Xp2 o2 o1 vddd vddd sg13_lv_pmos w=2.5u l=0.13u
Xn3 o3 o2 vss vss sg13_lv_nmos w=1.5u l=0.13u
Xp3 o3 o2 vddd vddd sg13_lv_pmos w=2.5u l=0.13u

* output driver
Xn4 ck o3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2                      ; prescaler clock gates and wire, about 20 fF
Xp4 ck o3 vddd vddd sg13_lv_pmos w=3.4u l=0.13u ng=2
Xwck ck vss cparasitic c=5f
.ends cml2cmos
