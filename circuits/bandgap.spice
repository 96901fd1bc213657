* bandgap
.subckt bandgap pd vbg vdda vss

* power-down level shift
* The pull-up is a weak PMOS, so a few uA flow while pd is high.
xlsn run pd vss vss sg13_hv_nmos w=1u l=0.45u          $ hv gate takes vddd pd
xlsp run vss vdda vdda sg13_hv_pmos w=0.5u l=2u        $ weak pull-up

* PTAT core, 1:8 npn
xm1 g g vdda vdda sg13_hv_pmos w=10u l=2u              $ hv, node falls to 0 in pd
xm2 b g vdda vdda sg13_hv_pmos w=10u l=2u              $ 5.4 uA
xq1 b b vss vss npn13G2 Nx=1
xq2a g b e2 vss npn13G2 Nx=1
xq2b g b e2 vss npn13G2 Nx=1
xq2c g b e2 vss npn13G2 Nx=1
xq2d g b e2 vss npn13G2 Nx=1
xq2e g b e2 vss npn13G2 Nx=1
xq2f g b e2 vss npn13G2 Nx=1
xq2g g b e2 vss npn13G2 Nx=1
xq2h g b e2 vss npn13G2 Nx=1
xr1 e2 vss vss rppd w=1u l=40u                         $ 10.4 kOhm, 54 mV at 27 C
xcg g vdda cap_cmim w=10u l=10u                        $ core loop pole

* output, scaled to 0.81 V
* Rd shunts part of the PTAT current to ground, which scales the bandgap sum down
* without changing its zero temperature coefficient. The stage is eight core units
* wide, so vbg has a 6 kOhm source and charges the bias filter within 0.3 us of pd falling.
xm3 vbg g vdda vdda sg13_hv_pmos w=10u l=2u m=8        $ 43 uA
xr2 vbg c3 vss rppd w=0.5u l=120u m=8                  $ sets the PTAT share
xq3 c3 c3 vss vss npn13G2 Nx=1 m=8
xrd vbg vss vss rppd w=0.5u l=500u m=8                 $ sets the scale, 0.81 V
xcv vbg vss cap_cmim w=10u l=10u
xwv vbg vss cparasitic c=20f

* start-up
* The core current is sensed on the diode side by an npn copy of xq1. Sensed through the
* PMOS gate g, leakage into the eight collectors of xq2 reads as core current and shuts the
* injector off while the core is still dead.
xqs m b vss vss npn13G2 Nx=1                           $ copy of xq1, 5.4 uA
xsd m m vdda vdda sg13_hv_pmos w=10u l=2u
xsen s m vdda vdda sg13_hv_pmos w=10u l=2u
xrs s sr vss rppd w=0.5u l=770u                        $ 400 kOhm, injects below about 1.7 uA
xss sr run vss vss sg13_hv_nmos w=1u l=0.45u           $ no current in pd
xinj b s vdda vdda sg13_hv_pmos w=1u l=1u
xcs s vdda cap_cmim w=7u l=7u                          $ start-up loop pole, 30 ns with xrs

* power down
xgpd g run vdda vdda sg13_hv_pmos w=1u l=0.45u
xsph s run vdda vdda sg13_hv_pmos w=1u l=0.45u         $ injector off in pd
.ends bandgap
