* CML output buffer with synchronised enable
.subckt outbuf bufp bufn en outp outn ib_buf vdda vddd vss

* bias from ib_buf
Xbias_diode ib_buf ib_buf vdda vdda sg13_hv_pmos w=28u l=0.45u ng=4 ; hv, drains fall low with bias off
Xbias_tail vbn ib_buf vdda vdda sg13_hv_pmos w=28u l=0.45u ng=4 ; 1:1, 50 uA
Xbias_clock vclk ib_buf vdda vdda sg13_hv_pmos w=28u l=0.45u ng=4 ; 1:1, 50 uA
Xtail_diode vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; unit, 2u fingers as every tail
Xcbias vbn vss cap_cmim w=10u l=10u

* clock gate bias
Xreplica vclk vclk replica_source vss sg13_lv_nmos w=4.5u l=0.13u ; clock pair density
Xreplica_source replica_source vss vss rppd w=0.5u l=11.4u ; 6k, tail nodes near 0.3 V
Xcclock vclk vss cap_cmim w=10u l=10u

* clock receiver
Xreceiver_loadp vdda clkn vss rppd w=2u l=2u ; 290 ohm, 0.3 V swing
Xreceiver_loadn vdda clkp vss rppd w=2u l=2u
Xreceiverp clkn bufp tail_receiver vss npn13G2 Nx=1 le=0.9u
Xreceivern clkp bufn tail_receiver vss npn13G2 Nx=1 le=0.9u
Xreceiver_tail tail_receiver vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 20 units, 1 mA
Xwclkp clkp vss cparasitic c=8f
Xwclkn clkn vss cparasitic c=8f

* clock coupled down to NMOS gate level
* The coupling caps let every clock pair below sit on lv NMOS gates near 0.85 V. A DC path from the
* receiver would put vdda on those gates, above the 1.32 V limit to bulk.
Xcouplep clkp_low clkp cap_cmim w=22u l=22u ; 730 fF, 82% coupling
Xcouplen clkn_low clkn cap_cmim w=22u l=22u
Xwbottomp clkp vss cparasitic c=30f
Xwbottomn clkn vss cparasitic c=30f
Xgate_biasp vclk clkp_low vss rppd w=0.5u l=20u ; 10k, 9 ns with coupling cap
Xgate_biasn vclk clkn_low vss rppd w=0.5u l=20u
Xwlowp clkp_low vss cparasitic c=15f
Xwlown clkn_low vss cparasitic c=15f

* enable level shifter
Xenable_invert en_n en vddd vss sg13g2_inv_1
Xenable_buffer en_buf en_n vddd vss sg13g2_inv_1
Xshift_loadp vdda shiftp vss rppd w=1u l=23u ; 6k, 0.3 V swing
Xshift_loadn vdda shiftn vss rppd w=1u l=23u
Xshiftp shiftn en_buf tail_shifter vss sg13_hv_nmos w=4u l=0.45u ; hv, gate on vddd
Xshiftn shiftp en_n tail_shifter vss sg13_hv_nmos w=4u l=0.45u
Xshift_tail tail_shifter vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; unit, 50 uA
Xshift_filterp vdda shiftp cap_cmim w=5.2u l=5.2u ; 40 fF against gate kick
Xshift_filtern vdda shiftn cap_cmim w=5.2u l=5.2u

* Masters and the gating latch are open while clkn is high, slaves while clkp is high.

* first synchroniser master
Xmaster1_loadp vdda master1p vss rppd w=1u l=5.5u ; 1.5k, 0.3 V swing
Xmaster1_loadn vdda master1n vss rppd w=1u l=5.5u
Xmaster1_samplep master1n shiftp master1_sample vss npn13G2 Nx=1 le=0.9u
Xmaster1_samplen master1p shiftn master1_sample vss npn13G2 Nx=1 le=0.9u
Xmaster1_holdp master1n master1p master1_hold vss npn13G2 Nx=1 le=0.9u
Xmaster1_holdn master1p master1n master1_hold vss npn13G2 Nx=1 le=0.9u
Xmaster1_open master1_sample clkn_low master1_tail vss sg13_lv_nmos w=6u l=0.13u ; same density as replica
Xmaster1_shut master1_hold clkp_low master1_tail vss sg13_lv_nmos w=6u l=0.13u
Xmaster1_tail master1_tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ; 4 units, 0.2 mA

* first synchroniser slave
Xslave1_loadp vdda slave1p vss rppd w=1u l=5.5u ; as master1
Xslave1_loadn vdda slave1n vss rppd w=1u l=5.5u
Xslave1_samplep slave1n master1p slave1_sample vss npn13G2 Nx=1 le=0.9u
Xslave1_samplen slave1p master1n slave1_sample vss npn13G2 Nx=1 le=0.9u
Xslave1_holdp slave1n slave1p slave1_hold vss npn13G2 Nx=1 le=0.9u
Xslave1_holdn slave1p slave1n slave1_hold vss npn13G2 Nx=1 le=0.9u
Xslave1_open slave1_sample clkp_low slave1_tail vss sg13_lv_nmos w=6u l=0.13u ; as master1
Xslave1_shut slave1_hold clkn_low slave1_tail vss sg13_lv_nmos w=6u l=0.13u
Xslave1_tail slave1_tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ; as master1

* second synchroniser master
Xmaster2_loadp vdda master2p vss rppd w=1u l=5.5u ; as master1
Xmaster2_loadn vdda master2n vss rppd w=1u l=5.5u
Xmaster2_samplep master2n slave1p master2_sample vss npn13G2 Nx=1 le=0.9u
Xmaster2_samplen master2p slave1n master2_sample vss npn13G2 Nx=1 le=0.9u
Xmaster2_holdp master2n master2p master2_hold vss npn13G2 Nx=1 le=0.9u
Xmaster2_holdn master2p master2n master2_hold vss npn13G2 Nx=1 le=0.9u
Xmaster2_open master2_sample clkn_low master2_tail vss sg13_lv_nmos w=6u l=0.13u ; as master1
Xmaster2_shut master2_hold clkp_low master2_tail vss sg13_lv_nmos w=6u l=0.13u
Xmaster2_tail master2_tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ; as master1

* second synchroniser slave
Xslave2_loadp vdda slave2p vss rppd w=1u l=5.5u ; as master1
Xslave2_loadn vdda slave2n vss rppd w=1u l=5.5u
Xslave2_samplep slave2n master2p slave2_sample vss npn13G2 Nx=1 le=0.9u
Xslave2_samplen slave2p master2n slave2_sample vss npn13G2 Nx=1 le=0.9u
Xslave2_holdp slave2n slave2p slave2_hold vss npn13G2 Nx=1 le=0.9u
Xslave2_holdn slave2p slave2n slave2_hold vss npn13G2 Nx=1 le=0.9u
Xslave2_open slave2_sample clkp_low slave2_tail vss sg13_lv_nmos w=6u l=0.13u ; as master1
Xslave2_shut slave2_hold clkn_low slave2_tail vss sg13_lv_nmos w=6u l=0.13u
Xslave2_tail slave2_tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ; as master1

* gating latch
Xgate_loadp vdda gatep vss rppd w=1u l=5.5u ; as master1
Xgate_loadn vdda gaten vss rppd w=1u l=5.5u
Xgate_samplep gaten slave2p gate_sample vss npn13G2 Nx=1 le=0.9u
Xgate_samplen gatep slave2n gate_sample vss npn13G2 Nx=1 le=0.9u
Xgate_holdp gaten gatep gate_hold vss npn13G2 Nx=1 le=0.9u
Xgate_holdn gatep gaten gate_hold vss npn13G2 Nx=1 le=0.9u
Xgate_open gate_sample clkn_low gate_tail vss sg13_lv_nmos w=6u l=0.13u ; as master1
Xgate_shut gate_hold clkp_low gate_tail vss sg13_lv_nmos w=6u l=0.13u
Xgate_tail gate_tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ; as master1
Xwgatep gatep vss cparasitic c=5f
Xwgaten gaten vss cparasitic c=5f

* output stage
* The gating latch changes only while clkn is high, when its pair carries no current, so
* every output pulse is whole.
Xoutput_loadp vdda outp vss rppd w=2u l=2.3u ; 330 ohm, 0.3 V into 2k
Xoutput_loadn vdda outn vss rppd w=2u l=2.3u
Xpass outn gatep upper vss npn13G2 Nx=2 le=0.9u ; Nx=2 for 1.2 mA
Xblock outp gaten upper vss npn13G2 Nx=2 le=0.9u
Xlow outp vdda lower vss npn13G2 Nx=2 le=0.9u ; matches upper node level
Xclock_high upper clkp_low tail_output vss sg13_lv_nmos w=60u l=0.13u ng=6 ; wide for full steering
Xclock_low lower clkn_low tail_output vss sg13_lv_nmos w=60u l=0.13u ng=6
Xoutput_tail tail_output vbn vss vss sg13_lv_nmos w=108u l=0.5u ng=54 ; 27 units, 1.2 mA
Xwoutp outp vss cparasitic c=10f
Xwoutn outn vss cparasitic c=10f

.ends outbuf
