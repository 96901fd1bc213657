* swallow: modulus control and feedback clock, divide-by-14/15/16 with the prescaler

.subckt swallow pck r0 r1 mc fb vddd vss

* seven-state twisted ring
* States q3..q0 run 0000 0001 0011 0111 1110 1100 1000. The NOR feedback
* drops 1111 from the plain Johnson ring and draws every other state into
* the cycle within five clocks, so no reset is needed.
Xf0 q0 q0b pck d0 vddd vddd vss sg13g2_dfrbp_1
Xf1 q1 q1b pck q0 vddd vddd vss sg13g2_dfrbp_1
Xf2 q2 q2b pck q1 vddd vddd vss sg13g2_dfrbp_1
Xf3 q3 q3b pck q2 vddd vddd vss sg13g2_dfrbp_1
Xg0 d0 q3 q2 vddd vss sg13g2_nor2_1

* modulus control
* mc is decoded one state ahead and registered, so it settles one
* clock-to-output delay after pck. It is high in 1110 for r = 01, and in
* 1110 and 1100 for r = 10 (and 11), both inside the high phase of fb,
* which keeps the duty near half.
Xg1 sel r1 q1 r0 q3b vddd vss sg13g2_a22oi_1
Xg2 mc_next q2b sel vddd vss sg13g2_nor2_1
Xf4 mc mc_b pck mc_next vddd vddd vss sg13g2_dfrbp_2                   ; double drive, mc is the critical path

* feedback clock
Xg3 fb q3 vddd vss sg13g2_buf_4                                          ; fb clocks the logic, PFD and BBPD
Xwq3 q3 vss cparasitic c=3f
Xwmc mc vss cparasitic c=5f
Xwfb fb vss cparasitic c=10f
.ends swallow
