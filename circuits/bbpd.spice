* bbpd: sense-amplifier bang-bang detector, fb level at the ref rising edge

.subckt bbpd ref fb early vddd vss

* input wiring
Xwref ref vss cparasitic c=8f
Xwfb fb vss cparasitic c=8f

* clock
Xclock_inn ref_b ref vss vss sg13_lv_nmos w=0.15u l=0.13u
Xclock_inp ref_b ref vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xclock_trim ref_b vss cap_cmim w=1.1u l=1.1u
Xclock_in2n ref_d ref_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xclock_in2p ref_d ref_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwrefb ref_b vss cparasitic c=5f
Xwrefd ref_d vss cparasitic c=5f

* sample pulse
Xsample_d0n sample_d0 ref_d vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsample_d0p sample_d0 ref_d vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsample_d0 sample_d0 vss cparasitic c=5f
Xsample_d1n sample_d1 sample_d0 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsample_d1p sample_d1 sample_d0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsample_d1 sample_d1 vss cparasitic c=5f
Xsample_d2n sample_d2 sample_d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsample_d2p sample_d2 sample_d1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsample_d2 sample_d2 vss cparasitic c=5f
Xsample_d3n sample_d3 sample_d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsample_d3p sample_d3 sample_d2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsample_d3 sample_d3 vss cparasitic c=5f
Xsample_d4n sample_d4 sample_d3 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsample_d4p sample_d4 sample_d3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsample_d4 sample_d4 vss cparasitic c=5f
Xsample_d5n sample_d5 sample_d4 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsample_d5p sample_d5 sample_d4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsample_d5 sample_d5 vss cparasitic c=5f
Xsample_d6n sample_late sample_d5 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsample_d6p sample_late sample_d5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsample_d6 sample_late vss cparasitic c=5f
Xsample_gatea sample_clock_b ref_d sample_gate_s vss sg13_lv_nmos w=0.3u l=0.13u
Xsample_gateb sample_gate_s sample_late vss vss sg13_lv_nmos w=0.3u l=0.13u
Xsample_gatec sample_clock_b ref_d vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsample_gated sample_clock_b sample_late vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsample_gatek sample_gate_s sample_late sample_clock_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsample_cb sample_clock_b vss cparasitic c=5f
Xsample_clockn clock sample_clock_b vss vss sg13_lv_nmos w=1u l=0.13u
Xsample_clockp clock sample_clock_b vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xwsample_ck clock vss cparasitic c=12f

* data
Xdata1n data1 fb vss vss sg13_lv_nmos w=0.15u l=0.13u
Xdata1p data1 fb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwdata1 data1 vss cparasitic c=4f
Xdata2n data2 data1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xdata2p data2 data1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwdata2 data2 vss cparasitic c=4f
Xdata3n data3 data2 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xdata3p data3 data2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwdata3 data3 vss cparasitic c=4f
Xdata4n data4 data3 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xdata4p data4 data3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwdata4 data4 vss cparasitic c=4f
Xdata5n data5 data4 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xdata5p data5 data4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwdata5 data5 vss cparasitic c=4f
Xdata6n data6 data5 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xdata6p data6 data5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwdata6 data6 vss cparasitic c=4f
Xdata7n data_b data6 vss vss sg13_lv_nmos w=1u l=0.13u
Xdata7p data_b data6 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xwdata7 data_b vss cparasitic c=20f
Xdata_b_trim data_b vss cap_cmim w=2.6u l=2.6u                          ; about 10 fF, moves the decision onto the pump's zero net charge
Xdata8n data data_b vss vss sg13_lv_nmos w=1u l=0.13u
Xdata8p data data_b vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xwdata8 data vss cparasitic c=20f
Xdata_trim data vss cap_cmim w=2.6u l=2.6u

* sense amplifier
Xsa_tail sa_tail clock vss vss sg13_lv_nmos w=2u l=0.13u ng=2          ; fast decision
Xsa_sense_p sa_drain_p data sa_tail vss sg13_lv_nmos w=1u l=0.2u       ; small, to keep data edges off the drains
Xsa_sense_n sa_drain_n data_b sa_tail vss sg13_lv_nmos w=1u l=0.2u
Xsa_cross_np sa_out_n sa_out_p sa_drain_p vss sg13_lv_nmos w=1u l=0.13u
Xsa_cross_nn sa_out_p sa_out_n sa_drain_n vss sg13_lv_nmos w=1u l=0.13u
Xsa_cross_pp sa_out_n sa_out_p vddd vddd sg13_lv_pmos w=1u l=0.13u
Xsa_cross_pn sa_out_p sa_out_n vddd vddd sg13_lv_pmos w=1u l=0.13u
Xsa_pre_out_n sa_out_n clock vddd vddd sg13_lv_pmos w=0.3u l=0.26u     ; slow rise, small kick across
Xsa_pre_out_p sa_out_p clock vddd vddd sg13_lv_pmos w=0.3u l=0.26u
Xsa_pre_drain_p sa_drain_p clock vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsa_pre_drain_n sa_drain_n clock vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsa_op sa_out_p vss cparasitic c=8f
Xwsa_on sa_out_n vss cparasitic c=8f
Xwsa_dp sa_drain_p vss cparasitic c=12f
Xwsa_dn sa_drain_n vss cparasitic c=12f
Xsa_bn1n sa_on1 sa_out_n vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsa_bn1p sa_on1 sa_out_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsa_bn2n sa_on2 sa_on1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsa_bn2p sa_on2 sa_on1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsa_bp1n sa_op1 sa_out_p vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsa_bp1p sa_op1 sa_out_p vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsa_bp2n sa_op2 sa_op1 vss vss sg13_lv_nmos w=0.15u l=0.13u
Xsa_bp2p sa_op2 sa_op1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsa_on1 sa_on1 vss cparasitic c=5f
Xwsa_on2 sa_on2 vss cparasitic c=5f
Xwsa_op1 sa_op1 vss cparasitic c=5f
Xwsa_op2 sa_op2 vss cparasitic c=5f
Xsa_seta hold sa_on2 sa_set_s vss sg13_lv_nmos w=0.3u l=0.13u
Xsa_setb sa_set_s hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xsa_setc hold sa_on2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsa_setd hold hold_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsa_setk sa_set_s hold_b hold vddd sg13_lv_pmos w=0.3u l=0.13u
Xsa_reseta hold_b sa_op2 sa_reset_s vss sg13_lv_nmos w=0.3u l=0.13u
Xsa_resetb sa_reset_s hold vss vss sg13_lv_nmos w=0.3u l=0.13u
Xsa_resetc hold_b sa_op2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsa_resetd hold_b hold vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xsa_resetk sa_reset_s hold hold_b vddd sg13_lv_pmos w=0.3u l=0.13u
Xwsa_q hold vss cparasitic c=8f
Xwsa_qb hold_b vss cparasitic c=8f

* outputs
Xbuffern early hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xbufferp early hold_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xbalancen balance hold vss vss sg13_lv_nmos w=0.15u l=0.13u
Xbalancep balance hold vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xwearly early vss cparasitic c=5f
Xwbalance balance vss cparasitic c=5f
.ends bbpd
