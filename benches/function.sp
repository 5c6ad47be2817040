meishift whole macro: power-down, wake-up, code changes, power-down
.include cir/meishift_core.sp
.include cir/meishift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* EVENTS (ns)
* en 52 to 782, while clk is low, codes 1001 at 252, 1010 at 372, 1100 at 492
* tone windows open at 127 (reference, before Apply), 210, 320, 440 and 560
.param tedge=0.3n tin=0.1n ftone=16.8g

* TONE LEVEL
* available power into rport, in dBm, and the EMF amplitude that gives it
.param pin_dbm=-30 rport=50
.param famp={sqrt(8 * rport * pow(10, (pin_dbm - 30) / 10))}

* A looser reltol than the other benches takes far fewer steps. 1e-3 stopped
* at ss_cold with timestep too small on clk under KLU, so 3e-4 is used. KLU,
* because Sparse 1.3 spends three quarters of a run at -40 C in the matrix
* solve (254 s against 65 s for the first 130 ns at ss_cold). With the default
* gmin the ss_cold run also stopped, at 146 ns on clk, so gmin is 1e-11.
.option reltol=3e-4 klu gmin=1e-11

* SUPPLIES
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* CLOCK AND INPUTS
* 100 MHz with 0.3 ns edges through 50 ohm, first rising edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} 5n {tedge} {tedge} 4.7n 10n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 52n 0 {52n+tin} {vdd} 782n {vdd} {782n+tin} 0)
ren en_src en 100
vc3 c3_src 0 pwl(0 {vdd} 492n {vdd} {492n+tin} {vdd})
vc2 c2_src 0 pwl(0 {vdd} 252n {vdd} {252n+tin} 0 372n 0 {372n+tin} 0 492n 0 {492n+tin} {vdd})
vc1 c1_src 0 pwl(0 {vdd} 252n {vdd} {252n+tin} 0 372n 0 {372n+tin} {vdd} 492n {vdd} {492n+tin} 0)
vc0 c0_src 0 pwl(0 {vdd} 252n {vdd} {252n+tin} {vdd} 372n {vdd} {372n+tin} 0)
rc3 c3_src code3 100
rc2 c2_src code2 100
rc1 c1_src code1 100
rc0 c0_src code0 100

* TRIMS
* the nominal part's codes, 011 and 010, as the rf bench chooses them on the model at tt
rt180_2 0 t180_2 100
rt180_1 vio t180_1 100
rt180_0 vio t180_0 100
rt90_2 0 t90_2 100
rt90_1 vio t90_1 100
rt90_0 0 t90_0 100

* RF PORTS
* on only inside the windows and never in power-down
vwin win 0 pwl(0 0 127n 0 127.3n 1 127.9n 1 128n 0 210n 0 210.3n 1 210.9n 1 211n 0
+ 320n 0 320.3n 1 320.9n 1 321n 0 440n 0 440.3n 1 440.9n 1 441n 0 560n 0 560.3n 1 560.9n 1 561n 0)
btone tone 0 v = {famp} * v(win) * sin(2 * pi * {ftone} * time)
rsrc tone rf_in {rport}
rload rf_out 0 {rport}

* STEP PACER
* A tone at four times ftone on a node of its own holds the step near 1 ps inside
* the windows. The tone alone lets gear take 2.4 ps steps, which put 10 deg of
* phase error on rf_out and up to 1 deg on the phase per code.
bpace pace 0 v = v(win) * sin(2 * pi * 4 * {ftone} * time)
cpace pace 0 10f

xdut rf_in rf_out code3 code2 code1 code0 en clk t180_2 t180_1 t180_0 t90_2 t90_1 t90_0 ready vdd 0 meishift

* READY LOAD
* one standard-cell input as the next stage, on vio to keep its current out of idd
xready_load ready_next ready vio 0 sg13g2_inv_1

.control
set num_threads=1

* Probes inside the core use the extracted netlist's flat names (xb180/hp_a
* becomes xb180_hp_a), because the sign-off simulates the drawn core.
save tone win rf_out ready en code3 code2 code1 code0 i(vdd)
+ xdut.xrf.xcore.mid xdut.xrf.n1 xdut.xrf.n2 xdut.xrf.n3
+ xdut.xrf.xcore.xb180_hp_a xdut.xrf.xcore.xb180_hp_b xdut.xrf.b180_lpm
+ xdut.xrf.xcore.xb90_hp_a xdut.xrf.xcore.xb90_hp_b xdut.xrf.b90_lpm
+ xdut.xrf.xcore.xb180_xtrim_n0 xdut.xrf.xcore.xb180_xtrim_n1 xdut.xrf.xcore.xb180_xtrim_n2
+ xdut.xrf.xcore.xb90_xtrim_n0 xdut.xrf.xcore.xb90_xtrim_n1 xdut.xrf.xcore.xb90_xtrim_n2
+ xdut.xrf.xcore.xb180_xs_hpa_gate xdut.xrf.xcore.xb180_xs_hpb_gate
+ xdut.xrf.xcore.xb180_xs_lpa_gate xdut.xrf.xcore.xb180_xs_lpb_gate
+ xdut.xrf.xcore.xb90_xs_hpa_gate xdut.xrf.xcore.xb90_xs_hpb_gate
+ xdut.xrf.xcore.xb90_xs_lpa_gate xdut.xrf.xcore.xb90_xs_lpb_gate
+ xdut.xrf.xcore.xb45_xm1_gate xdut.xrf.xcore.xb45_xm2_gate
+ xdut.xrf.xcore.xb22_xm1_gate xdut.xrf.xcore.xb22_xm2_gate
+ xdut.xrf.xcore.xb180_xtrim_xs0_gate xdut.xrf.xcore.xb180_xtrim_xs1_gate xdut.xrf.xcore.xb180_xtrim_xs2_gate
+ xdut.xrf.xcore.xb90_xtrim_xs0_gate xdut.xrf.xcore.xb90_xtrim_xs1_gate xdut.xrf.xcore.xb90_xtrim_xs2_gate
tran 10p 1000n 0 1n
wrdata waves.txt tone win rf_out ready en code3 code2 code1 code0 i(vdd)
+ xdut.xrf.xcore.mid xdut.xrf.n1 xdut.xrf.n2 xdut.xrf.n3
+ xdut.xrf.xcore.xb180_hp_a xdut.xrf.xcore.xb180_hp_b xdut.xrf.b180_lpm
+ xdut.xrf.xcore.xb90_hp_a xdut.xrf.xcore.xb90_hp_b xdut.xrf.b90_lpm
+ xdut.xrf.xcore.xb180_xtrim_n0 xdut.xrf.xcore.xb180_xtrim_n1 xdut.xrf.xcore.xb180_xtrim_n2
+ xdut.xrf.xcore.xb90_xtrim_n0 xdut.xrf.xcore.xb90_xtrim_n1 xdut.xrf.xcore.xb90_xtrim_n2
+ xdut.xrf.xcore.xb180_xs_hpa_gate xdut.xrf.xcore.xb180_xs_hpb_gate
+ xdut.xrf.xcore.xb180_xs_lpa_gate xdut.xrf.xcore.xb180_xs_lpb_gate
+ xdut.xrf.xcore.xb90_xs_hpa_gate xdut.xrf.xcore.xb90_xs_hpb_gate
+ xdut.xrf.xcore.xb90_xs_lpa_gate xdut.xrf.xcore.xb90_xs_lpb_gate
+ xdut.xrf.xcore.xb45_xm1_gate xdut.xrf.xcore.xb45_xm2_gate
+ xdut.xrf.xcore.xb22_xm1_gate xdut.xrf.xcore.xb22_xm2_gate
+ xdut.xrf.xcore.xb180_xtrim_xs0_gate xdut.xrf.xcore.xb180_xtrim_xs1_gate xdut.xrf.xcore.xb180_xtrim_xs2_gate
+ xdut.xrf.xcore.xb90_xtrim_xs0_gate xdut.xrf.xcore.xb90_xtrim_xs1_gate xdut.xrf.xcore.xb90_xtrim_xs2_gate
.endc
.end
