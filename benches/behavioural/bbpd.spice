* Behavioural stand-in for the BBPD: fb level at the ref rising edge
.subckt bbpd ref fb early vddd vss
aIn [ref fb] [dref dfb] beh_in
aFlop dfb dref NULL NULL dearly NULL beh_dff
aOut [dearly] [early] beh_out
.ends bbpd
