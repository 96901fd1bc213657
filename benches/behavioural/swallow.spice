* Behavioural stand-in for the swallow counter: divides by 8 and holds mc low, so only N = 32 runs
.subckt swallow pck r0 r1 mc fb vddd vss
aIn [pck] [dck] beh_in
aT1 dn1 dck NULL NULL d1 dn1 beh_dff
aT2 dn2 dn1 NULL NULL d2 dn2 beh_dff
aT3 dn3 dn2 NULL NULL d3 dn3 beh_dff
aOut [d3] [fb] beh_out
rmc mc vss 1k
.ends swallow
