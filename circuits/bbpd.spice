* bbpd: sense-amplifier bang-bang detector, fb level at the ref rising edge

.subckt bbpd ref fb early vddd vss

* clock and data buffers
* The data chain is longer than the clock chain by about the latch decision
* time, and both use kit inverters so that the two track over corners.
Xclock1 clock_b ref vddd vss sg13g2_inv_1
Xclock_trim clock_b vss cap_cmim w=2.2u l=2.2u              ; 7 fF, puts the decision on zero net pump charge
Xclock2 clock clock_b vddd vss sg13g2_inv_2                  ; drives tail and four precharge gates
Xdata1 data1 fb vddd vss sg13g2_inv_1
Xdata2 data2 data1 vddd vss sg13g2_inv_1
Xdata3 data3 data2 vddd vss sg13g2_inv_1
Xdata4 data4 data3 vddd vss sg13g2_inv_1
Xdata5 data_b data4 vddd vss sg13g2_inv_1                    ; complement for the sense pair
Xdata6 data data_b vddd vss sg13g2_inv_2
Xwire_clock clock vss cparasitic c=2f

* sense amplifier
Xtail tail clock vss vss sg13_lv_nmos w=2u l=0.13u ng=2      ; fast evaluation
Xsense_p drain_p data tail vss sg13_lv_nmos w=2u l=0.2u ng=2 ; about 5 mV sigma offset
Xsense_n drain_n data_b tail vss sg13_lv_nmos w=2u l=0.2u ng=2
Xcross_np out_n out_p drain_p vss sg13_lv_nmos w=1u l=0.13u
Xcross_nn out_p out_n drain_n vss sg13_lv_nmos w=1u l=0.13u
Xcross_pp out_n out_p vddd vddd sg13_lv_pmos w=1u l=0.13u
Xcross_pn out_p out_n vddd vddd sg13_lv_pmos w=1u l=0.13u

* precharge
Xpre_out_n out_n clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xpre_out_p out_p clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xpre_drain_p drain_p clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; clears the pair drains, no memory
Xpre_drain_n drain_n clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u

* set-reset latch
Xlatch_set hold out_n hold_b vddd vss sg13g2_nand2_1
Xlatch_reset hold_b out_p hold vddd vss sg13g2_nand2_1
Xbuffer early hold_b vddd vss sg13g2_inv_1
Xbalance balance hold vddd vss sg13g2_inv_1                 ; equal latch loads

.ends
