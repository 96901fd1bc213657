* Nilpace transmit-clock PLL, analog and mixed-signal top level
.subckt nilpace vdda vddd vss pd ref rst_n fb early up_first dn d0 d1 d2 d3 d4 d5 d6 d7
+ b0 b1 b2 b3 b4 a0 a1 a2 pump_en r0 r1 en outp outn

* reference and bias
xbandgap pd vbg vdda vss bandgap
xbias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda vss bias

* oscillator
xring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda vss ring
xreplica tailr vpl ib_sw ib_amp vdda vss replica

* proportional path
xpfd ref fb rst_n pump_up pump_dn up_first dn vddd vss pfd
xpump pump_up pump_dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd vss pump

* integral path, analog side
xbbpd ref fb early vddd vss bbpd
xdac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd vss dac

* feedback divider
xdiv2 ckp ckn d2p d2n ib_div vdda vss div2
xcml2cmos d2p d2n ck vdda vddd vss cml2cmos
xprescaler ck mc pck vddd vss prescaler
xswallow pck r0 r1 mc fb vddd vss swallow

* output
xoutbuf bufp bufn en outp outn ib_buf vdda vddd vss outbuf
.ends nilpace
