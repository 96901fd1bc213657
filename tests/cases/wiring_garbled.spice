* a top level cut short: no .ends
.subckt nilpace vddd vss ref fb
+ early up_first
xinv ref fb vddd vss inverter
