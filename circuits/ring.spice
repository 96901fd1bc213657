* Three-stage npn13G2 CML ring with a 5-bit switched cap_cmim band bank

.subckt ring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda vss

* Each load is an rppd in parallel with a PMOS whose gate the replica sets. The rppd
* keeps the load nearly linear over the swing, which a triode PMOS alone is not, and
* the PMOS still carries a fifth of the least tail current with the pump fully down.
* The PMOS is at twice the least length, four times the first cut's gate area for
* its flicker, at the same W/L and so the same overdrive.

* stage 1, drives the divider
Xq1a ckn ring3n tail0 vss npn13G2 Nx=4 le=0.9u                ; 2 mA at 0.5 mA an emitter
Xq1b ckp ring3p tail0 vss npn13G2 Nx=4 le=0.9u
Xm1a ckn vpl vdda vdda sg13_lv_pmos w=32u l=0.26u ng=8        ; 35 to 50% of the tail
Xm1b ckp vpl vdda vdda sg13_lv_pmos w=32u l=0.26u ng=8
Xr1a vdda ckn vss rppd w=2u l=2.4u                            ; 345 Ohm, 1.15 mA at the 0.4 V swing
Xr1b vdda ckp vss rppd w=2u l=2.4u
Xc1p ckp vss cap_cmim w=12.7u l=12.7u                         ; 244 fF, sets the top band, 63% of the node there
Xc1n ckn vss cap_cmim w=12.7u l=12.7u

* stage 2, drives the output buffer
Xq2a bufn ckp tail1 vss npn13G2 Nx=4 le=0.9u
Xq2b bufp ckn tail1 vss npn13G2 Nx=4 le=0.9u
Xm2a bufn vpl vdda vdda sg13_lv_pmos w=32u l=0.26u ng=8
Xm2b bufp vpl vdda vdda sg13_lv_pmos w=32u l=0.26u ng=8
Xr2a vdda bufn vss rppd w=2u l=2.4u
Xr2b vdda bufp vss rppd w=2u l=2.4u
Xc2p bufp vss cap_cmim w=12.7u l=12.7u
Xc2n bufn vss cap_cmim w=12.7u l=12.7u

* stage 3, dummy load, feeds stage 1 inverted
Xq3a ring3n bufp tail2 vss npn13G2 Nx=4 le=0.9u
Xq3b ring3p bufn tail2 vss npn13G2 Nx=4 le=0.9u
Xm3a ring3n vpl vdda vdda sg13_lv_pmos w=32u l=0.26u ng=8
Xm3b ring3p vpl vdda vdda sg13_lv_pmos w=32u l=0.26u ng=8
Xr3a vdda ring3n vss rppd w=2u l=2.4u
Xr3b vdda ring3p vss rppd w=2u l=2.4u
Xc3p ring3p vss cap_cmim w=12.7u l=12.7u
Xc3n ring3n vss cap_cmim w=12.7u l=12.7u
Xd3p ring3p vss cap_cmim w=3.1u l=3.1u                        ; 15 fF, as the divider or buffer input
Xd3n ring3n vss cap_cmim w=3.1u l=3.1u

* stage 1 band bank
* Each bit switches its cap pair differentially, so a side sees half the switch
* resistance. The rppd resistors hold both switch terminals at 0 V, so the switches
* are sg13_lv NMOS gated straight from the band bits.
Xb1p0 ckp ckp_bit0 cap_cmim w=4u l=4u                         ; 25 fF LSB
Xb1n0 ckn ckn_bit0 cap_cmim w=4u l=4u
Xs1_0 ckp_bit0 b0 ckn_bit0 vss sg13_lv_nmos w=3.6u l=0.13u ng=2 ; Ron x C 2.5 ps a side, 3.4 ps at ss
Xr1p0 ckp_bit0 vss vss rppd w=0.5u l=38u                      ; 20 kOhm
Xr1n0 ckn_bit0 vss vss rppd w=0.5u l=38u
Xb1p1 ckp ckp_bit1 cap_cmim w=4u l=8u
Xb1n1 ckn ckn_bit1 cap_cmim w=4u l=8u
Xs1_1 ckp_bit1 b1 ckn_bit1 vss sg13_lv_nmos w=7.2u l=0.13u ng=4
Xr1p1 ckp_bit1 vss vss rppd w=0.5u l=38u
Xr1n1 ckn_bit1 vss vss rppd w=0.5u l=38u
Xb1p2 ckp ckp_bit2 cap_cmim w=8u l=8u
Xb1n2 ckn ckn_bit2 cap_cmim w=8u l=8u
Xs1_2 ckp_bit2 b2 ckn_bit2 vss sg13_lv_nmos w=14.4u l=0.13u ng=8
Xr1p2 ckp_bit2 vss vss rppd w=0.5u l=38u
Xr1n2 ckn_bit2 vss vss rppd w=0.5u l=38u
Xb1p3 ckp ckp_bit3 cap_cmim w=8u l=16u
Xb1n3 ckn ckn_bit3 cap_cmim w=8u l=16u
Xs1_3 ckp_bit3 b3 ckn_bit3 vss sg13_lv_nmos w=28.8u l=0.13u ng=16
Xr1p3 ckp_bit3 vss vss rppd w=0.5u l=38u
Xr1n3 ckn_bit3 vss vss rppd w=0.5u l=38u
Xb1p4 ckp ckp_bit4 cap_cmim w=16u l=16u                       ; 16 units
Xb1n4 ckn ckn_bit4 cap_cmim w=16u l=16u
Xs1_4 ckp_bit4 b4 ckn_bit4 vss sg13_lv_nmos w=57.6u l=0.13u ng=32
Xr1p4 ckp_bit4 vss vss rppd w=0.5u l=38u
Xr1n4 ckn_bit4 vss vss rppd w=0.5u l=38u

* stage 2 band bank
Xb2p0 bufp bufp_bit0 cap_cmim w=4u l=4u
Xb2n0 bufn bufn_bit0 cap_cmim w=4u l=4u
Xs2_0 bufp_bit0 b0 bufn_bit0 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
Xr2p0 bufp_bit0 vss vss rppd w=0.5u l=38u
Xr2n0 bufn_bit0 vss vss rppd w=0.5u l=38u
Xb2p1 bufp bufp_bit1 cap_cmim w=4u l=8u
Xb2n1 bufn bufn_bit1 cap_cmim w=4u l=8u
Xs2_1 bufp_bit1 b1 bufn_bit1 vss sg13_lv_nmos w=7.2u l=0.13u ng=4
Xr2p1 bufp_bit1 vss vss rppd w=0.5u l=38u
Xr2n1 bufn_bit1 vss vss rppd w=0.5u l=38u
Xb2p2 bufp bufp_bit2 cap_cmim w=8u l=8u
Xb2n2 bufn bufn_bit2 cap_cmim w=8u l=8u
Xs2_2 bufp_bit2 b2 bufn_bit2 vss sg13_lv_nmos w=14.4u l=0.13u ng=8
Xr2p2 bufp_bit2 vss vss rppd w=0.5u l=38u
Xr2n2 bufn_bit2 vss vss rppd w=0.5u l=38u
Xb2p3 bufp bufp_bit3 cap_cmim w=8u l=16u
Xb2n3 bufn bufn_bit3 cap_cmim w=8u l=16u
Xs2_3 bufp_bit3 b3 bufn_bit3 vss sg13_lv_nmos w=28.8u l=0.13u ng=16
Xr2p3 bufp_bit3 vss vss rppd w=0.5u l=38u
Xr2n3 bufn_bit3 vss vss rppd w=0.5u l=38u
Xb2p4 bufp bufp_bit4 cap_cmim w=16u l=16u
Xb2n4 bufn bufn_bit4 cap_cmim w=16u l=16u
Xs2_4 bufp_bit4 b4 bufn_bit4 vss sg13_lv_nmos w=57.6u l=0.13u ng=32
Xr2p4 bufp_bit4 vss vss rppd w=0.5u l=38u
Xr2n4 bufn_bit4 vss vss rppd w=0.5u l=38u

* stage 3 band bank
Xb3p0 ring3p ring3p_bit0 cap_cmim w=4u l=4u
Xb3n0 ring3n ring3n_bit0 cap_cmim w=4u l=4u
Xs3_0 ring3p_bit0 b0 ring3n_bit0 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
Xr3p0 ring3p_bit0 vss vss rppd w=0.5u l=38u
Xr3n0 ring3n_bit0 vss vss rppd w=0.5u l=38u
Xb3p1 ring3p ring3p_bit1 cap_cmim w=4u l=8u
Xb3n1 ring3n ring3n_bit1 cap_cmim w=4u l=8u
Xs3_1 ring3p_bit1 b1 ring3n_bit1 vss sg13_lv_nmos w=7.2u l=0.13u ng=4
Xr3p1 ring3p_bit1 vss vss rppd w=0.5u l=38u
Xr3n1 ring3n_bit1 vss vss rppd w=0.5u l=38u
Xb3p2 ring3p ring3p_bit2 cap_cmim w=8u l=8u
Xb3n2 ring3n ring3n_bit2 cap_cmim w=8u l=8u
Xs3_2 ring3p_bit2 b2 ring3n_bit2 vss sg13_lv_nmos w=14.4u l=0.13u ng=8
Xr3p2 ring3p_bit2 vss vss rppd w=0.5u l=38u
Xr3n2 ring3n_bit2 vss vss rppd w=0.5u l=38u
Xb3p3 ring3p ring3p_bit3 cap_cmim w=8u l=16u
Xb3n3 ring3n ring3n_bit3 cap_cmim w=8u l=16u
Xs3_3 ring3p_bit3 b3 ring3n_bit3 vss sg13_lv_nmos w=28.8u l=0.13u ng=16
Xr3p3 ring3p_bit3 vss vss rppd w=0.5u l=38u
Xr3n3 ring3n_bit3 vss vss rppd w=0.5u l=38u
Xb3p4 ring3p ring3p_bit4 cap_cmim w=16u l=16u
Xb3n4 ring3n ring3n_bit4 cap_cmim w=16u l=16u
Xs3_4 ring3p_bit4 b4 ring3n_bit4 vss sg13_lv_nmos w=57.6u l=0.13u ng=32
Xr3p4 ring3p_bit4 vss vss rppd w=0.5u l=38u
Xr3n4 ring3n_bit4 vss vss rppd w=0.5u l=38u

.ends ring
