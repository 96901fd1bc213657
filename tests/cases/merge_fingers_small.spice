* two-finger switch, a load pair and a resistor, in the form Magic writes
.subckt cell a b g vdda vss out
X0 a g b vss sg13_lv_nmos ad=0.612p pd=4.28u as=0.342p ps=2.18u w=1.8u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.342p pd=2.18u as=0.342p ps=2.18u w=1.8u l=0.13u pre_layout=0
X3 out g vdda vdda sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 out vss vdda vdda sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 out g vdda vdda sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X6 vdda out vss rppd l=2.4u w=2u b=0
C0 a b 1.5e-15
.ends cell
