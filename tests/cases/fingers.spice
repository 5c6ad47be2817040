* three parallel fingers (the second reversed), one on another gate, one of another width
.subckt pair a b g1 g2 vdd vss
X1 a g1 b vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=2.5u l=0.13u pre_layout=0
X2 b g1 a vss sg13_lv_nmos ad=0.6p pd=3.2u as=0.4p ps=2.8u w=2.5u l=0.13u pre_layout=0
X3 a g1 b vss sg13_lv_nmos ad=0.7p pd=3.8u as=0.5p ps=3.0u w=2.5u
+ l=0.13u pre_layout=0
X4 a g2 b vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2.5u l=0.13u pre_layout=0
X5 a g1 b vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X6 a vss cap_cmim l=1.75u w=1.75u
X7 vdd g2 a vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2.5u l=0.13u pre_layout=0
X8 a g2 vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2.5u l=0.13u pre_layout=0
X9 g1 g2 vss rppd l=5u w=1u b=0
Cw0 a b 1.5e-16
.ends pair
