* pfd: tri-state phase-frequency detector with first-edge flag

.subckt pfd ref fb rst_n up dn up_first vddd vss

* phase flops
Xflop_up qu qu_n ref vddd rb vddd vss sg13g2_dfrbp_1
Xflop_dn qd qd_n fb vddd rb vddd vss sg13g2_dfrbp_1

* delayed reset
Xboth both_n qu qd vddd vss sg13g2_nand2_1
Xdelay1 delay1 both_n vddd vss sg13g2_inv_1
Xdelay2 delay2 delay1 vddd vss sg13g2_inv_1
Xdelay3 delay3 delay2 vddd vss sg13g2_inv_1
Xdelay4 delay4 delay3 vddd vss sg13g2_inv_1
Xdelay5 delay5 delay4 vddd vss sg13g2_inv_1
Xdelay6 delay6 delay5 vddd vss sg13g2_inv_1
Xdelay7 delay7 delay6 vddd vss sg13g2_inv_1
Xdelay8 rd_n delay7 vddd vss sg13g2_inv_1
Xrb rb rd_n rst_n vddd vss sg13g2_and2_1

* output gating
* The flop needs about 300 ps from reset to Q, so the outputs are gated by the
* delayed reset itself. Eight inverters set the overlap near 280 ps, because
* the pump's switch drivers do not pass pulses much shorter than 200 ps.
Xgate_up up qu rd_n vddd vss sg13g2_and2_1
Xgate_dn dn qd rd_n vddd vss sg13g2_and2_1
Xwire_up up vss cparasitic c=5f
Xwire_dn dn vss cparasitic c=5f

* edge parity
* The phase flops lose an edge that arrives during their reset, so the
* first-edge flag counts ref and fb edges in toggle flops that only rst_n
* clears. Each toggle has a twin that holds its previous state, so the
* sense amplifiers see a complementary pair with equal edges both ways.
Xparity_ref tr tr_n ref tr_n rst_n vddd vss sg13g2_dfrbp_1
Xparity_ref_old trb trb_n ref tr rst_n vddd vss sg13g2_dfrbp_1
Xparity_fb tf tf_n fb tf_n rst_n vddd vss sg13g2_dfrbp_1
Xparity_fb_old tfb tfb_n fb tf rst_n vddd vss sg13g2_dfrbp_1

* data delay, matches the sampling aperture
Xref_delay1 rd1 tr vddd vss sg13g2_inv_1
Xref_trim rd1 vss cap_cmim w=1.4u l=1.4u                                     ; 3 fF, centres the flag on zero
Xref_delay2 rd2 rd1 vddd vss sg13g2_inv_1
Xref_delay3 rd3 rd2 vddd vss sg13g2_inv_1
Xref_delay4 data rd3 vddd vss sg13g2_inv_1
Xold_delay1 od1 trb vddd vss sg13g2_inv_1
Xold_trim od1 vss cap_cmim w=1.4u l=1.4u
Xold_delay2 od2 od1 vddd vss sg13g2_inv_1
Xold_delay3 od3 od2 vddd vss sg13g2_inv_1
Xold_delay4 data_b od3 vddd vss sg13g2_inv_1

* sample clocks
Xodd_clock1 odd_clock_b tf vddd vss sg13g2_inv_1
Xodd_clock2 odd_clock odd_clock_b vddd vss sg13g2_inv_2
Xeven_clock1 even_clock_b tfb vddd vss sg13g2_inv_1
Xeven_clock2 even_clock even_clock_b vddd vss sg13g2_inv_2

* sense amplifier at odd fb edges
Xodd_tail odd_tail odd_clock vss vss sg13_lv_nmos w=2u l=0.13u ng=2           ; fast evaluation
Xodd_sense_p odd_drain_p data odd_tail vss sg13_lv_nmos w=2u l=0.2u ng=2      ; matched pair
Xodd_sense_n odd_drain_n data_b odd_tail vss sg13_lv_nmos w=2u l=0.2u ng=2
Xodd_cross_np odd_out_n odd_out_p odd_drain_p vss sg13_lv_nmos w=1u l=0.13u
Xodd_cross_nn odd_out_p odd_out_n odd_drain_n vss sg13_lv_nmos w=1u l=0.13u
Xodd_cross_pp odd_out_n odd_out_p vddd vddd sg13_lv_pmos w=1u l=0.13u
Xodd_cross_pn odd_out_p odd_out_n vddd vddd sg13_lv_pmos w=1u l=0.13u
Xodd_pre_out_n odd_out_n odd_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xodd_pre_out_p odd_out_p odd_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xodd_pre_drain_p odd_drain_p odd_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xodd_pre_drain_n odd_drain_n odd_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xodd_set odd odd_out_n odd_b vddd vss sg13g2_nand2_1
Xodd_reset odd_b odd_out_p odd vddd vss sg13g2_nand2_1

* sense amplifier at even fb edges
Xeven_tail even_tail even_clock vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xeven_sense_p even_drain_p data even_tail vss sg13_lv_nmos w=2u l=0.2u ng=2
Xeven_sense_n even_drain_n data_b even_tail vss sg13_lv_nmos w=2u l=0.2u ng=2
Xeven_cross_np even_out_n even_out_p even_drain_p vss sg13_lv_nmos w=1u l=0.13u
Xeven_cross_nn even_out_p even_out_n even_drain_n vss sg13_lv_nmos w=1u l=0.13u
Xeven_cross_pp even_out_n even_out_p vddd vddd sg13_lv_pmos w=1u l=0.13u
Xeven_cross_pn even_out_p even_out_n vddd vddd sg13_lv_pmos w=1u l=0.13u
Xeven_pre_out_n even_out_n even_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xeven_pre_out_p even_out_p even_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xeven_pre_drain_p even_drain_p even_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xeven_pre_drain_n even_drain_n even_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xeven_set even even_out_n even_b vddd vss sg13g2_nand2_1
Xeven_reset even_b even_out_p even vddd vss sg13g2_nand2_1

* flag
* An odd fb edge finds tr high when ref came first, an even one finds it low.
* The select is taken from tf_n to keep tf loaded like tfb.
Xselect up_first odd even_b tf_n vddd vss sg13g2_mux2_1

.ends
