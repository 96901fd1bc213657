* A capacitor whose value lost its number
.subckt ring ckp ckn vss
C0 ckp vss 10f
C1 ckn vss ff
.ends ring
