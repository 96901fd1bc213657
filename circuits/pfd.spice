* pfd: tri-state phase-frequency detector with first-edge flag

.subckt pfd ref fb rst_n up dn up_first dn_logic vddd vss

* input wiring
Xwref ref vss cparasitic c=8f
Xwfb fb vss cparasitic c=8f

* reset buffer
Xrstn rst rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u
Xrstp rst rst_n vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xrstin rst_i rst vss vss sg13_lv_nmos w=0.6u l=0.13u
Xrstip rst_i rst vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xwrstn rst_n vss cparasitic c=8f
Xwrst rst vss cparasitic c=10f
Xwrsti rst_i vss cparasitic c=10f

* phase flops
Xupc1n up_ckb ref vss vss sg13_lv_nmos w=0.6u l=0.13u
Xupc1p up_ckb ref vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xupc2n up_cki up_ckb vss vss sg13_lv_nmos w=0.6u l=0.13u
Xupc2p up_cki up_ckb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xupt1n vddd up_ckb up_m vss sg13_lv_nmos w=0.6u l=0.13u
Xupt1p vddd up_cki up_m vddd sg13_lv_pmos w=1.2u l=0.13u
Xupg1a up_mb rb_u upg1_s vss sg13_lv_nmos w=1.2u l=0.13u
Xupg1b upg1_s up_m vss vss sg13_lv_nmos w=1.2u l=0.13u
Xupg1c up_mb rb_u vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xupg1d up_mb up_m vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xupg1k upg1_s up_m up_mb vddd sg13_lv_pmos w=1.2u l=0.13u
Xupf1n up_mf up_mb vss vss sg13_lv_nmos w=0.6u l=0.26u
Xupf1p up_mf up_mb vddd vddd sg13_lv_pmos w=1.2u l=0.26u
Xupt2n up_mf up_cki up_m vss sg13_lv_nmos w=0.6u l=0.26u
Xupt2p up_mf up_ckb up_m vddd sg13_lv_pmos w=1.2u l=0.26u
Xupt3n up_mb up_cki up_s vss sg13_lv_nmos w=0.6u l=0.13u
Xupt3p up_mb up_ckb up_s vddd sg13_lv_pmos w=1.2u l=0.13u
Xupg2a qu up_s vss vss sg13_lv_nmos w=0.6u l=0.13u
Xupg2b qu rbu_b vss vss sg13_lv_nmos w=0.6u l=0.13u
Xupg2c qu up_s upg2_s vddd sg13_lv_pmos w=2.4u l=0.13u
Xupg2d upg2_s rbu_b vddd vddd sg13_lv_pmos w=2.4u l=0.13u
Xupg2k upg2_s rbu_b qu vss sg13_lv_nmos w=0.6u l=0.13u
Xupf2n qu_n qu vss vss sg13_lv_nmos w=0.6u l=0.26u
Xupf2p qu_n qu vddd vddd sg13_lv_pmos w=1.2u l=0.26u
Xupt4n qu_n up_ckb up_s vss sg13_lv_nmos w=0.6u l=0.26u
Xupt4p qu_n up_cki up_s vddd sg13_lv_pmos w=1.2u l=0.26u
Xwup1 up_ckb vss cparasitic c=20f
Xwup2 up_cki vss cparasitic c=20f
Xwup3 up_m vss cparasitic c=40f
Xwup4 up_s vss cparasitic c=40f
Xwup5 up_mb vss cparasitic c=20f
Xwup6 qu vss cparasitic c=20f
Xwup7 up_mf vss cparasitic c=16f
Xwup8 qu_n vss cparasitic c=20f
Xdnc1n dn_ckb fb vss vss sg13_lv_nmos w=0.6u l=0.13u
Xdnc1p dn_ckb fb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xdnc2n dn_cki dn_ckb vss vss sg13_lv_nmos w=0.6u l=0.13u
Xdnc2p dn_cki dn_ckb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xdnt1n vddd dn_ckb dn_m vss sg13_lv_nmos w=0.6u l=0.13u
Xdnt1p vddd dn_cki dn_m vddd sg13_lv_pmos w=1.2u l=0.13u
Xdng1a dn_mb rb dng1_s vss sg13_lv_nmos w=1.2u l=0.13u
Xdng1b dng1_s dn_m vss vss sg13_lv_nmos w=1.2u l=0.13u
Xdng1c dn_mb rb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xdng1d dn_mb dn_m vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xdng1k dng1_s dn_m dn_mb vddd sg13_lv_pmos w=1.2u l=0.13u
Xdnf1n dn_mf dn_mb vss vss sg13_lv_nmos w=0.6u l=0.26u
Xdnf1p dn_mf dn_mb vddd vddd sg13_lv_pmos w=1.2u l=0.26u
Xdnt2n dn_mf dn_cki dn_m vss sg13_lv_nmos w=0.6u l=0.26u
Xdnt2p dn_mf dn_ckb dn_m vddd sg13_lv_pmos w=1.2u l=0.26u
Xdnt3n dn_mb dn_cki dn_s vss sg13_lv_nmos w=0.6u l=0.13u
Xdnt3p dn_mb dn_ckb dn_s vddd sg13_lv_pmos w=1.2u l=0.13u
Xdng2a qd dn_s vss vss sg13_lv_nmos w=0.6u l=0.13u
Xdng2b qd rb_b vss vss sg13_lv_nmos w=0.6u l=0.13u
Xdng2c qd dn_s dng2_s vddd sg13_lv_pmos w=2.4u l=0.13u
Xdng2d dng2_s rb_b vddd vddd sg13_lv_pmos w=2.4u l=0.13u
Xdng2k dng2_s rb_b qd vss sg13_lv_nmos w=0.6u l=0.13u
Xdnf2n qd_n qd vss vss sg13_lv_nmos w=0.6u l=0.26u
Xdnf2p qd_n qd vddd vddd sg13_lv_pmos w=1.2u l=0.26u
Xdnt4n qd_n dn_ckb dn_s vss sg13_lv_nmos w=0.6u l=0.26u
Xdnt4p qd_n dn_cki dn_s vddd sg13_lv_pmos w=1.2u l=0.26u
Xwdn1 dn_ckb vss cparasitic c=20f
Xwdn2 dn_cki vss cparasitic c=20f
Xwdn3 dn_m vss cparasitic c=40f
Xwdn4 dn_s vss cparasitic c=40f
Xwdn5 dn_mb vss cparasitic c=20f
Xwdn6 qd vss cparasitic c=20f
Xwdn7 dn_mf vss cparasitic c=16f
Xwdn8 qd_n vss cparasitic c=20f

* delayed reset
Xbotha both_n qu both_s vss sg13_lv_nmos w=0.9u l=0.13u
Xbothb both_s qd vss vss sg13_lv_nmos w=0.9u l=0.13u
Xbothc both_n qu vddd vddd sg13_lv_pmos w=0.9u l=0.13u
Xbothd both_n qd vddd vddd sg13_lv_pmos w=0.9u l=0.13u
Xbothk both_s qd both_n vddd sg13_lv_pmos w=0.9u l=0.13u
Xwboth both_n vss cparasitic c=10f
Xdelay1n delay1 both_n vss vss sg13_lv_nmos w=0.6u l=0.13u
Xdelay1p delay1 both_n vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xwdelay1 delay1 vss cparasitic c=5f
Xdelay2n rd_n delay1 vss vss sg13_lv_nmos w=0.6u l=0.13u
Xdelay2p rd_n delay1 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xwdelay2 rd_n vss cparasitic c=5f
Xrba rb_b rst_i rb_s vss sg13_lv_nmos w=0.3u l=0.13u
Xrbb rb_s rd_n vss vss sg13_lv_nmos w=0.3u l=0.13u
Xrbc rb_b rst_i vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xrbd rb_b rd_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xrbk rb_s rd_n rb_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xrbin rb rb_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xrbip rb rb_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xrbu1n rbu_b rb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xrbu1p rbu_b rb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xrbu2n rb_u rbu_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xrbu2p rb_u rbu_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwrbb rb_b vss cparasitic c=5f
Xwrb rb vss cparasitic c=5f
Xwrbub rbu_b vss cparasitic c=5f
Xwrbu rb_u vss cparasitic c=5f

* output gating
Xgate_upa up_b rd_n gate_up_s vss sg13_lv_nmos w=1.2u l=0.13u
Xgate_upb gate_up_s qu vss vss sg13_lv_nmos w=1.2u l=0.13u
Xgate_upc up_b rd_n vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xgate_upd up_b qu vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xgate_upk gate_up_s qu up_b vddd sg13_lv_pmos w=1.2u l=0.13u
Xout_upn up up_b vss vss sg13_lv_nmos w=1.2u l=0.13u
Xout_upp up up_b vddd vddd sg13_lv_pmos w=2.4u l=0.13u
Xgate_dna dn_b rd_n gate_dn_s vss sg13_lv_nmos w=1.2u l=0.13u
Xgate_dnb gate_dn_s qd vss vss sg13_lv_nmos w=1.2u l=0.13u
Xgate_dnc dn_b rd_n vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xgate_dnd dn_b qd vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xgate_dnk gate_dn_s qd dn_b vddd sg13_lv_pmos w=1.2u l=0.13u
Xout_dnn dn dn_b vss vss sg13_lv_nmos w=1.2u l=0.13u
Xout_dnp dn dn_b vddd vddd sg13_lv_pmos w=2.4u l=0.13u
Xwupb up_b vss cparasitic c=20f
Xwdnb dn_b vss cparasitic c=20f
Xwup up vss cparasitic c=5f
Xwdn dn vss cparasitic c=5f

* dn level for the logic, and its twin on up
* The tap buffers dn so that the logic's flop and wire stay off the pump's
* switch drive. The dummy on up is the same pair, so up and dn see equal loads.
Xtap_dn1n dn_tap dn vss vss sg13_lv_nmos w=0.15u l=0.13u                ; minimum, one small gate on dn
Xtap_dn1p dn_tap dn vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtap_dn2n dn_logic dn_tap vss vss sg13_lv_nmos w=0.15u l=0.13u          ; minimum, into one logic flop
Xtap_dn2p dn_logic dn_tap vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtap_up1n up_tap up vss vss sg13_lv_nmos w=0.15u l=0.13u                ; dummy, as Xtap_dn1
Xtap_up1p up_tap up vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtap_up2n up_logic up_tap vss vss sg13_lv_nmos w=0.15u l=0.13u          ; dummy, as Xtap_dn2
Xtap_up2p up_logic up_tap vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwdntap dn_tap vss cparasitic c=3f
Xwuptap up_tap vss cparasitic c=3f
Xwdnlogic dn_logic vss cparasitic c=5f
Xwuplogic up_logic vss cparasitic c=5f

* edge parity
Xprc1n pr_ckb ref vss vss sg13_lv_nmos w=0.15u l=0.13u
Xprc1p pr_ckb ref vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xprc2n pr_cki pr_ckb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xprc2p pr_cki pr_ckb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xprt1n tr_b pr_ckb pr_m vss sg13_lv_nmos w=0.15u l=0.13u
Xprt1p tr_b pr_cki pr_m vddd sg13_lv_pmos w=0.3u l=0.13u
Xprg1a pr_mb rst_i prg1_s vss sg13_lv_nmos w=0.3u l=0.13u
Xprg1b prg1_s pr_m vss vss sg13_lv_nmos w=0.3u l=0.13u
Xprg1c pr_mb rst_i vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xprg1d pr_mb pr_m vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xprg1k prg1_s pr_m pr_mb vddd sg13_lv_pmos w=0.3u l=0.13u
Xprf1n pr_mf pr_mb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xprf1p pr_mf pr_mb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xprt2n pr_mf pr_cki pr_m vss sg13_lv_nmos w=0.15u l=0.26u
Xprt2p pr_mf pr_ckb pr_m vddd sg13_lv_pmos w=0.3u l=0.26u
Xprt3n pr_mb pr_cki pr_s vss sg13_lv_nmos w=0.15u l=0.13u
Xprt3p pr_mb pr_ckb pr_s vddd sg13_lv_pmos w=0.3u l=0.13u
Xprg2a tr pr_s vss vss sg13_lv_nmos w=0.15u l=0.13u
Xprg2b tr rst vss vss sg13_lv_nmos w=0.15u l=0.13u
Xprg2c tr pr_s prg2_s vddd sg13_lv_pmos w=0.6u l=0.13u
Xprg2d prg2_s rst vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xprg2k prg2_s rst tr vss sg13_lv_nmos w=0.15u l=0.13u
Xprf2n tr_n tr vss vss sg13_lv_nmos w=0.15u l=0.26u
Xprf2p tr_n tr vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xprt4n tr_n pr_ckb pr_s vss sg13_lv_nmos w=0.15u l=0.26u
Xprt4p tr_n pr_cki pr_s vddd sg13_lv_pmos w=0.3u l=0.26u
Xwpr1 pr_ckb vss cparasitic c=5f
Xwpr2 pr_cki vss cparasitic c=5f
Xwpr3 pr_m vss cparasitic c=5f
Xwpr4 pr_s vss cparasitic c=5f
Xwpr5 pr_mb vss cparasitic c=5f
Xwpr6 tr vss cparasitic c=5f
Xwpr7 pr_mf vss cparasitic c=4f
Xwpr8 tr_n vss cparasitic c=5f
Xpoc1n po_ckb ref vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpoc1p po_ckb ref vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpoc2n po_cki po_ckb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpoc2p po_cki po_ckb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpot1n tr_old po_ckb po_m vss sg13_lv_nmos w=0.15u l=0.13u
Xpot1p tr_old po_cki po_m vddd sg13_lv_pmos w=0.3u l=0.13u
Xpog1a po_mb rst_i pog1_s vss sg13_lv_nmos w=0.3u l=0.13u
Xpog1b pog1_s po_m vss vss sg13_lv_nmos w=0.3u l=0.13u
Xpog1c po_mb rst_i vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpog1d po_mb po_m vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpog1k pog1_s po_m po_mb vddd sg13_lv_pmos w=0.3u l=0.13u
Xpof1n po_mf po_mb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xpof1p po_mf po_mb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xpot2n po_mf po_cki po_m vss sg13_lv_nmos w=0.15u l=0.26u
Xpot2p po_mf po_ckb po_m vddd sg13_lv_pmos w=0.3u l=0.26u
Xpot3n po_mb po_cki po_s vss sg13_lv_nmos w=0.15u l=0.13u
Xpot3p po_mb po_ckb po_s vddd sg13_lv_pmos w=0.3u l=0.13u
Xpog2a trb po_s vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpog2b trb rst vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpog2c trb po_s pog2_s vddd sg13_lv_pmos w=0.6u l=0.13u
Xpog2d pog2_s rst vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xpog2k pog2_s rst trb vss sg13_lv_nmos w=0.15u l=0.13u
Xpof2n trb_n trb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xpof2p trb_n trb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xpot4n trb_n po_ckb po_s vss sg13_lv_nmos w=0.15u l=0.26u
Xpot4p trb_n po_cki po_s vddd sg13_lv_pmos w=0.3u l=0.26u
Xwpo1 po_ckb vss cparasitic c=5f
Xwpo2 po_cki vss cparasitic c=5f
Xwpo3 po_m vss cparasitic c=5f
Xwpo4 po_s vss cparasitic c=5f
Xwpo5 po_mb vss cparasitic c=5f
Xwpo6 trb vss cparasitic c=5f
Xwpo7 po_mf vss cparasitic c=4f
Xwpo8 trb_n vss cparasitic c=5f
Xpfc1n pf_ckb fb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpfc1p pf_ckb fb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpfc2n pf_cki pf_ckb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpfc2p pf_cki pf_ckb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpft1n tf_b pf_ckb pf_m vss sg13_lv_nmos w=0.15u l=0.13u
Xpft1p tf_b pf_cki pf_m vddd sg13_lv_pmos w=0.3u l=0.13u
Xpfg1a pf_mb rst_i pfg1_s vss sg13_lv_nmos w=0.3u l=0.13u
Xpfg1b pfg1_s pf_m vss vss sg13_lv_nmos w=0.3u l=0.13u
Xpfg1c pf_mb rst_i vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpfg1d pf_mb pf_m vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpfg1k pfg1_s pf_m pf_mb vddd sg13_lv_pmos w=0.3u l=0.13u
Xpff1n pf_mf pf_mb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xpff1p pf_mf pf_mb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xpft2n pf_mf pf_cki pf_m vss sg13_lv_nmos w=0.15u l=0.26u
Xpft2p pf_mf pf_ckb pf_m vddd sg13_lv_pmos w=0.3u l=0.26u
Xpft3n pf_mb pf_cki pf_s vss sg13_lv_nmos w=0.15u l=0.13u
Xpft3p pf_mb pf_ckb pf_s vddd sg13_lv_pmos w=0.3u l=0.13u
Xpfg2a tf pf_s vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpfg2b tf rst vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpfg2c tf pf_s pfg2_s vddd sg13_lv_pmos w=0.6u l=0.13u
Xpfg2d pfg2_s rst vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xpfg2k pfg2_s rst tf vss sg13_lv_nmos w=0.15u l=0.13u
Xpff2n tf_n tf vss vss sg13_lv_nmos w=0.15u l=0.26u
Xpff2p tf_n tf vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xpft4n tf_n pf_ckb pf_s vss sg13_lv_nmos w=0.15u l=0.26u
Xpft4p tf_n pf_cki pf_s vddd sg13_lv_pmos w=0.3u l=0.26u
Xwpf1 pf_ckb vss cparasitic c=5f
Xwpf2 pf_cki vss cparasitic c=5f
Xwpf3 pf_m vss cparasitic c=5f
Xwpf4 pf_s vss cparasitic c=5f
Xwpf5 pf_mb vss cparasitic c=5f
Xwpf6 tf vss cparasitic c=5f
Xwpf7 pf_mf vss cparasitic c=4f
Xwpf8 tf_n vss cparasitic c=5f
Xpbc1n pb_ckb fb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpbc1p pb_ckb fb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpbc2n pb_cki pb_ckb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpbc2p pb_cki pb_ckb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpbt1n tf_old pb_ckb pb_m vss sg13_lv_nmos w=0.15u l=0.13u
Xpbt1p tf_old pb_cki pb_m vddd sg13_lv_pmos w=0.3u l=0.13u
Xpbg1a pb_mb rst_i pbg1_s vss sg13_lv_nmos w=0.3u l=0.13u
Xpbg1b pbg1_s pb_m vss vss sg13_lv_nmos w=0.3u l=0.13u
Xpbg1c pb_mb rst_i vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpbg1d pb_mb pb_m vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpbg1k pbg1_s pb_m pb_mb vddd sg13_lv_pmos w=0.3u l=0.13u
Xpbf1n pb_mf pb_mb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xpbf1p pb_mf pb_mb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xpbt2n pb_mf pb_cki pb_m vss sg13_lv_nmos w=0.15u l=0.26u
Xpbt2p pb_mf pb_ckb pb_m vddd sg13_lv_pmos w=0.3u l=0.26u
Xpbt3n pb_mb pb_cki pb_s vss sg13_lv_nmos w=0.15u l=0.13u
Xpbt3p pb_mb pb_ckb pb_s vddd sg13_lv_pmos w=0.3u l=0.13u
Xpbg2a tfb pb_s vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpbg2b tfb rst vss vss sg13_lv_nmos w=0.15u l=0.13u
Xpbg2c tfb pb_s pbg2_s vddd sg13_lv_pmos w=0.6u l=0.13u
Xpbg2d pbg2_s rst vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xpbg2k pbg2_s rst tfb vss sg13_lv_nmos w=0.15u l=0.13u
Xpbf2n tfb_n tfb vss vss sg13_lv_nmos w=0.15u l=0.26u
Xpbf2p tfb_n tfb vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xpbt4n tfb_n pb_ckb pb_s vss sg13_lv_nmos w=0.15u l=0.26u
Xpbt4p tfb_n pb_cki pb_s vddd sg13_lv_pmos w=0.3u l=0.26u
Xwpb1 pb_ckb vss cparasitic c=5f
Xwpb2 pb_cki vss cparasitic c=5f
Xwpb3 pb_m vss cparasitic c=5f
Xwpb4 pb_s vss cparasitic c=5f
Xwpb5 pb_mb vss cparasitic c=5f
Xwpb6 tfb vss cparasitic c=5f
Xwpb7 pb_mf vss cparasitic c=4f
Xwpb8 tfb_n vss cparasitic c=5f

* twin inputs and equal loads
Xtr_bn tr_b tr vss vss sg13_lv_nmos w=0.15u l=0.13u
Xtr_bp tr_b tr vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtr_oldn tr_old tr_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xtr_oldp tr_old tr_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtrb_bn trb_b trb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xtrb_bp trb_b trb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtf_bn tf_b tf vss vss sg13_lv_nmos w=0.15u l=0.13u
Xtf_bp tf_b tf vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtf_oldn tf_old tf_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xtf_oldp tf_old tf_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtfb_bn tfb_b tfb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xtfb_bp tfb_b tfb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xpo_dummyn trb_b po_ckb trb_b vss sg13_lv_nmos w=0.15u l=0.13u
Xpo_dummyp trb_b po_cki trb_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xpb_dummyn tfb_b pb_ckb tfb_b vss sg13_lv_nmos w=0.15u l=0.13u
Xpb_dummyp tfb_b pb_cki tfb_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xtrbb_loadn trbb_load trb_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xtrbb_loadp trbb_load trb_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtfbb_loadn tfbb_load tfb_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xtfbb_loadp tfbb_load tfb_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtfbb_seln tfbb_sel tfb_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xtfbb_selp tfbb_sel tfb_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtfbb_muxa tfbb_mux vddd tfbb_mux_s vss sg13_lv_nmos w=0.3u l=0.13u
Xtfbb_muxb tfbb_mux_s tfb_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xtfbb_muxc tfbb_mux vddd vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtfbb_muxd tfbb_mux tfb_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xtfbb_muxk tfbb_mux_s tfb_b tfbb_mux vddd sg13_lv_pmos w=0.3u l=0.13u
Xwtrb_ tr_b vss cparasitic c=5f
Xwtrold tr_old vss cparasitic c=5f
Xwtrbb trb_b vss cparasitic c=5f
Xwtfb_ tf_b vss cparasitic c=5f
Xwtfold tf_old vss cparasitic c=5f
Xwtfbb tfb_b vss cparasitic c=5f
Xwtrbbl trbb_load vss cparasitic c=5f
Xwtfbbl tfbb_load vss cparasitic c=5f
Xwtfbbsel tfbb_sel vss cparasitic c=5f
Xwtfbbmux tfbb_mux vss cparasitic c=5f

* data delay, matches the sampling aperture
Xref_delay1n rd1 tr vss vss sg13_lv_nmos w=0.15u l=0.13u
Xref_delay1p rd1 tr vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwref_delay1 rd1 vss cparasitic c=5f
Xref_trim rd1 vss cap_cmim w=1.3u l=1.3u
Xref_delay2n rd2 rd1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xref_delay2p rd2 rd1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwref_delay2 rd2 vss cparasitic c=5f
Xref_delay3n rd3 rd2 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xref_delay3p rd3 rd2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwref_delay3 rd3 vss cparasitic c=5f
Xref_delay4n data rd3 vss vss sg13_lv_nmos w=1u l=0.13u
Xref_delay4p data rd3 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xwref_delay4 data vss cparasitic c=20f
Xold_delay1n od1 trb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xold_delay1p od1 trb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwold_delay1 od1 vss cparasitic c=5f
Xold_trim od1 vss cap_cmim w=1.3u l=1.3u
Xold_delay2n od2 od1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xold_delay2p od2 od1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwold_delay2 od2 vss cparasitic c=5f
Xold_delay3n od3 od2 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xold_delay3p od3 od2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwold_delay3 od3 vss cparasitic c=5f
Xold_delay4n data_b od3 vss vss sg13_lv_nmos w=1u l=0.13u
Xold_delay4p data_b od3 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xwold_delay4 data_b vss cparasitic c=20f

* odd sample pulse
Xodd_d0n odd_d0 tf vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_d0p odd_d0 tf vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_d0 odd_d0 vss cparasitic c=5f
Xodd_d1n odd_d1 odd_d0 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_d1p odd_d1 odd_d0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_d1 odd_d1 vss cparasitic c=5f
Xodd_d2n odd_d2 odd_d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_d2p odd_d2 odd_d1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_d2 odd_d2 vss cparasitic c=5f
Xodd_d3n odd_d3 odd_d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_d3p odd_d3 odd_d2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_d3 odd_d3 vss cparasitic c=5f
Xodd_d4n odd_d4 odd_d3 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_d4p odd_d4 odd_d3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_d4 odd_d4 vss cparasitic c=5f
Xodd_d5n odd_d5 odd_d4 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_d5p odd_d5 odd_d4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_d5 odd_d5 vss cparasitic c=5f
Xodd_d6n odd_late odd_d5 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_d6p odd_late odd_d5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_d6 odd_late vss cparasitic c=5f
Xodd_gatea odd_clock_b tf odd_gate_s vss sg13_lv_nmos w=0.3u l=0.13u
Xodd_gateb odd_gate_s odd_late vss vss sg13_lv_nmos w=0.3u l=0.13u
Xodd_gatec odd_clock_b tf vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_gated odd_clock_b odd_late vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_gatek odd_gate_s odd_late odd_clock_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_cb odd_clock_b vss cparasitic c=5f
Xodd_clockn odd_clock odd_clock_b vss vss sg13_lv_nmos w=1u l=0.13u
Xodd_clockp odd_clock odd_clock_b vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xwodd_ck odd_clock vss cparasitic c=12f

* even sample pulse
Xeven_d0n even_d0 tfb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_d0p even_d0 tfb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_d0 even_d0 vss cparasitic c=5f
Xeven_d1n even_d1 even_d0 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_d1p even_d1 even_d0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_d1 even_d1 vss cparasitic c=5f
Xeven_d2n even_d2 even_d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_d2p even_d2 even_d1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_d2 even_d2 vss cparasitic c=5f
Xeven_d3n even_d3 even_d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_d3p even_d3 even_d2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_d3 even_d3 vss cparasitic c=5f
Xeven_d4n even_d4 even_d3 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_d4p even_d4 even_d3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_d4 even_d4 vss cparasitic c=5f
Xeven_d5n even_d5 even_d4 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_d5p even_d5 even_d4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_d5 even_d5 vss cparasitic c=5f
Xeven_d6n even_late even_d5 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_d6p even_late even_d5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_d6 even_late vss cparasitic c=5f
Xeven_gatea even_clock_b tfb even_gate_s vss sg13_lv_nmos w=0.3u l=0.13u
Xeven_gateb even_gate_s even_late vss vss sg13_lv_nmos w=0.3u l=0.13u
Xeven_gatec even_clock_b tfb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_gated even_clock_b even_late vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_gatek even_gate_s even_late even_clock_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_cb even_clock_b vss cparasitic c=5f
Xeven_clockn even_clock even_clock_b vss vss sg13_lv_nmos w=1u l=0.13u
Xeven_clockp even_clock even_clock_b vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xweven_ck even_clock vss cparasitic c=12f

* sense amplifier at odd fb edges
Xodd_tail odd_tail odd_clock vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; fast decision
Xodd_sense_p odd_drain_p data odd_tail vss sg13_lv_nmos w=1u l=0.2u    ; small, to keep data edges off the drains
Xodd_sense_n odd_drain_n data_b odd_tail vss sg13_lv_nmos w=1u l=0.2u
Xodd_cross_np odd_out_n odd_out_p odd_drain_p vss sg13_lv_nmos w=1u l=0.13u
Xodd_cross_nn odd_out_p odd_out_n odd_drain_n vss sg13_lv_nmos w=1u l=0.13u
Xodd_cross_pp odd_out_n odd_out_p vddd vddd sg13_lv_pmos w=1u l=0.13u
Xodd_cross_pn odd_out_p odd_out_n vddd vddd sg13_lv_pmos w=1u l=0.13u
Xodd_pre_out_n odd_out_n odd_clock vddd vddd sg13_lv_pmos w=0.3u l=0.26u ; slow rise, small kick across
Xodd_pre_out_p odd_out_p odd_clock vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xodd_pre_drain_p odd_drain_p odd_clock vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_pre_drain_n odd_drain_n odd_clock vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_op odd_out_p vss cparasitic c=8f
Xwodd_on odd_out_n vss cparasitic c=8f
Xwodd_dp odd_drain_p vss cparasitic c=12f
Xwodd_dn odd_drain_n vss cparasitic c=12f
Xodd_bn1n odd_on1 odd_out_n vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_bn1p odd_on1 odd_out_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_bn2n odd_on2 odd_on1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_bn2p odd_on2 odd_on1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_bp1n odd_op1 odd_out_p vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_bp1p odd_op1 odd_out_p vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_bp2n odd_op2 odd_op1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xodd_bp2p odd_op2 odd_op1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_on1 odd_on1 vss cparasitic c=5f
Xwodd_on2 odd_on2 vss cparasitic c=5f
Xwodd_op1 odd_op1 vss cparasitic c=5f
Xwodd_op2 odd_op2 vss cparasitic c=5f
Xodd_seta odd odd_on2 odd_set_s vss sg13_lv_nmos w=0.3u l=0.13u
Xodd_setb odd_set_s odd_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xodd_setc odd odd_on2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_setd odd odd_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_setk odd_set_s odd_b odd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_reseta odd_b odd_op2 odd_reset_s vss sg13_lv_nmos w=0.3u l=0.13u
Xodd_resetb odd_reset_s odd vss vss sg13_lv_nmos w=0.3u l=0.13u
Xodd_resetc odd_b odd_op2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_resetd odd_b odd vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_resetk odd_reset_s odd odd_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xwodd_q odd vss cparasitic c=8f
Xwodd_qb odd_b vss cparasitic c=8f

* sense amplifier at even fb edges
Xeven_tail even_tail even_clock vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; fast decision
Xeven_sense_p even_drain_p data even_tail vss sg13_lv_nmos w=1u l=0.2u ; small, to keep data edges off the drains
Xeven_sense_n even_drain_n data_b even_tail vss sg13_lv_nmos w=1u l=0.2u
Xeven_cross_np even_out_n even_out_p even_drain_p vss sg13_lv_nmos w=1u l=0.13u
Xeven_cross_nn even_out_p even_out_n even_drain_n vss sg13_lv_nmos w=1u l=0.13u
Xeven_cross_pp even_out_n even_out_p vddd vddd sg13_lv_pmos w=1u l=0.13u
Xeven_cross_pn even_out_p even_out_n vddd vddd sg13_lv_pmos w=1u l=0.13u
Xeven_pre_out_n even_out_n even_clock vddd vddd sg13_lv_pmos w=0.3u l=0.26u ; slow rise, small kick across
Xeven_pre_out_p even_out_p even_clock vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xeven_pre_drain_p even_drain_p even_clock vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_pre_drain_n even_drain_n even_clock vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_op even_out_p vss cparasitic c=8f
Xweven_on even_out_n vss cparasitic c=8f
Xweven_dp even_drain_p vss cparasitic c=12f
Xweven_dn even_drain_n vss cparasitic c=12f
Xeven_bn1n even_on1 even_out_n vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_bn1p even_on1 even_out_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_bn2n even_on2 even_on1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_bn2p even_on2 even_on1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_bp1n even_op1 even_out_p vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_bp1p even_op1 even_out_p vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_bp2n even_op2 even_op1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xeven_bp2p even_op2 even_op1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_on1 even_on1 vss cparasitic c=5f
Xweven_on2 even_on2 vss cparasitic c=5f
Xweven_op1 even_op1 vss cparasitic c=5f
Xweven_op2 even_op2 vss cparasitic c=5f
Xeven_seta even even_on2 even_set_s vss sg13_lv_nmos w=0.3u l=0.13u
Xeven_setb even_set_s even_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xeven_setc even even_on2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_setd even even_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_setk even_set_s even_b even vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_reseta even_b even_op2 even_reset_s vss sg13_lv_nmos w=0.3u l=0.13u
Xeven_resetb even_reset_s even vss vss sg13_lv_nmos w=0.3u l=0.13u
Xeven_resetc even_b even_op2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_resetd even_b even vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_resetk even_reset_s even even_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xweven_q even vss cparasitic c=8f
Xweven_qb even_b vss cparasitic c=8f

* latch output balance
Xodd_b_loada odd_b_load odd_b odd_b_load_s vss sg13_lv_nmos w=0.3u l=0.13u
Xodd_b_loadb odd_b_load_s vddd vss vss sg13_lv_nmos w=0.3u l=0.13u
Xodd_b_loadc odd_b_load odd_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_b_loadd odd_b_load vddd vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xodd_b_loadk odd_b_load_s vddd odd_b_load vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_loada even_load even even_load_s vss sg13_lv_nmos w=0.3u l=0.13u
Xeven_loadb even_load_s vddd vss vss sg13_lv_nmos w=0.3u l=0.13u
Xeven_loadc even_load even vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_loadd even_load vddd vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xeven_loadk even_load_s vddd even_load vddd sg13_lv_pmos w=0.3u l=0.13u
Xwoddbl odd_b_load vss cparasitic c=5f
Xwevenl even_load vss cparasitic c=5f

* flag, up_first = tf_n ? even_b : odd
Xseln sel_b tf_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xselp sel_b tf_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xmux_aa mux_a odd mux_a_s vss sg13_lv_nmos w=0.3u l=0.13u
Xmux_ab mux_a_s sel_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xmux_ac mux_a odd vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xmux_ad mux_a sel_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xmux_ak mux_a_s sel_b mux_a vddd sg13_lv_pmos w=0.3u l=0.13u
Xmux_ba mux_b even_b mux_b_s vss sg13_lv_nmos w=0.3u l=0.13u
Xmux_bb mux_b_s tf_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xmux_bc mux_b even_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xmux_bd mux_b tf_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xmux_bk mux_b_s tf_b mux_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xmuxa up_first mux_a mux_s vss sg13_lv_nmos w=0.3u l=0.13u
Xmuxb mux_s mux_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xmuxc up_first mux_a vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xmuxd up_first mux_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xmuxk mux_s mux_b up_first vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsel sel_b vss cparasitic c=5f
Xwmuxa mux_a vss cparasitic c=5f
Xwmuxb mux_b vss cparasitic c=5f
Xwuf up_first vss cparasitic c=5f
.ends pfd
