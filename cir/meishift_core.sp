* drawn core: switches, trim banks, capacitors, island feeds and mid-bias
.include cir/rfsw.sp
.include cir/trimcap.sp
.include cir/bit180.sp
.include cir/bit22.sp
.include cir/bit45.sp
.include cir/bit90.sp
.include cir/midbias.sp

.subckt meishift_core rf_in rf_out n_in b180_ca b180_cb b180_hpm b180_lpa b180_lpm b180_lpb n1
+ b22_a b22_b b22_c b22_t b45_a b45_b b45_c b45_t
+ b90_ca b90_cb b90_hpm b90_lpa b90_lpm b90_lpb n_out
+ sel_hp3 sel_hp2 sel_hp1 sel_hp0 sel_lp3 sel_lp2 sel_lp1 sel_lp0
+ trim180_2 trim180_1 trim180_0 trim90_2 trim90_1 trim90_0 steady_n boost_n sink vdd vss

* DC BLOCKS
xcb_in rf_in n_in cap_cmim w=36.5u l=36.5u ; 2 pF, 4.7 ohm at 16.8 GHz
xcb_out rf_out n_out cap_cmim w=36.5u l=36.5u ; 2 pF

* BITS
xb180 b180_ca b180_cb b180_hpm b180_lpa b180_lpm b180_lpb sel_hp3 sel_lp3 trim180_2 trim180_1 trim180_0 mid vss bit180
xb22 b22_a b22_b b22_c b22_t sel_hp0 sel_lp0 vss bit22
xb45 b45_a b45_b b45_c b45_t sel_hp1 sel_lp1 vss bit45
xb90 b90_ca b90_cb b90_hpm b90_lpa b90_lpm b90_lpb sel_hp2 sel_lp2 trim90_2 trim90_1 trim90_0 mid vss bit90

* ISLAND FEEDS
* The two port islands carry the DC blocks, so they get 2.6 kohm to charge
* within the start-up window. The other islands get 10 kohm, but for the
* high-pass islands of bit90 (5 kohm, in cir/bit90.sp). n1 feeds the island
* from bit180 through both tees to bit90, which the outside inductors join.
xri_in n_in mid vss rppd w=1u l=10u
xri_1 n1 mid vss rppd w=0.5u l=20u
xri_out n_out mid vss rppd w=1u l=10u

* MID-BIAS
xbias mid steady_n boost_n sink vdd vss midbias
.ends meishift_core
