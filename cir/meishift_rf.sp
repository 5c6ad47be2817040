* core with its inductors, their estimated leads and the core's series tracks
.include cir/ind_q12.sp

* INDUCTANCES
.param l22_1=85p l22_2=2713p l22_pa=108p l22_pb=106p
.param l180_port=429p l180_hp=467p l180_lp=563p
.param l90_port=593p l90_hp=1551p l90_lp=586p
.param l45_1=209p l45_2=2569p l45_pa=270p l45_pb=269p

.subckt meishift_rf rf_in rf_out sel_hp3 sel_hp2 sel_hp1 sel_hp0 sel_lp3 sel_lp2 sel_lp1 sel_lp0
+ trim180_2 trim180_1 trim180_0 trim90_2 trim90_1 trim90_0 steady_n boost_n sink vdd vss wire=1

xcore rf_in_pin rf_out_pin n_in_pin b180_ca_pin b180_cb_pin b180_hpm_pin b180_lpa_pin b180_lpm_pin b180_lpb_pin n1
+ b22_a_pin b22_b_pin b22_c_pin b22_t_pin b45_a_pin b45_b_pin b45_c_pin b45_t_pin
+ b90_ca_pin b90_cb_pin b90_hpm_pin b90_lpa_pin b90_lpm_pin b90_lpb_pin n_out_pin
+ sel_hp3 sel_hp2 sel_hp1 sel_hp0 sel_lp3 sel_lp2 sel_lp1 sel_lp0
+ trim180_2 trim180_1 trim180_0 trim90_2 trim90_1 trim90_0 steady_n boost_n sink vdd vss meishift_core

* SERIES TRACKS
* stub from each core pin to its device, from the layout's track report, rounded up
xt_rf_in rf_in_pin rf_in track r=0.1 l=1p
xt_n_in n_in_pin n_in track r=0.3 l=3p
xt_b180_ca b180_ca_pin b180_ca track r=0.3 l=1p
xt_b180_cb b180_cb_pin b180_cb track r=0.3 l=1p
xt_b180_hpm b180_hpm_pin b180_hpm track r=0.4 l=9p
xt_b180_lpa b180_lpa_pin b180_lpa track r=0.5 l=9p
xt_b180_lpm b180_lpm_pin b180_lpm track r=0.4 l=1p
xt_b180_lpb b180_lpb_pin b180_lpb track r=0.5 l=9p
xt_b22_a b22_a_pin b22_a track r=1.1 l=3p
xt_b22_b b22_b_pin b22_b track r=1.1 l=3p
xt_b22_c b22_c_pin b22_c track r=1.3 l=2p
xt_b22_t b22_t_pin b22_t track r=1.2 l=4p
xt_b45_a b45_a_pin b45_a track r=0.4 l=6p
xt_b45_b b45_b_pin b45_b track r=0.4 l=6p
xt_b45_c b45_c_pin b45_c track r=1.0 l=3p
xt_b45_t b45_t_pin b45_t track r=1.1 l=11p
xt_b90_ca b90_ca_pin b90_ca track r=0.3 l=1p
xt_b90_cb b90_cb_pin b90_cb track r=0.3 l=1p
xt_b90_hpm b90_hpm_pin b90_hpm track r=0.4 l=9p
xt_b90_lpa b90_lpa_pin b90_lpa track r=0.5 l=9p
xt_b90_lpm b90_lpm_pin b90_lpm track r=0.4 l=1p
xt_b90_lpb b90_lpb_pin b90_lpb track r=0.5 l=9p
xt_n_out n_out_pin n_out track r=0.3 l=3p
xt_rf_out rf_out_pin rf_out track r=0.1 l=1p

* INDUCTORS
* Each bit has a series inductor at both ports, so its port capacitance and
* junctions form a line section. At the macro's ports it sits inside the DC block.
xl180pa n_in b180_ca vss ind_wired l={l180_port} wire={wire}
xl180pb b180_cb n1 vss ind_wired l={l180_port} wire={wire}
xl180h b180_hpm vss vss ind_wired l={l180_hp} wire={wire}
xl180a b180_lpa b180_lpm vss ind_wired l={l180_lp} wire={wire}
xl180b b180_lpm b180_lpb vss ind_wired l={l180_lp} wire={wire}
xl45pa n1 b45_a vss ind_wired l={l45_pa} wire={wire}
xl45pb b45_b n2 vss ind_wired l={l45_pb} wire={wire}
xl45a b45_a b45_c vss ind_wired l={l45_1} wire={wire}
xl45b b45_c b45_b vss ind_wired l={l45_1} wire={wire}
xl45t b45_c b45_t vss ind_wired l={l45_2} wire={wire}
xl22pa n2 b22_a vss ind_wired l={l22_pa} wire={wire}
xl22pb b22_b n3 vss ind_wired l={l22_pb} wire={wire}
xl22a b22_a b22_c vss ind_wired l={l22_1} wire={wire}
xl22b b22_c b22_b vss ind_wired l={l22_1} wire={wire}
xl22t b22_c b22_t vss ind_wired l={l22_2} wire={wire}
xl90pa n3 b90_ca vss ind_wired l={l90_port} wire={wire}
xl90pb b90_cb n_out vss ind_wired l={l90_port} wire={wire}
xl90h b90_hpm vss vss ind_wired l={l90_hp} wire={wire}
xl90a b90_lpa b90_lpm vss ind_wired l={l90_lp} wire={wire}
xl90b b90_lpm b90_lpb vss ind_wired l={l90_lp} wire={wire}

.ends meishift_rf

* inductor with its two estimated connections
.subckt ind_wired a b vss l=500p wire=1
cwa a vss {wire*15f}
lwa a a1 {wire*20p+1f}
xl a1 b1 ind_q12 l={l}
lwb b1 b {wire*20p+1f}
cwb b vss {wire*15f}
.ends ind_wired

* series track inside the core, which a capacitance-only extraction leaves out
.subckt track a b r=0.1 l=1p
r1 a mid {r}
l1 mid b {l}
.ends track
