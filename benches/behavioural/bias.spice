* Behavioural stand-in for the bias: fixed tail sinks
.subckt bias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda vss
.param i_tail=1.7e-3
bon on vss v = v(vbg,vss) > 1.0 ? 1 : 0
g0 tail0 vss cur = 'i_tail*v(on,vss)'
g1 tail1 vss cur = 'i_tail*v(on,vss)'
g2 tail2 vss cur = 'i_tail*v(on,vss)'
gr tailr vss cur = 'i_tail/4*v(on,vss)'
rdiv ib_div vss 1meg
rbuf ib_buf vss 1meg
rdac ib_dac vss 1meg
rpump ib_pump vss 1meg
.ends bias
