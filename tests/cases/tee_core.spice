* two tee bits of a merged extraction, cut down
.subckt meishift_core n_in n1 b22_c b22_t n3 n_out b45_c b45_t vss
X1 b45_t xb45_xm2_gate b45_c vss sg13_lv_nmos ad=492f pd=3.01u as=492f ps=3.01u w=2.5u l=0.13u pre_layout=0 m=21
X2 b22_t xb22_xm2_gate b22_c vss sg13_lv_nmos ad=500f pd=3.06u as=475f ps=2.88u w=2.5u l=0.13u pre_layout=0 m=30
X3 n1 xb22_xm1_gate n_in vss sg13_lv_nmos ad=600f pd=3.81u as=475f ps=2.88u w=2.5u l=0.13u pre_layout=0 m=6
X38 n3 xb45_xm1_gate n_out vss sg13_lv_nmos ad=494f pd=3.02u as=494f ps=3.02u w=2.5u l=0.13u pre_layout=0 m=19
X114 b22_t vss cap_cmim l=5.33u w=5.33u
X496 b45_t vss cap_cmim l=7.1u w=7.1u
Cw45 b45_c b45_t 9e-15
Cw47 b45_c vss 6e-15
Cw170 n3 n_out 8e-15
Cw173 n3 xb45_xm1_gate 1.2e-15
Cw440 vss xb45_xm1_gate 6e-15
Cw500 n_in n1 2e-15
.ends
