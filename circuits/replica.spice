* Replica half stage and low-noise amplifier that set the ring load gates

.subckt replica tailr vpl ib_sw ib_amp vdda vss

* quarter half stage, on side
Xq0 rep vdda tailr vss npn13G2 Nx=1 le=0.9u                 ; quarter of a ring pair device
Xm0 rep vpl vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1         ; quarter of a ring load
Xrp vdda rep vss rppd w=0.5u l=2.45u                       ; quarter of its rppd, 1.38 kOhm

* swing reference
Xr0 vdda ib_sw vss rppd w=1u l=15.3u                        ; 4 kOhm, 0.4 V at 100 uA
Xr1 ib_sw ref vss rppd w=0.5u l=19u                         ; 10 kOhm
Xc0 ref vdda cap_cmim w=103u l=103u                         ; 16 pF, corner near 0.8 MHz

* bias
Xp0 ib_amp ib_amp vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2   ; 50 uA diode
Xp1 nbias ib_amp vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2
Xn0 nbias nbias vss vss sg13_lv_nmos w=8u l=1u ng=2          ; L=1u for flicker
Xr5 nbias nfilter vss rppd w=0.5u l=97u                     ; 50 kOhm
Xc2 nfilter vss cap_cmim w=51.6u l=51.6u                    ; 4 pF, mirror noise corner near 0.8 MHz
Xn1 tail1 nfilter vss vss sg13_lv_nmos w=64u l=1u ng=16      ; 400 uA, 8x
Xn2 tail2 nfilter vss vss sg13_lv_nmos w=24u l=1u ng=6       ; 150 uA, 3x

* input stage
Xq1 xref ref tail1 vss npn13G2 Nx=4 le=0.9u                 ; 200 uA each for noise
Xq2 xrep rep tail1 vss npn13G2 Nx=4 le=0.9u
Xr2 vdda xref vss rppd w=2u l=9u                            ; 1.2 kOhm, gain near 9
Xr3 vdda xrep vss rppd w=2u l=9u

* output stage
* vpl hangs from vdda on Xr4, so it sits at vdda when the bias is off and can fall
* no further than Xr4 times the tail, 1.2 V below vdda. This keeps every load gate
* within 1.32 V of its source in every state.
Xn3 vpl xrep tail2 vss sg13_hv_nmos w=24u l=0.45u ng=6       ; 3:1 to Xn4, balanced near 75% steering
Xn4 vdda xref tail2 vss sg13_hv_nmos w=8u l=0.45u ng=2
Xr4 vdda vpl vss rppd w=1u l=30.7u                          ; 8 kOhm
Xc1 vpl vdda cap_cmim w=10u l=10u                           ; 0.15 pF, with the load gates sets the dominant pole

.ends replica
