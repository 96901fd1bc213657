* Behavioural stand-in for the 2/3 prescaler: divides by 2 and ignores mc
.subckt prescaler ck mc pck vddd vss
aIn [ck] [dck] beh_in
aT dnq dck NULL NULL dq dnq beh_dff
aOut [dq] [pck] beh_out
.ends prescaler
