* div2: CML divide-by-2 with switched NMOS tails

.subckt div2 ckp ckn d2p d2n ib_div vdda vss

* bias mirror
Xpd ib_div ib_div vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2            ; 50 uA reference, L=0.5u for matching
Xpm vbn ib_div vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2               ; 1:1 copy
Xnd vbn vbn vss vss sg13_lv_nmos w=1.25u l=0.13u                      ; one tail finger, gate level near 0.7 V
Xcb vbn vss cap_cmim w=12u l=12u                                       ; 210 fF, holds vbn against clock feedthrough

* clock amplifier
* The ring swings about 0.18 V a side at speed. That steers an HBT pair fully but
* is too little for the NMOS tails, which must beat the latches' own oscillation,
* so one HBT pair restores the clock to 0.3 V first.
Xna em_amp vbn vss vss sg13_lv_nmos w=10u l=0.13u ng=8               ; 8x unit, 0.4 mA
Xqa1 clkn ckp em_amp vss npn13G2 Nx=1                                  ; Nx=1, about 15 fF on the ring
Xqa2 clkp ckn em_amp vss npn13G2 Nx=1
Xra1 vdda clkp vss rppd w=1u l=3.3u                                    ; about 0.3 V swing at 0.4 mA
Xra2 vdda clkn vss rppd w=1u l=3.3u
Xwclkp clkp vss cparasitic c=3f
Xwclkn clkn vss cparasitic c=3f

* clock coupling
* The amplifier outputs sit near vdda, so each tail gate is AC-coupled and
* biased from vbn to keep every sg13_lv device below 1.32 V.
Xcp clkp gp cap_cmim w=5.4u l=5.4u                                     ; 44 fF, about 0.8 of the swing at the gates
Xcn clkn gn cap_cmim w=5.4u l=5.4u
Xrp vbn gp vss rppd w=0.5u l=38u                                       ; 20 kOhm, corner near 150 MHz
Xrn vbn gn vss rppd w=0.5u l=38u
Xwgp gp vss cparasitic c=4f
Xwgn gn vss cparasitic c=4f

* master latch, transparent with ckp high
Xq1 mn d2n em_md vss npn13G2 Nx=1
Xq2 mp d2p em_md vss npn13G2 Nx=1
Xq3 mn mp em_mh vss npn13G2 Nx=1
Xq4 mp mn em_mh vss npn13G2 Nx=1
Xnmd em_md gp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2                ; 0.1 mA at vbn, about 0.2 mA at the clock peak
Xnmh em_mh gn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
Xrm1 vdda mp vss rppd w=1u l=4.3u                                      ; 1.15 kOhm, 0.25 V swing at 0.2 mA peak
Xrm2 vdda mn vss rppd w=1u l=4.3u

* slave latch, transparent with ckn high
Xq5 d2n mp em_sd vss npn13G2 Nx=1
Xq6 d2p mn em_sd vss npn13G2 Nx=1
Xq7 d2n d2p em_sh vss npn13G2 Nx=1
Xq8 d2p d2n em_sh vss npn13G2 Nx=1
Xnsd em_sd gn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
Xnsh em_sh gp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
Xrs1 vdda d2p vss rppd w=1u l=4.3u
Xrs2 vdda d2n vss rppd w=1u l=4.3u

* wire loads
Xwmp mp vss cparasitic c=3f
Xwmn mn vss cparasitic c=3f
Xwsp d2p vss cparasitic c=5f
Xwsn d2n vss cparasitic c=5f
.ends div2
