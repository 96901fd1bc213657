* 8-bit tail current DAC
.subckt dac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd vss

* unit cell reference
* The reference runs at 80 uA into 148 units, and the reference and output mirrors
* drop 0.08 to 0.15 V on source resistors: the DAC's share of the replica tail
* current is frequency noise of weight one.
xp0 ib_dac ib_dac s0 vdda sg13_lv_pmos w=16u l=4u                 $ takes the 20 uA bias sink
xr0 vdda s0 vss rppd w=0.5u l=14.2u                                $ 7.5 kOhm, 0.15 V
xp1 pu ib_dac s1 vdda sg13_lv_pmos w=16u l=4u m=4                 $ 80 uA
xr1 vdda s1 vss rppd w=0.5u l=3.4u                                 $ 1.9 kOhm
xc1 nu vss pu vdda sg13_hv_pmos w=8u l=0.45u m=8                 $ holds pu above 0.6 V, wide for xp1's headroom
xn0 nu nu vss vss sg13_lv_nmos w=1u l=4u m=148                    $ 148 units, 0.54 uA each
xwu nu vss cparasitic c=20f

* pedestal of 32 units
* A standing 32 LSB keeps the output diode out of weak inversion at low codes, where
* its ratio to the tail outputs would otherwise grow by half. The bias tails are
* reduced by the same 75 uA.
xup cellp nu vss vss sg13_lv_nmos w=1u l=4u m=32
xsp collect vdda cellp vss sg13_hv_nmos w=0.3u l=0.45u m=32

* bit 0
xi0 db0 d0 vddd vss sg13g2_inv_1
xln0 qb0 d0 vss vss sg13_hv_nmos w=4u l=0.45u           $ hv gate takes vddd data
xlm0 q0 db0 vss vss sg13_hv_nmos w=4u l=0.45u
xlp0 q0 qb0 vdda vdda sg13_hv_pmos w=1u l=0.45u
xlq0 qb0 q0 vdda vdda sg13_hv_pmos w=1u l=0.45u
xu0 cell0 nu vss vss sg13_lv_nmos w=1u l=4u m=1                $ unit current
xsc0 collect q0 cell0 vss sg13_hv_nmos w=0.3u l=0.45u m=1     $ scaled with the cell, equal cell drain voltage
xsd0 vdda qb0 cell0 vss sg13_hv_nmos w=0.3u l=0.45u m=1

* bit 1
xi1 db1 d1 vddd vss sg13g2_inv_1
xln1 qb1 d1 vss vss sg13_hv_nmos w=4u l=0.45u
xlm1 q1 db1 vss vss sg13_hv_nmos w=4u l=0.45u
xlp1 q1 qb1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xlq1 qb1 q1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xu1 cell1 nu vss vss sg13_lv_nmos w=1u l=4u m=2
xsc1 collect q1 cell1 vss sg13_hv_nmos w=0.3u l=0.45u m=2
xsd1 vdda qb1 cell1 vss sg13_hv_nmos w=0.3u l=0.45u m=2

* bit 2
xi2 db2 d2 vddd vss sg13g2_inv_1
xln2 qb2 d2 vss vss sg13_hv_nmos w=4u l=0.45u
xlm2 q2 db2 vss vss sg13_hv_nmos w=4u l=0.45u
xlp2 q2 qb2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xlq2 qb2 q2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xu2 cell2 nu vss vss sg13_lv_nmos w=1u l=4u m=4
xsc2 collect q2 cell2 vss sg13_hv_nmos w=0.3u l=0.45u m=4
xsd2 vdda qb2 cell2 vss sg13_hv_nmos w=0.3u l=0.45u m=4

* bit 3
xi3 db3 d3 vddd vss sg13g2_inv_1
xln3 qb3 d3 vss vss sg13_hv_nmos w=4u l=0.45u
xlm3 q3 db3 vss vss sg13_hv_nmos w=4u l=0.45u
xlp3 q3 qb3 vdda vdda sg13_hv_pmos w=1u l=0.45u
xlq3 qb3 q3 vdda vdda sg13_hv_pmos w=1u l=0.45u
xu3 cell3 nu vss vss sg13_lv_nmos w=1u l=4u m=8
xsc3 collect q3 cell3 vss sg13_hv_nmos w=0.3u l=0.45u m=8
xsd3 vdda qb3 cell3 vss sg13_hv_nmos w=0.3u l=0.45u m=8

* bit 4
xi4 db4 d4 vddd vss sg13g2_inv_1
xln4 qb4 d4 vss vss sg13_hv_nmos w=4u l=0.45u
xlm4 q4 db4 vss vss sg13_hv_nmos w=4u l=0.45u
xlp4 q4 qb4 vdda vdda sg13_hv_pmos w=1u l=0.45u
xlq4 qb4 q4 vdda vdda sg13_hv_pmos w=1u l=0.45u
xu4 cell4 nu vss vss sg13_lv_nmos w=1u l=4u m=16
xsc4 collect q4 cell4 vss sg13_hv_nmos w=0.3u l=0.45u m=16
xsd4 vdda qb4 cell4 vss sg13_hv_nmos w=0.3u l=0.45u m=16

* bit 5
* The level shifters of the three upper bits grow with the switches they drive, so that
* a switch turns on about as fast as its neighbours turn off: at the major carry a slow
* turn-on leaves the output short of 128 units for its delay.
xi5 db5 d5 vddd vss sg13g2_inv_2                 $ drives the 2x shifter
xln5 qb5 d5 vss vss sg13_hv_nmos w=8u l=0.45u
xlm5 q5 db5 vss vss sg13_hv_nmos w=8u l=0.45u
xlp5 q5 qb5 vdda vdda sg13_hv_pmos w=2u l=0.45u      $ 2x, for 32 switch units
xlq5 qb5 q5 vdda vdda sg13_hv_pmos w=2u l=0.45u
xu5 cell5 nu vss vss sg13_lv_nmos w=1u l=4u m=32
xsc5 collect q5 cell5 vss sg13_hv_nmos w=0.3u l=0.45u m=32
xsd5 vdda qb5 cell5 vss sg13_hv_nmos w=0.3u l=0.45u m=32

* bit 6
xi6 db6 d6 vddd vss sg13g2_inv_4                 $ drives the 4x shifter
xln6 qb6 d6 vss vss sg13_hv_nmos w=16u l=0.45u
xlm6 q6 db6 vss vss sg13_hv_nmos w=16u l=0.45u
xlp6 q6 qb6 vdda vdda sg13_hv_pmos w=4u l=0.45u      $ 4x, for 64 switch units
xlq6 qb6 q6 vdda vdda sg13_hv_pmos w=4u l=0.45u
xu6 cell6 nu vss vss sg13_lv_nmos w=1u l=4u m=64
xsc6 collect q6 cell6 vss sg13_hv_nmos w=0.3u l=0.45u m=64
xsd6 vdda qb6 cell6 vss sg13_hv_nmos w=0.3u l=0.45u m=64

* bit 7
xi7 db7 d7 vddd vss sg13g2_inv_8                 $ drives the 8x shifter
xln7 qb7 d7 vss vss sg13_hv_nmos w=32u l=0.45u
xlm7 q7 db7 vss vss sg13_hv_nmos w=32u l=0.45u
xlp7 q7 qb7 vdda vdda sg13_hv_pmos w=8u l=0.45u      $ 8x, for 128 switch units
xlq7 qb7 q7 vdda vdda sg13_hv_pmos w=8u l=0.45u
xu7 cell7 nu vss vss sg13_lv_nmos w=1u l=4u m=128
xsc7 collect q7 cell7 vss sg13_hv_nmos w=0.3u l=0.45u m=128
xsd7 vdda qb7 cell7 vss sg13_hv_nmos w=0.3u l=0.45u m=128

* fold to the output diode
* The fold pair drops at most 0.1 V on its source resistors: a larger drop grows
* with the code, bows the transfer and takes xp3 out of saturation at the top codes.
xp2 collect collect s2 vdda sg13_lv_pmos w=96u l=2u                $ 145 uA full scale with the pedestal
xr2 vdda s2 vss rppd w=1u l=2.4u                                   $ 0.69 kOhm
xp3 po collect s3 vdda sg13_lv_pmos w=96u l=2u
xr3 vdda s3 vss rppd w=1u l=2.4u
xc3 y vss po vdda sg13_hv_pmos w=64u l=0.45u                     $ wide, or xp3 drops out of saturation
xwc collect vss cparasitic c=20f

* output diode with its drain lifted to tail level
* A source follower drives the diode gate, so its drain sits one Vgs higher, above the
* tail voltage. The drain bias that partly cancels the fold mirror error was found by sweep.
xn1 y g1 sn1 vss sg13_lv_nmos w=40u l=0.5u ng=10                 $ 4u fingers as in the outputs
xrn1 sn1 vss vss rppd w=1u l=2.1u                                  $ 0.61 kOhm, 4.8 times an output's
xmf f y g1 vss sg13_lv_nmos w=2u l=0.5u                          $ follower, lifts the drain by 0.4 V
xcf1 vdda vdda f vss sg13_hv_nmos w=2u l=0.45u                    $ keeps f below 0.9 V
xmfb g1 nu vss vss sg13_lv_nmos w=1u l=4u m=20                    $ 9 uA follower bias
xcy y vss cap_cmim w=30u l=30u                                   $ loop compensation
xwy y vss cparasitic c=10f

* 10 MHz filter
xrf g1 gd vss rppd w=1u l=17u                                      $ 4.5 kOhm
xcf gd vss cap_cmim w=20u l=20u                                    $ 0.6 pF beside 2.5 pF of gates
xwg gd vss cparasitic c=20f

* outputs
* The source resistors drop at most 85 mV, so that an output still holds its current
* when a ring tail dips at a zero crossing at 1.425 V and -40 C.
xo0 tail0 gd so0 vss sg13_lv_nmos w=192u l=0.5u ng=48             $ 4.8x, 2.35 uA per code
xro0 so0 vss vss rppd w=9.6u l=4.5u                                $ 128 Ohm
xo1 tail1 gd so1 vss sg13_lv_nmos w=192u l=0.5u ng=48
xro1 so1 vss vss rppd w=9.6u l=4.5u
xo2 tail2 gd so2 vss sg13_lv_nmos w=192u l=0.5u ng=48
xro2 so2 vss vss rppd w=9.6u l=4.5u
xor tailr gd sor vss sg13_lv_nmos w=192u l=0.5u ng=48             $ as a ring tail
xror sor vss vss rppd w=9.6u l=4.5u
xoi ci gd soi vss sg13_lv_nmos w=3.8u l=0.5u                       $ 1/48 of a tail at its higher drain
xroi soi vss vss rppd w=0.5u l=11.5u                                $ 48 times an output's
xci idac_ref vdda ci vss sg13_hv_nmos w=4u l=0.45u                 $ cascode, pin swings to vdda
xw0 tail0 vss cparasitic c=20f
xw1 tail1 vss cparasitic c=20f
xw2 tail2 vss cparasitic c=20f
xwr tailr vss cparasitic c=20f
xwi idac_ref vss cparasitic c=10f
.ends dac
