* prescaler: TSPC divide-by-2/3, mc high selects 3

.subckt prescaler ck mc pck vddd vss

* first flop, next q1 = not(q1 or (q2b and mc))
* The gate is merged into the first stage, so q2b and mc reach the flop
* without a separate logic delay. Clock edges kick floating stack nodes
* beyond the rails. The clocked devices sit at the rail end of each stack
* and are narrower than the data devices to keep those kicks small.
Xp14 s0 ck vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2                   ; three PMOS in series
Xp11 s1 q1 s0 vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xp12 a1 q2b s1 vddd sg13_lv_pmos w=2u l=0.13u ng=2                   ; light load on mc and q2b
Xp13 a1 mc s1 vddd sg13_lv_pmos w=2u l=0.13u ng=2
Xn11 a1 q1 vss vss sg13_lv_nmos w=0.8u l=0.13u
Xn12 a1 q2b t1 vss sg13_lv_nmos w=1.2u l=0.13u                        ; two NMOS in series
Xn13 t1 mc vss vss sg13_lv_nmos w=1.2u l=0.13u

Xp15 b1 ck vddd vddd sg13_lv_pmos w=1u l=0.13u                        ; small precharge, less clock kick on b1
Xn14 b1 a1 t2 vss sg13_lv_nmos w=2u l=0.13u                           ; twice the clocked device, smaller kick on t2
Xn15 t2 ck vss vss sg13_lv_nmos w=1u l=0.13u

Xp16 q1 b1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xn16 q1 b1 t3 vss sg13_lv_nmos w=2u l=0.13u
Xn17 t3 ck vss vss sg13_lv_nmos w=1u l=0.13u

* second flop, next q2 = not q1
Xp22 s3 ck vddd vddd sg13_lv_pmos w=2u l=0.13u
Xp21 a2 q1 s3 vddd sg13_lv_pmos w=2u l=0.13u
Xn21 a2 q1 vss vss sg13_lv_nmos w=0.8u l=0.13u

Xp23 b2 ck vddd vddd sg13_lv_pmos w=1u l=0.13u
Xn22 b2 a2 t4 vss sg13_lv_nmos w=2u l=0.13u
Xn23 t4 ck vss vss sg13_lv_nmos w=1u l=0.13u

Xp24 q2 b2 vddd vddd sg13_lv_pmos w=2u l=0.13u
Xn24 q2 b2 t5 vss sg13_lv_nmos w=2u l=0.13u
Xn25 t5 ck vss vss sg13_lv_nmos w=1u l=0.13u

Xp25 q2b q2 vddd vddd sg13_lv_pmos w=1u l=0.13u
Xn26 q2b q2 vss vss sg13_lv_nmos w=0.6u l=0.13u

* output buffer
* q1 floats while ck is low, so the buffer input stays small.
Xp31 pckb q1 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Xn31 pckb q1 vss vss sg13_lv_nmos w=0.9u l=0.13u
Xp32 pck pckb vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2                ; five counter clocks and wire, about 20 fF
Xn32 pck pckb vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* wire loads
Xwa1 a1 vss cparasitic c=2f
Xwb1 b1 vss cparasitic c=2f
Xwa2 a2 vss cparasitic c=2f
Xwb2 b2 vss cparasitic c=2f
Xwq1 q1 vss cparasitic c=2f
Xwq2 q2 vss cparasitic c=2f
Xwmc mc vss cparasitic c=3f
Xwpck pck vss cparasitic c=5f
.ends prescaler
