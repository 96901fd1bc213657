* Replica half stage and low-noise amplifier that set the ring load gates

.subckt replica tailr vpl ib_sw ib_amp vdda vss

* half stage, on side
* A whole half stage: the loop copies any change of this load onto all six ring
* loads, so its flicker must be no larger than that of one ring load.
Xq0 rep vdda tailr vss npn13G2 Nx=4 le=0.9u                 ; a ring pair device
Xm0 rep vpl vdda vdda sg13_lv_pmos w=32u l=0.26u ng=8        ; a ring load
Xrp vdda rep vss rppd w=2u l=2.4u                          ; a ring rppd, 345 Ohm

* swing reference
* No filter on ref: ib_sw and the replica tail share one diode, and filtering one
* of them would stop their common noise from cancelling.
Xr0 vdda ib_sw vss rppd w=2u l=3.1u                         ; 437 Ohm, 0.34 V at 0.78 mA

* bias
Xp0 ib_amp ib_amp sp0 vdda sg13_lv_pmos w=4u l=0.5u ng=2    ; 50 uA diode
Xr6 vdda sp0 vss rppd w=0.5u l=10u                          ; 5.2 kOhm, 0.26 V
Xp1 nbias ib_amp sp1 vdda sg13_lv_pmos w=4u l=0.5u ng=2
Xr7 vdda sp1 vss rppd w=0.5u l=10u
Xn0 nbias nbias vss vss sg13_lv_nmos w=8u l=1u ng=2          ; L=1u for flicker
Xr5 nbias nfilter vss rppd w=0.5u l=97u                     ; 50 kOhm
Xc2 nfilter vss cap_cmim w=103u l=103u                      ; 16 pF, 0.2 MHz: the tails' noise falls where the PLL removes it
Xn1 tail1 nfilter vss vss sg13_lv_nmos w=64u l=1u ng=16      ; 400 uA, 8x
Xn2 tail2 nfilter vss vss sg13_lv_nmos w=32u l=1u ng=8       ; 200 uA, 4x

* input stage
Xq1 xref ib_sw tail1 vss npn13G2 Nx=4 le=0.9u               ; 200 uA each for noise
Xq2 xrep rep tail1 vss npn13G2 Nx=4 le=0.9u
Xr2 vdda xref vss rppd w=2u l=9u                            ; 1.2 kOhm, gain near 9
Xr3 vdda xrep vss rppd w=2u l=9u

* output stage
* vpl hangs from vdda on Xr4, so it sits at vdda when the bias is off and can fall
* no further than Xr4 times the tail, 1.2 V below vdda. This keeps every load gate
* within 1.32 V of its source in every state.
Xn3 vpl xrep tail2 vss sg13_hv_nmos w=24u l=0.45u ng=6       ; 3:1 to Xn4, balanced near 75% steering
Xn4 vdda xref tail2 vss sg13_hv_nmos w=8u l=0.45u ng=2
Xr4 vdda vpl vss rppd w=1u l=22.8u                          ; 6 kOhm, with 200 uA for the seven load gates

.ends replica
