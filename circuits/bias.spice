* bias current distribution
.subckt bias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda vss

* power-down level shift
xlsn run pd vss vss sg13_hv_nmos w=1u l=0.45u
xlsp run vss vdda vdda sg13_hv_pmos w=0.5u l=2u        $ weak pull-up, a few uA in pd

* bandgap input filter
xrf vbg vbgf vss rppd w=0.5u l=500u                    $ 260 kOhm
xcf vbgf vss cap_cmim w=40u l=40u                      $ 2.4 pF, 250 kHz

* reference amplifier
* Cascodes with their gates on vdda keep the lv input pair below 0.8 V when everything is off.
xin1 n1 vbgf t vss sg13_lv_nmos w=4u l=1u
xin2 n2 x t vss sg13_lv_nmos w=4u l=1u
xcn1 o vdda n1 vss sg13_hv_nmos w=4u l=0.45u
xcn2 d vdda n2 vss sg13_hv_nmos w=4u l=0.45u
xld d d vdda vdda sg13_lv_pmos w=2u l=1u
xlo o d vdda vdda sg13_lv_pmos w=2u l=1u
xrt t vss vss rppd w=0.5u l=130u                       $ tail about 5 uA
xco o vdda cap_cmim w=20u l=20u                        $ dominant pole
xopd o run vdda vdda sg13_hv_pmos w=1u l=0.45u         $ reference off in pd
xgtd gt pd vss vss sg13_hv_nmos w=1u l=0.45u           $ sink gates held low in pd
xghd gh pd vss vss sg13_hv_nmos w=1u l=0.45u

* reference current vbg/R
* Every lv PMOS leg has an hv PMOS cascode with its gate on vss, which holds the lv drain
* above 0.6 V in power-down.
xmr pr o vdda vdda sg13_lv_pmos w=8u l=1u               $ unit, 20 uA
xcr x vss pr vdda sg13_hv_pmos w=8u l=0.45u
xrr x vss vss rppd w=1u l=157u                         $ 41 kOhm, 0.81 V / 20 uA
xwx x vss cparasitic c=5f

* tail group, 160 uA diode
* The diode drives the sink gates with no series resistor. The tails step when the ring
* starts, and through the sinks' gate-drain capacitance that kicks the gates. A stiff gate
* recovers in a few ns, where a filter resistor holds the error for microseconds. The
* amplifier's noise is filtered at the PMOS gate instead.
xrot o ot vss rppd w=0.5u l=38u                        $ 20 kOhm
xcot ot vdda cap_cmim w=90u l=90u                      $ 12 pF, amplifier noise corner near 0.7 MHz
xmt pt ot vdda vdda sg13_lv_pmos w=8u l=1u m=8
xct gt vss pt vdda sg13_hv_pmos w=8u l=0.45u m=8
xnt gt gt vss vss sg13_lv_nmos w=40u l=0.5u ng=8       $ 5u fingers as in the sinks, 1/gm near 450 Ohm
xwt gt vss cparasitic c=20f

* tail sinks
xs0 tail0 gt vss vss sg13_lv_nmos w=370u l=0.5u ng=74  $ 1.625 mA, the DAC pedestal adds 75 uA
xs1 tail1 gt vss vss sg13_lv_nmos w=370u l=0.5u ng=74
xs2 tail2 gt vss vss sg13_lv_nmos w=370u l=0.5u ng=74
xsr tailr gt vss vss sg13_lv_nmos w=92.5u l=0.5u ng=18 $ quarter
xw0 tail0 vss cparasitic c=20f
xw1 tail1 vss cparasitic c=20f
xw2 tail2 vss cparasitic c=20f
xwr tailr vss cparasitic c=20f

* pump reference, 1.7 mA / 34
xsp cp gt vss vss sg13_lv_nmos w=7.8u l=0.5u ng=2        $ 1/48 of a tail sink
xcp ib_pump vdda cp vss sg13_hv_nmos w=10u l=0.45u     $ cascode, pin swings to vdda in pd
xwp ib_pump vss cparasitic c=10f

* hv group, 20 uA diode
xmh ph o vdda vdda sg13_lv_pmos w=8u l=1u
xch nh vss ph vdda sg13_hv_pmos w=8u l=0.45u
xnh nh nh vss vss sg13_hv_nmos w=8u l=1u ng=2          $ 4u fingers
xrhf nh gh vss rppd w=0.5u l=190u
xchf gh vss cap_cmim w=30u l=30u
xwh gh vss cparasitic c=10f

* hv sinks
xhsw ib_sw gh vss vss sg13_hv_nmos w=38.5u l=1u ng=10  $ 4.8x at its 1.2 V drain, 100 uA
xham ib_amp gh vss vss sg13_hv_nmos w=20u l=1u ng=5     $ 2.5x, 50 uA
xhdv ib_div gh vss vss sg13_hv_nmos w=20u l=1u ng=5
xhbf ib_buf gh vss vss sg13_hv_nmos w=20u l=1u ng=5
xhdc ib_dac gh vss vss sg13_hv_nmos w=8u l=1u ng=2      $ 1x, 20 uA
xwsw ib_sw vss cparasitic c=10f
xwam ib_amp vss cparasitic c=10f
xwdv ib_div vss cparasitic c=10f
xwbf ib_buf vss cparasitic c=10f
xwdc ib_dac vss cparasitic c=10f
.ends bias
