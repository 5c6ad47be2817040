* macro: rf path and its sequencer
.include cir/meishift_rf.sp
.include build/meishift_ctrl.sp

.subckt meishift rf_in rf_out code3 code2 code1 code0 en clk
+ trim180_in2 trim180_in1 trim180_in0 trim90_in2 trim90_in1 trim90_in0 ready vdd vss wire=1

xrf rf_in rf_out sel_hp3 sel_hp2 sel_hp1 sel_hp0 sel_lp3 sel_lp2 sel_lp1 sel_lp0
+ trim180_2 trim180_1 trim180_0 trim90_2 trim90_1 trim90_0 steady_n boost_n sink vdd vss meishift_rf wire={wire}

xctrl clk en code3 code2 code1 code0 trim180_in2 trim180_in1 trim180_in0 trim90_in2 trim90_in1 trim90_in0
+ sel_hp3 sel_hp2 sel_hp1 sel_hp0 sel_lp3 sel_lp2 sel_lp1 sel_lp0
+ trim180_2 trim180_1 trim180_0 trim90_2 trim90_1 trim90_0 ready steady_n boost_n sink vdd vss meishift_ctrl
.ends meishift
