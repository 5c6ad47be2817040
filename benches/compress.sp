meishift phase shift from -30 dBm to 0 dBm at 16.8 GHz, every state
.include cir/meishift_core.sp
.include cir/meishift_rf.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ftone=16.8g

* KLU, because Sparse 1.3 (the default here) takes two to three times as long
* to factor the extracted core's matrix
.option klu

* TONE LEVELS
* available power into rport, in dBm, and the EMF amplitude that gives it
.param pin_dbm=-30 plarge_dbm=0 rport=50
.func emf(dbm) {sqrt(8 * rport * pow(10, (dbm - 30) / 10))}

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL LINES
* state code at DC
vhp3 in_hp3 0 0
vhp2 in_hp2 0 0
vhp1 in_hp1 0 0
vhp0 in_hp0 0 0
vlp3 in_lp3 0 {vdd}
vlp2 in_lp2 0 {vdd}
vlp1 in_lp1 0 {vdd}
vlp0 in_lp0 0 {vdd}

* BUFFERED MACRO
* kit buffers on every control line, trims at the nominal part's codes 011 and 011
* Each copy has its own buffers, because shared ones carry one copy's tone onto
* the other's gates, which moved the -30 dBm phase by 0.14 deg at tt.
.subckt buffered_rf rf_in rf_out in_hp3 in_hp2 in_hp1 in_hp0 in_lp3 in_lp2 in_lp1 in_lp0 vdd vss
xbhp3 sel_hp3 in_hp3 vdd vss sg13g2_buf_1
xbhp2 sel_hp2 in_hp2 vdd vss sg13g2_buf_1
xbhp1 sel_hp1 in_hp1 vdd vss sg13g2_buf_1
xbhp0 sel_hp0 in_hp0 vdd vss sg13g2_buf_1
xblp3 sel_lp3 in_lp3 vdd vss sg13g2_buf_1
xblp2 sel_lp2 in_lp2 vdd vss sg13g2_buf_1
xblp1 sel_lp1 in_lp1 vdd vss sg13g2_buf_1
xblp0 sel_lp0 in_lp0 vdd vss sg13g2_buf_1
xbt180_1 trim180_1 vdd vdd vss sg13g2_buf_1
xbt180_0 trim180_0 vdd vdd vss sg13g2_buf_1
xbt90_1 trim90_1 vdd vdd vss sg13g2_buf_1
xbt90_0 trim90_0 vdd vdd vss sg13g2_buf_1
xbsteady steady_n vss vdd vss sg13g2_buf_1
xbboost boost_n vdd vdd vss sg13g2_buf_1
xbsink sink vss vdd vss sg13g2_buf_1
xdut rf_in rf_out sel_hp3 sel_hp2 sel_hp1 sel_hp0 sel_lp3 sel_lp2 sel_lp1 sel_lp0
+ vss trim180_1 trim180_0 vss trim90_1 trim90_0 steady_n boost_n sink vdd vss meishift_rf
.ends buffered_rf

* RF PATHS
* One copy of the macro at each level, so that both take the same time steps
* and the error of the fixed step cancels in their phase difference. The tone
* ramps up over 0.3 ns to keep the start quiet.
bramp ramp 0 v = min(time / 0.3n, 1) * sin(2 * pi * {ftone} * time)
bsmall tone_small 0 v = {emf(pin_dbm)} * v(ramp)
blarge tone_large 0 v = {emf(plarge_dbm)} * v(ramp)
rsrc_small tone_small in_small {rport}
rsrc_large tone_large in_large {rport}
rload_small out_small 0 {rport}
rload_large out_large 0 {rport}

xsmall in_small out_small in_hp3 in_hp2 in_hp1 in_hp0 in_lp3 in_lp2 in_lp1 in_lp0 vdd 0 buffered_rf
xlarge in_large out_large in_hp3 in_hp2 in_hp1 in_hp0 in_lp3 in_lp2 in_lp1 in_lp0 vdd 0 buffered_rf

.control
set num_threads=1
set wr_singlescale
save tone_small out_small tone_large out_large
let supply = @vdd[dc]
let state = 0
while state < 16
  let b3 = floor(state / 8)
  let b2 = floor(state / 4) - 2 * b3
  let b1 = floor(state / 2) - 4 * b3 - 2 * b2
  let b0 = state - 8 * b3 - 4 * b2 - 2 * b1
  let level = b3 * supply
  alter vhp3 dc = $&level
  let level = (1 - b3) * supply
  alter vlp3 dc = $&level
  let level = b2 * supply
  alter vhp2 dc = $&level
  let level = (1 - b2) * supply
  alter vlp2 dc = $&level
  let level = b1 * supply
  alter vhp1 dc = $&level
  let level = (1 - b1) * supply
  alter vlp1 dc = $&level
  let level = b0 * supply
  alter vhp0 dc = $&level
  let level = (1 - b0) * supply
  alter vlp0 dc = $&level
  * every step is the whole 1 ps, which a 2 ps ceiling does not hold
  tran 1p 1.2n 0 1p
  rusage tranpoints trantime
  wrdata state_$&state tone_small out_small tone_large out_large
  let state = state + 1
end
.endc
.end
