* Behavioural stand-in for the bandgap
.subckt bandgap pd vbg vdda vss
bvbg vbg vss v = v(pd,vss) > 0.6 ? 0 : 1.2
.ends bandgap
