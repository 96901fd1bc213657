* Behavioural stand-in for the replica: load gate at a fixed level
.subckt replica tailr vpl ib_sw ib_amp vdda vss
vpl vpl vss 0.5
vtail tailr vss 0.5
rsw vdda ib_sw 3k
ramp vdda ib_amp 10k
.ends replica
