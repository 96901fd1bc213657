* charge pump, mirrored from the tail current
.subckt pump up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd vss

* tail current sense
* The bias sinks 1/48 of a bias tail and the DAC 1/48 of a DAC tail from this diode.
xps ib_pump ib_pump vdda vdda sg13_lv_pmos w=2u l=1u m=16       $ 16 units, 2.2 uA each at 1.7 mA tails
xrs idac_ref ib_pump vss rppd w=2u l=1u                         $ joining strap
xws ib_pump vss cparasitic c=20f

* alpha legs, base 4 units and 1.2 units a step
xpa pa ib_pump vdda vdda sg13_lv_pmos w=2u l=1u m=4
xca na0 vss pa vdda sg13_hv_pmos w=2u l=0.45u m=4
xpa0 pa0 ib_pump vdda vdda sg13_lv_pmos w=2.4u l=1u m=1         $ 1.2 units, steps of 0.016
xca0 na0 sel0 pa0 vdda sg13_hv_pmos w=2.4u l=0.45u m=1      $ cascode doubles as the select switch
xpa1 pa1 ib_pump vdda vdda sg13_lv_pmos w=2.4u l=1u m=2
xca1 na0 sel1 pa1 vdda sg13_hv_pmos w=2.4u l=0.45u m=2
xpa2 pa2 ib_pump vdda vdda sg13_lv_pmos w=2.4u l=1u m=4
xca2 na0 sel2 pa2 vdda sg13_hv_pmos w=2.4u l=0.45u m=4
xna na0 na0 vss vss sg13_lv_nmos w=16u l=1u ng=4                $ 4u fingers as in the sinks, l=1u for a ratio that holds over corners
xrna na0 ga vss rppd w=2u l=100u                                $ 13 kOhm
xcna ga vss cap_cmim w=90u l=90u                                $ 12 pF holds ga against drain kicks
xwa ga vss cparasitic c=30f

* alpha select level shift
xai0 ab0 a0 vddd vss sg13g2_inv_1
xan0 sel0 a0 vss vss sg13_hv_nmos w=1u l=0.45u
xam0 selb0 ab0 vss vss sg13_hv_nmos w=1u l=0.45u
xap0 sel0 selb0 vdda vdda sg13_hv_pmos w=0.3u l=0.45u
xaq0 selb0 sel0 vdda vdda sg13_hv_pmos w=0.3u l=0.45u
xai1 ab1 a1 vddd vss sg13g2_inv_1
xan1 sel1 a1 vss vss sg13_hv_nmos w=1u l=0.45u
xam1 selb1 ab1 vss vss sg13_hv_nmos w=1u l=0.45u
xap1 sel1 selb1 vdda vdda sg13_hv_pmos w=0.3u l=0.45u
xaq1 selb1 sel1 vdda vdda sg13_hv_pmos w=0.3u l=0.45u
xai2 ab2 a2 vddd vss sg13g2_inv_1
xan2 sel2 a2 vss vss sg13_hv_nmos w=1u l=0.45u
xam2 selb2 ab2 vss vss sg13_hv_nmos w=1u l=0.45u
xap2 sel2 selb2 vdda vdda sg13_hv_pmos w=0.3u l=0.45u
xaq2 selb2 sel2 vdda vdda sg13_hv_pmos w=0.3u l=0.45u

* standing source, equal to the dn sink
* gp is not filtered: the standing source and the dn sink then carry the same noise
* of ga at every frequency, and it cancels in the tail. The PMOS side drops 0.1 V on
* its source resistors.
xnc pc ga vss vss sg13_lv_nmos w=16u l=1u ng=4 m=4                 $ four times xna, for a quieter source
xcc gp vdda pc vss sg13_hv_nmos w=8u l=0.45u                     $ keeps pc below 0.8 V in pd
xpc gp gp spc vdda sg13_lv_pmos w=4u l=0.5u m=40                 $ xnc runs 24% above xna at its higher drain
xrspc vdda spc vss rppd w=0.5u l=1.4u                            $ 0.85 kOhm, 2.4 times a source's
xwp gp vss cparasitic c=30f

* up and dn drive
* The drive stays as it was when the switches doubled, so their edges slow down: a
* faster edge moves the ring through the replica's tail as a net pulse would.
* The switches are hv NMOS gated at vddd level, so no level shifter sits in the pulse path.
* Both chains are identical, so their delays cancel in the net charge.
xgupn upn up pump_en vddd vss sg13g2_nand2_1
xgup upg upn vddd vss sg13g2_inv_1
xdupt1 uptm upg vddd vss sg13g2_inv_2
xdupt2 up_q uptm vddd vddd sg13_lv_pmos w=24u l=0.13u ng=4   $ rise leads fall, so the pair overlaps
xdupt3 up_q uptm vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xdupgn upnd vddd upn vss sg13_lv_nmos w=1.5u l=0.13u            $ pass gate in place of an inverter delay
xdupgp upnd vss upn vddd sg13_lv_pmos w=2.24u l=0.13u
xdupb1 upbm upnd vddd vss sg13g2_inv_2
xdupb2 up_qb upbm vddd vddd sg13_lv_pmos w=24u l=0.13u ng=4
xdupb3 up_qb upbm vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xwupq up_q vss cparasitic c=30f
xwupqb up_qb vss cparasitic c=30f
xgdnn dnn dn pump_en vddd vss sg13g2_nand2_1
xgdn dng dnn vddd vss sg13g2_inv_1
xddnt1 dntm dng vddd vss sg13g2_inv_2
xddnt2 dn_q dntm vddd vddd sg13_lv_pmos w=24u l=0.13u ng=4
xddnt3 dn_q dntm vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xddngn dnnd vddd dnn vss sg13_lv_nmos w=1.5u l=0.13u
xddngp dnnd vss dnn vddd sg13_lv_pmos w=2.24u l=0.13u
xddnb1 dnbm dnnd vddd vss sg13g2_inv_2
xddnb2 dn_qb dnbm vddd vddd sg13_lv_pmos w=24u l=0.13u ng=4
xddnb3 dn_qb dnbm vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xwdnq dn_q vss cparasitic c=30f
xwdnqb dn_qb vss cparasitic c=30f

* tail0
xsa0 sa0 ga vss vss sg13_lv_nmos w=192u l=1u ng=48          $ 12x the alpha diode, centres alpha*gamma over the corners
xsb0 sb0 ga vss vss sg13_lv_nmos w=192u l=1u ng=48
xta0 tail0 dn_qb sa0 vss sg13_hv_nmos w=48u l=0.45u          $ 0.85 V drive from vddd, wide so the sink's drain varies little over corners
xda0 dump0 dn_q sa0 vss sg13_hv_nmos w=48u l=0.45u
xtb0 tail0 up_q sb0 vss sg13_hv_nmos w=48u l=0.45u
xka0 tail0 dn_q tail0 vss sg13_hv_nmos w=24.0u l=0.45u          $ half-size dummies cancel gate feedthrough
xkb0 tail0 up_qb tail0 vss sg13_hv_nmos w=24.0u l=0.45u
xdb0 dump0 up_qb sb0 vss sg13_hv_nmos w=48u l=0.45u
xqd0 vdda vdda dump0 vss npn13G2 Nx=1                     $ dump a Vbe below vdda, as the tail is
xrd0 dump0 vss vss rppd w=0.5u l=70u                        $ 35 kOhm bleed keeps the dump biased during up
xpp0 pp0 gp sp0 vdda sg13_lv_pmos w=4u l=0.5u m=96
xrsp0 vdda sp0 vss rppd w=3.13u l=4u                          $ 0.36 kOhm, 0.1 V
xcp0 tail0 vss pp0 vdda sg13_hv_pmos w=46.0u l=0.45u

* tail1
xsa1 sa1 ga vss vss sg13_lv_nmos w=192u l=1u ng=48
xsb1 sb1 ga vss vss sg13_lv_nmos w=192u l=1u ng=48
xta1 tail1 dn_qb sa1 vss sg13_hv_nmos w=48u l=0.45u
xda1 dump1 dn_q sa1 vss sg13_hv_nmos w=48u l=0.45u
xtb1 tail1 up_q sb1 vss sg13_hv_nmos w=48u l=0.45u
xka1 tail1 dn_q tail1 vss sg13_hv_nmos w=24.0u l=0.45u
xkb1 tail1 up_qb tail1 vss sg13_hv_nmos w=24.0u l=0.45u
xdb1 dump1 up_qb sb1 vss sg13_hv_nmos w=48u l=0.45u
xqd1 vdda vdda dump1 vss npn13G2 Nx=1
xrd1 dump1 vss vss rppd w=0.5u l=70u
xpp1 pp1 gp sp1 vdda sg13_lv_pmos w=4u l=0.5u m=96
xrsp1 vdda sp1 vss rppd w=3.13u l=4u
xcp1 tail1 vss pp1 vdda sg13_hv_pmos w=46.0u l=0.45u

* tail2
xsa2 sa2 ga vss vss sg13_lv_nmos w=192u l=1u ng=48
xsb2 sb2 ga vss vss sg13_lv_nmos w=192u l=1u ng=48
xta2 tail2 dn_qb sa2 vss sg13_hv_nmos w=48u l=0.45u
xda2 dump2 dn_q sa2 vss sg13_hv_nmos w=48u l=0.45u
xtb2 tail2 up_q sb2 vss sg13_hv_nmos w=48u l=0.45u
xka2 tail2 dn_q tail2 vss sg13_hv_nmos w=24.0u l=0.45u
xkb2 tail2 up_qb tail2 vss sg13_hv_nmos w=24.0u l=0.45u
xdb2 dump2 up_qb sb2 vss sg13_hv_nmos w=48u l=0.45u
xqd2 vdda vdda dump2 vss npn13G2 Nx=1
xrd2 dump2 vss vss rppd w=0.5u l=70u
xpp2 pp2 gp sp2 vdda sg13_lv_pmos w=4u l=0.5u m=96
xrsp2 vdda sp2 vss rppd w=3.13u l=4u
xcp2 tail2 vss pp2 vdda sg13_hv_pmos w=46.0u l=0.45u

* tailr, as a ring tail
xsar sar ga vss vss sg13_lv_nmos w=192u l=1u ng=48
xsbr sbr ga vss vss sg13_lv_nmos w=192u l=1u ng=48
xtar tailr dn_qb sar vss sg13_hv_nmos w=48u l=0.45u
xdar dumpr dn_q sar vss sg13_hv_nmos w=48u l=0.45u
xtbr tailr up_q sbr vss sg13_hv_nmos w=48u l=0.45u
xkar tailr dn_q tailr vss sg13_hv_nmos w=24.0u l=0.45u
xkbr tailr up_qb tailr vss sg13_hv_nmos w=24.0u l=0.45u
xdbr dumpr up_qb sbr vss sg13_hv_nmos w=48u l=0.45u
xqdr vdda vdda dumpr vss npn13G2 Nx=1
xrdr dumpr vss vss rppd w=0.5u l=70u
xppr ppr gp spr vdda sg13_lv_pmos w=4u l=0.5u m=96
xrspr vdda spr vss rppd w=3.13u l=4u
xcpr tailr vss ppr vdda sg13_hv_pmos w=46.0u l=0.45u

.ends pump
