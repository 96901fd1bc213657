* Behavioural stand-in for the ring: a quadrature oscillator whose frequency follows the tail current
.subckt ring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda vss
.param f_bottom=2.2e9 f_top=5.2e9 i_nominal=2.0e-3 gamma=0.85

* tails held at 0.5 V, current sensed
vhold hold vss 0.5
vsense0 hold tail0 0
vsense1 hold tail1 0
vsense2 hold tail2 0

* band code and frequency
bband band vss v = (v(b0,vss)>0.6) + 2*(v(b1,vss)>0.6) + 4*(v(b2,vss)>0.6) + 8*(v(b3,vss)>0.6) + 16*(v(b4,vss)>0.6)
bfreq freq vss v = f_bottom*pow(f_top/f_bottom, v(band,vss)/31)*pow(max((i(vsense0)+i(vsense1)+i(vsense2))/3, 1e-5)/i_nominal, gamma)*1e-9

* quadrature oscillator, amplitude held at 1
bx vss x i = 1e-12*(-6.283185307e9*v(freq,vss)*v(y,vss) + 2e9*(1-v(x,vss)*v(x,vss)-v(y,vss)*v(y,vss))*v(x,vss))
by vss y i = 1e-12*(6.283185307e9*v(freq,vss)*v(x,vss) + 2e9*(1-v(x,vss)*v(x,vss)-v(y,vss)*v(y,vss))*v(y,vss))
cx x vss 1p
ikick vss x pulse(0 1m 0 10p 10p 100p 1)
cy y vss 1p

* CML outputs
bckp ckp vss v = v(vdda,vss) - 0.15 + 0.15*tanh(4*v(x,vss))
bckn ckn vss v = v(vdda,vss) - 0.15 - 0.15*tanh(4*v(x,vss))
bbufp bufp vss v = v(vdda,vss) - 0.15 + 0.15*tanh(4*v(y,vss))
bbufn bufn vss v = v(vdda,vss) - 0.15 - 0.15*tanh(4*v(y,vss))
.ends ring
