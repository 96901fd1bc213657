* Behavioural stand-in for the pump: alpha times the tail current, up sinks and dn sources
.subckt pump up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd vss
.param i_bias=1.7e-3 lsb=2.34375e-6
balpha alpha vss v = (8 + 2*((v(a0,vss)>0.6) + 2*(v(a1,vss)>0.6) + 4*(v(a2,vss)>0.6)))/128
bup on_up vss v = 0.25*(1+tanh(40*(v(up,vss)-0.6)))*(1+tanh(40*(v(pump_en,vss)-0.6)))
bdn on_dn vss v = 0.25*(1+tanh(40*(v(dn,vss)-0.6)))*(1+tanh(40*(v(pump_en,vss)-0.6)))
bnet net vss v = v(alpha,vss)*(i_bias + lsb*v(idac_ref,vss))*(v(on_up,vss) - v(on_dn,vss))
g0 tail0 vss cur = 'v(net,vss)'
g1 tail1 vss cur = 'v(net,vss)'
g2 tail2 vss cur = 'v(net,vss)'
gr tailr vss cur = 'v(net,vss)/4'
.ends pump
