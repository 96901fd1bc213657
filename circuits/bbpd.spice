* bbpd: bang-bang detector, edge arbiter between ref and fb

.subckt bbpd ref fb early vddd vss

* input wiring
Xwref ref vss cparasitic c=8f
Xwfb fb vss cparasitic c=8f

* input buffers, twins
Xref_bn ref_b ref vss vss sg13_lv_nmos w=0.6u l=0.13u                 ; wide, for small delay mismatch
Xref_bp ref_b ref vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xref_in ref_i ref_b vss vss sg13_lv_nmos w=0.6u l=0.13u
Xref_ip ref_i ref_b vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xfb_bn fb_b fb vss vss sg13_lv_nmos w=0.6u l=0.13u
Xfb_bp fb_b fb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xfb_in fb_i fb_b vss vss sg13_lv_nmos w=0.6u l=0.13u
Xfb_ip fb_i fb_b vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xwref_b ref_b vss cparasitic c=3f
Xwref_i ref_i vss cparasitic c=4f
Xwfb_b fb_b vss cparasitic c=3f
Xwfb_i fb_i vss cparasitic c=4f

* arbiter
* Two cross-coupled NANDs: the first rising input pulls its own output low and
* holds the other side high, so the decision is the order of the two edges.
Xwin_ra ref_won_b ref_i ref_won_s vss sg13_lv_nmos w=1u l=0.13u       ; fast regeneration, small offset
Xwin_rb ref_won_s fb_won_b vss vss sg13_lv_nmos w=1u l=0.13u
Xwin_rc ref_won_b ref_i vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xwin_rd ref_won_b fb_won_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xwin_rk ref_won_s fb_won_b ref_won_b vddd sg13_lv_pmos w=0.15u l=0.13u      ; ties the stack node
Xwin_fa fb_won_b fb_i fb_won_s vss sg13_lv_nmos w=1u l=0.13u
Xwin_fb fb_won_s ref_won_b vss vss sg13_lv_nmos w=1u l=0.13u
Xwin_fc fb_won_b fb_i vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xwin_fd fb_won_b ref_won_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xwin_fk fb_won_s ref_won_b fb_won_b vddd sg13_lv_pmos w=0.15u l=0.13u
Xwref_won ref_won_b vss cparasitic c=4f
Xwfb_won fb_won_b vss cparasitic c=4f
Xwref_won_s ref_won_s vss cparasitic c=1f
Xwfb_won_s fb_won_s vss cparasitic c=1f
Xref_won_hold ref_won_s vss cap_cmim w=1.1u l=1.1u                    ; steadies the stack node against gate kicks
Xfb_won_hold fb_won_s vss cap_cmim w=1.1u l=1.1u

* capture window after the ref edge
* The window lasts about eleven gate delays, long enough for the arbiter to
* settle from a near tie and far shorter than the time before fb can fall.
Xlate1n late1 ref vss vss sg13_lv_nmos w=0.6u l=0.13u                  ; same load on ref as the dummy on fb
Xlate1p late1 ref vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xfb_dummyn fb_dummy fb vss vss sg13_lv_nmos w=0.6u l=0.13u
Xfb_dummyp fb_dummy fb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xwfb_dummy fb_dummy vss cparasitic c=3f
Xlate2n late2 late1 vss vss sg13_lv_nmos w=0.15u l=0.13u               ; minimum, the chain sets the window
Xlate2p late2 late1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xlate3n late3 late2 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlate3p late3 late2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xlate4n late4 late3 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlate4p late4 late3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xlate5n late5 late4 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlate5p late5 late4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xlate6n late6 late5 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlate6p late6 late5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xlate7n late7 late6 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlate7p late7 late6 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xlate8n late8 late7 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlate8p late8 late7 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xlate9n late9 late8 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlate9p late9 late8 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xlate10n late10 late9 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlate10p late10 late9 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xlate11n late_b late10 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlate11p late_b late10 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwlate1 late1 vss cparasitic c=3f
Xwlate2 late2 vss cparasitic c=3f
Xwlate3 late3 vss cparasitic c=3f
Xwlate4 late4 vss cparasitic c=3f
Xwlate5 late5 vss cparasitic c=3f
Xwlate6 late6 vss cparasitic c=3f
Xwlate7 late7 vss cparasitic c=3f
Xwlate8 late8 vss cparasitic c=3f
Xwlate9 late9 vss cparasitic c=3f
Xwlate10 late10 vss cparasitic c=3f
Xwlate_b late_b vss cparasitic c=3f
Xref_dn ref_d late1 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xref_dp ref_d late1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xwref_d ref_d vss cparasitic c=3f
Xshuta shut ref_d shut_s vss sg13_lv_nmos w=0.3u l=0.13u
Xshutb shut_s late_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xshutc shut ref_d vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xshutd shut late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xshutk shut_s late_b shut vddd sg13_lv_pmos w=0.15u l=0.13u
Xwshut shut vss cparasitic c=4f
Xwshut_s shut_s vss cparasitic c=1f

* gated set and reset
* shut is low only inside the window, so the latch follows the arbiter there
* and holds outside it.
Xseta set fb_won_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xsetb set shut vss vss sg13_lv_nmos w=0.3u l=0.13u
Xsetc set_s fb_won_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xsetd set shut set_s vddd sg13_lv_pmos w=0.6u l=0.13u
Xsetk set_s fb_won_b set vss sg13_lv_nmos w=0.15u l=0.13u        ; ties the stack node
Xreseta reset ref_won_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xresetb reset shut vss vss sg13_lv_nmos w=0.3u l=0.13u
Xresetc reset_s ref_won_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xresetd reset shut reset_s vddd sg13_lv_pmos w=0.6u l=0.13u
Xresetk reset_s ref_won_b reset vss sg13_lv_nmos w=0.15u l=0.13u
Xwset set vss cparasitic c=3f
Xwreset reset vss cparasitic c=3f
Xwset_s set_s vss cparasitic c=1f
Xwreset_s reset_s vss cparasitic c=1f
Xset_hold set_s vss cap_cmim w=1.1u l=1.1u
Xreset_hold reset_s vss cap_cmim w=1.1u l=1.1u

* hold latch, NOR pair
Xholda hold reset vss vss sg13_lv_nmos w=0.3u l=0.13u
Xholdb hold hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xholdc hold_s reset vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xholdd hold hold_b hold_s vddd sg13_lv_pmos w=0.6u l=0.13u
Xholdk hold_s reset hold vss sg13_lv_nmos w=0.15u l=0.13u
Xhold_ba hold_b set vss vss sg13_lv_nmos w=0.3u l=0.13u
Xhold_bb hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u
Xhold_bc hold_bs set vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xhold_bd hold_b hold hold_bs vddd sg13_lv_pmos w=0.6u l=0.13u
Xhold_bk hold_bs set hold_b vss sg13_lv_nmos w=0.15u l=0.13u
Xwhold hold vss cparasitic c=5f
Xwhold_b hold_b vss cparasitic c=5f
Xwhold_s hold_s vss cparasitic c=1f
Xwhold_bs hold_bs vss cparasitic c=1f

* outputs
Xbuffern early hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xbufferp early hold_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xbalancen balance hold vss vss sg13_lv_nmos w=0.3u l=0.13u
Xbalancep balance hold vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xwearly early vss cparasitic c=5f
Xwbalance balance vss cparasitic c=5f
.ends bbpd
