* Behavioural stand-in for the CML-to-CMOS converter
.subckt cml2cmos d2p d2n ck vdda vddd vss
bdiff diff vss v = 0.6 + v(d2p,d2n)
aIn [diff] [dck] beh_in
aOut [dck] [ck] beh_out
.ends cml2cmos
