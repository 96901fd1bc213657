* Behavioural stand-in for the DAC: 2.35 uA a code per tail, 10 MHz filter
.subckt dac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd vss
.param lsb=2.34375e-6
.func bit(x) {0.5*(1+tanh(20*(x-0.6)))}
bcode code vss v = bit(v(d0,vss)) + 2*bit(v(d1,vss)) + 4*bit(v(d2,vss)) + 8*bit(v(d3,vss))
+ + 16*bit(v(d4,vss)) + 32*bit(v(d5,vss)) + 64*bit(v(d6,vss)) + 128*bit(v(d7,vss))
rfilter code filtered 1k
cfilter filtered vss 15.9p
g0 tail0 vss cur = 'lsb*v(filtered,vss)'
g1 tail1 vss cur = 'lsb*v(filtered,vss)'
g2 tail2 vss cur = 'lsb*v(filtered,vss)'
gr tailr vss cur = 'lsb/4*v(filtered,vss)'
bref idac_ref vss v = v(filtered,vss)
.ends dac
