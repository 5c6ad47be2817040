* core with its inductors and estimated wire loads
.include cir/ind_q12.sp

* INDUCTANCES
.param l22_1=143p l22_2=2313p
.param l180_port=394p l180_hp=525p l180_lp=592p
.param l90_port=227p l90_hp=415p l90_lp=190p
.param l45_1=168p l45_2=1648p

.subckt meishift_rf rf_in rf_out sel_hp3 sel_hp2 sel_hp1 sel_hp0 sel_lp3 sel_lp2 sel_lp1 sel_lp0
+ trim180_2 trim180_1 trim180_0 trim90_2 trim90_1 trim90_0 steady_n boost_n sink vdd vss wire=1

xcore rf_in rf_out n_in n1 b22_c b22_t
+ b180_ca b180_cb b180_hpm b180_lpa b180_lpm b180_lpb n2
+ b90_ca b90_cb b90_hpm b90_lpa b90_lpm b90_lpb n3 n_out b45_c b45_t
+ sel_hp3 sel_hp2 sel_hp1 sel_hp0 sel_lp3 sel_lp2 sel_lp1 sel_lp0
+ trim180_2 trim180_1 trim180_0 trim90_2 trim90_1 trim90_0 steady_n boost_n sink vdd vss meishift_core

* INDUCTORS
xl22a n_in b22_c vss ind_wired l={l22_1} wire={wire}
xl22b b22_c n1 vss ind_wired l={l22_1} wire={wire}
xl22t b22_c b22_t vss ind_wired l={l22_2} wire={wire}
xl180pa n1 b180_ca vss ind_wired l={l180_port} wire={wire}
xl180pb b180_cb n2 vss ind_wired l={l180_port} wire={wire}
xl180h b180_hpm vss vss ind_wired l={l180_hp} wire={wire}
xl180a b180_lpa b180_lpm vss ind_wired l={l180_lp} wire={wire}
xl180b b180_lpm b180_lpb vss ind_wired l={l180_lp} wire={wire}
xl90pa n2 b90_ca vss ind_wired l={l90_port} wire={wire}
xl90pb b90_cb n3 vss ind_wired l={l90_port} wire={wire}
xl90h b90_hpm vss vss ind_wired l={l90_hp} wire={wire}
xl90a b90_lpa b90_lpm vss ind_wired l={l90_lp} wire={wire}
xl90b b90_lpm b90_lpb vss ind_wired l={l90_lp} wire={wire}
xl45a n3 b45_c vss ind_wired l={l45_1} wire={wire}
xl45b b45_c n_out vss ind_wired l={l45_1} wire={wire}
xl45t b45_c b45_t vss ind_wired l={l45_2} wire={wire}

* RF ISLAND LOADS
cw_in n_in vss {wire*5f}
cw_1 n1 vss {wire*5f}
cw_2 n2 vss {wire*5f}
cw_3 n3 vss {wire*5f}
cw_180ca b180_ca vss {wire*5f}
cw_180cb b180_cb vss {wire*5f}
cw_90ca b90_ca vss {wire*5f}
cw_90cb b90_cb vss {wire*5f}
cw_out n_out vss {wire*5f}
cw_22c b22_c vss {wire*5f}
cw_22t b22_t vss {wire*5f}
cw_45c b45_c vss {wire*5f}
cw_45t b45_t vss {wire*5f}
cw_180h b180_hpm vss {wire*5f}
cw_90h b90_hpm vss {wire*5f}
cw_180a b180_lpa vss {wire*5f}
cw_180m b180_lpm vss {wire*5f}
cw_180b b180_lpb vss {wire*5f}
cw_90a b90_lpa vss {wire*5f}
cw_90m b90_lpm vss {wire*5f}
cw_90b b90_lpb vss {wire*5f}
.ends meishift_rf

* inductor with its two estimated connections
.subckt ind_wired a b vss l=500p wire=1
cwa a vss {wire*15f}
lwa a a1 {wire*20p+1f}
xl a1 b1 ind_q12 l={l}
lwb b1 b {wire*20p+1f}
cwb b vss {wire*15f}
.ends ind_wired
