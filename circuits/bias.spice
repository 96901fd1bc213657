* bias current distribution
.subckt bias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda vss

* power-down level shift
xlsn run pd vss vss sg13_hv_nmos w=1u l=0.45u
xlsp run vss vdda vdda sg13_hv_pmos w=0.5u l=2u        $ weak pull-up, a few uA in pd

* start-up windows
* From pd falling, wa is high until the delayed run wd crosses the NOR threshold, and wl
* until the later copy we does. wa boosts the amplifier and joins o to ot, and wl
* bypasses xrf and xrhf and keeps a small switch across xrot. Both are low in
* power-down and in the operating point, where the gates draw no current.
xwi1n rb run vss vss sg13_hv_nmos w=1u l=0.45u
xwi1p rb run vdda vdda sg13_hv_pmos w=1u l=0.45u
xwi2n rq rb vss vss sg13_hv_nmos w=1u l=0.45u
xwi2p rq rb vdda vdda sg13_hv_pmos w=1u l=0.45u
xwr1 rq wd vss rppd w=0.5u l=500u                      $ 260 kOhm
xwc1 wd vss cap_cmim w=36u l=36u                       $ 1.9 pF, wa closes about 0.5 us after pd falls
xwr2 wd we vss rppd w=0.5u l=400u                      $ 200 kOhm
xwc2 we vss cap_cmim w=30u l=30u                       $ 1.35 pF, wl about 0.3 us later
xan1 wa rb vss vss sg13_hv_nmos w=1u l=0.45u
xan2 wa wd vss vss sg13_hv_nmos w=1u l=0.45u
xap1 am rb vdda vdda sg13_hv_pmos w=2u l=0.45u
xap2 wa wd am vdda sg13_hv_pmos w=2u l=0.45u
xln1 wl rb vss vss sg13_hv_nmos w=1u l=0.45u
xln2 wl we vss vss sg13_hv_nmos w=1u l=0.45u
xlp1 lm rb vdda vdda sg13_hv_pmos w=2u l=0.45u
xlp2 wl we lm vdda sg13_hv_pmos w=2u l=0.45u

* lv switch gates
* fg is low in the window and in power-down, so the lv switches on vbgf and gh never
* see vdda while those nodes sit at 0. fo and fs follow ot one hv PMOS threshold down
* while wa is high, which holds the lv switches across xrot below 1.1 V while ot starts
* from vdda. Once wa falls they float low until their pull-ups turn on.
xfn1 fg rb vss vss sg13_hv_nmos w=1u l=0.45u
xfn2 fg wl vss vss sg13_hv_nmos w=1u l=0.45u
xfp1 fm rb vdda vdda sg13_hv_pmos w=2u l=0.45u
xfp2 fg wl fm vdda sg13_hv_pmos w=2u l=0.45u
xfop fo wa vdda vdda sg13_hv_pmos w=1u l=0.45u
xfod fo fo ot vdda sg13_hv_pmos w=60u l=0.45u          $ wide, so the pull fades near the final ot
xfos fo wa vss vss sg13_hv_nmos w=1u l=1u              $ pulls ot down from vdda while the bandgap starts
xfsp fs wl vdda vdda sg13_hv_pmos w=1u l=0.45u
xfsd fs fs ot vdda sg13_hv_pmos w=1u l=0.45u
xfss fs wa vss vss sg13_hv_nmos w=1u l=10u             $ weak, it only sets fs

* bandgap input filter
xrf vbg vbgf vss rppd w=0.5u l=500u                    $ 260 kOhm
xcf vbgf vss cap_cmim w=40u l=40u                      $ 2.4 pF, 250 kHz
xfbp vbgf fg vbg vbg sg13_lv_pmos w=1u l=0.13u          $ bypass while wl is high, 3 kOhm, small for little charge
xfbn vbgf wl vbg vss sg13_hv_nmos w=1u l=0.45u          $ conducts below 0.5 V, where the lv one cannot

* reference amplifier
* Cascodes with their gates on vdda keep the lv input pair below 0.8 V when everything is off.
xin1 n1 vbgf t vss sg13_lv_nmos w=4u l=1u
xin2 n2 x t vss sg13_lv_nmos w=4u l=1u
xcn1 o vdda n1 vss sg13_hv_nmos w=4u l=0.45u
xcn2 d vdda n2 vss sg13_hv_nmos w=4u l=0.45u
xld d d vdda vdda sg13_lv_pmos w=2u l=1u
xlo o d vdda vdda sg13_lv_pmos w=2u l=1u
xrt t vss vss rppd w=0.5u l=130u                       $ tail about 5 uA
xtbs tb wa vss vss sg13_hv_nmos w=4u l=0.45u
xtbr t tb vss rppd w=0.5u l=8u                         $ 4.5 kOhm, near what the 2u/1u mirror load can carry
xco o vdda cap_cmim w=20u l=20u                        $ dominant pole
xopd o run vdda vdda sg13_hv_pmos w=1u l=0.45u         $ reference off in pd
xgtd gt pd vss vss sg13_hv_nmos w=1u l=0.45u           $ sink gates held low in pd
xgrd gr pd vss vss sg13_hv_nmos w=1u l=0.45u
xghd gh pd vss vss sg13_hv_nmos w=1u l=0.45u

* reference current vbg/R
* Every lv PMOS leg has an hv PMOS cascode with its gate on vss, which holds the lv drain
* above 0.6 V in power-down. Each leg drops 0.2 V on its source resistor, which divides
* the mirror's own noise by about three.
xmr pr o sr vdda sg13_lv_pmos w=16u l=2u               $ unit, 20 uA
xdr vdda sr vss rppd w=0.5u l=19u                      $ 10 kOhm
xcr x vss pr vdda sg13_hv_pmos w=8u l=0.45u
xrr x vss vss rppd w=1u l=157u                         $ 41 kOhm, 0.81 V / 20 uA
xwx x vss cparasitic c=5f

* tail group, 320 uA diode
* The diode drives the sink gates with no series resistor. The tails step when the ring
* starts, and through the sinks' gate-drain capacitance that kicks the gates. A stiff gate
* recovers in a few ns, where a filter resistor holds the error for microseconds. The
* amplifier's noise is filtered at the PMOS gate instead.
xrot o ot vss rppd w=0.5u l=38u                        $ 20 kOhm
xob o fo ot ot sg13_lv_pmos w=10u l=0.13u               $ bypass while wa is high, 0.7 kOhm at the end
xobs o fs ot ot sg13_lv_pmos w=2u l=0.13u               $ small, so its charge kicks ot by only 0.2 mV
xcot ot vdda cap_cmim w=90u l=90u                      $ 12 pF, amplifier noise corner near 0.7 MHz
* At slow the ring's frequency follows its tail current too (about 0.3 GHz/mA at
* fixed vpl), so the diode runs at twice the first cut's current for less noise.
xmt pt ot st vdda sg13_lv_pmos w=16u l=2u m=16
xdt vdda st vss rppd w=8u l=19u                        $ 0.63 kOhm
xct gt vss pt vdda sg13_hv_pmos w=8u l=0.45u m=16
xnt gt gt vss vss sg13_lv_nmos w=80u l=0.5u ng=16      $ 5u fingers as in the sinks, 1/gm near 230 Ohm
xwt gt vss cparasitic c=20f

* tail sinks
xs0 tail0 gt vss vss sg13_lv_nmos w=370u l=0.5u ng=74  $ 1.625 mA, the DAC pedestal adds 75 uA
xs1 tail1 gt vss vss sg13_lv_nmos w=370u l=0.5u ng=74
xs2 tail2 gt vss vss sg13_lv_nmos w=370u l=0.5u ng=74
xw0 tail0 vss cparasitic c=20f
xw1 tail1 vss cparasitic c=20f
xw2 tail2 vss cparasitic c=20f

* pump reference, 1.7 mA / 34
xsp cp gt vss vss sg13_lv_nmos w=7.8u l=0.5u ng=2        $ 1/48 of a tail sink
xcp ib_pump vdda cp vss sg13_hv_nmos w=10u l=0.45u     $ cascode, pin swings to vdda in pd
xwp ib_pump vss cparasitic c=10f

* replica group, 160 uA diode
* The ring's frequency follows the replica tail current over the swing reference
* current. Both hang on this one diode, with the DAC and the replica amplifier, so the
* noise of the diode and of everything above it moves them alike and cancels in the
* ratio. The 0.15 V source resistors divide each device's own noise by about four.
xmtr ptr ot str vdda sg13_lv_pmos w=16u l=2u m=8
xdtr vdda str vss rppd w=4u l=19u                      $ 1.25 kOhm
xctr gr vss ptr vdda sg13_hv_pmos w=8u l=0.45u m=8
xnr gr gr snr vss sg13_lv_nmos w=80u l=1u ng=8
xrnr snr vss vss rppd w=1u l=3.35u                     $ 0.94 kOhm, 0.15 V
xwgr gr vss cparasitic c=20f

* replica group sinks
xsr tailr gr ssr vss sg13_lv_nmos w=740u l=1u ng=74    $ a ring stage's 1.625 mA
xrsr ssr vss vss rppd w=12u l=4u                       $ 92 Ohm
xssw csw gr ssw vss sg13_lv_nmos w=370u l=1u ng=37     $ swing reference, half the replica sink
xrsw ssw vss vss rppd w=6u l=4u                        $ 184 Ohm
xcsw ib_sw vdda csw vss sg13_hv_nmos w=80u l=0.45u ng=8 $ cascode, pin swings to vdda in pd
xsdc cdc gr sdc vss sg13_lv_nmos w=9.1u l=1u           $ 20 uA into the DAC
xrdc sdc vss vss rppd w=0.5u l=14.2u                   $ 7.5 kOhm
xcdc ib_dac vdda cdc vss sg13_hv_nmos w=4u l=0.45u
xsam cam gr sam vss sg13_lv_nmos w=22.8u l=1u ng=2     $ 50 uA into the replica amplifier
xram sam vss vss rppd w=0.5u l=5.5u                    $ 3 kOhm
xcam ib_amp vdda cam vss sg13_hv_nmos w=8u l=0.45u
xwr tailr vss cparasitic c=20f
xwsw ib_sw vss cparasitic c=10f
xwam ib_amp vss cparasitic c=10f
xwdc ib_dac vss cparasitic c=10f

* hv group, 20 uA diode
xmh ph o sh vdda sg13_lv_pmos w=16u l=2u
xdh vdda sh vss rppd w=0.5u l=19u                      $ 10 kOhm
xch nh vss ph vdda sg13_hv_pmos w=8u l=0.45u
xnh nh nh vss vss sg13_hv_nmos w=8u l=1u ng=2          $ 4u fingers
xrhf nh gh vss rppd w=0.5u l=190u
xhbp gh fg nh nh sg13_lv_pmos w=1u l=0.13u             $ bypass while wl is high
xhbn gh wl nh vss sg13_hv_nmos w=1u l=0.45u
xchf gh vss cap_cmim w=30u l=30u
xwh gh vss cparasitic c=10f

* hv sinks
xhdv ib_div gh vss vss sg13_hv_nmos w=20u l=1u ng=5     $ 2.5x, 50 uA
xhbf ib_buf gh vss vss sg13_hv_nmos w=20u l=1u ng=5
xwdv ib_div vss cparasitic c=10f
xwbf ib_buf vss cparasitic c=10f
.ends bias
