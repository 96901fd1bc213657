* two cells and a top level, for the port reader
.subckt inverter a y vddd vss
Xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
Xp y a vddd vddd sg13_lv_pmos w=0.3u l=0.13u
.ends inverter

* the top level, ports over three lines
.SUBCKT nilpace vddd vss ref fb ; ref and fb on one line
+ early up_first
* a comment between the lines
+ b1 b0 en size=2
xinv ref fb vddd vss inverter
.ends nilpace

.subckt nilpace_other dn vddd vss
.ends nilpace_other
