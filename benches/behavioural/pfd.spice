* Behavioural stand-in for the PFD: two flops, 150 ps reset, first-edge flop
.subckt pfd ref fb rst_n up dn up_first vddd vss
aIn [ref fb rst_n] [dref dfb drstn] beh_in
aHigh dhigh beh_high
aRst [dup ddn] dboth beh_and
aNot drstn dheld beh_inv
aOr [dboth dheld] dclear beh_or
aUp dhigh dref NULL dclear dup NULL beh_dff
aDn dhigh dfb NULL dclear ddn NULL beh_dff
aFirst dup ddn NULL NULL dfirst NULL beh_dff
aOut [dup ddn dfirst] [up dn up_first] beh_out
.ends pfd
