* Three nodes of a ring stage with hand-set wiring, mixed units
.subckt ring ckp ckn tail0 vdda vss
Xq1a ckn ring3n tail0 vss npn13G2 Nx=4 le=0.9u
Xc1p ckp vss cap_cmim w=12.7u l=12.7u
Xc1n ckn vss cap_cmim w=12.7u l=12.7u
C0 ckp vss 10f
C1 ckn vss 0.012p
C2 ckp ckn 2e-15
C3 tail0 VSS 1.5fF
C4 ckp tail0 0.5f $ over the tail
C5 ckn vdda
+ 4.25f
C6 ckp vdda 1.25f
C7 ckp ckp 7f
.ends ring
