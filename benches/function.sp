meishift whole macro: power-down, wake-up, code changes, power-down
.include cir/meishift_core.sp
.include cir/meishift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* EVENTS (ns)
* en 52 to 702, while clk is low, codes 1001 at 252, 1010 at 312, 1100 at 372, 0000 at 432
* tone windows open at 210, 307.5, 367.5, 427.5 and 487.5
* The reference is code 0000 applied after ready in its own window, because
* the state held during wake-up reads 0.5 to 1.2 deg off a settled 0000.
* Changes come every 60 ns, each window 1.0 to 1.6 ns after ready.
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
ven en_src 0 pwl(0 0 52n 0 {52n+tin} {vdd} 702n {vdd} {702n+tin} 0)
ren en_src en 100
vc3 c3_src 0 pwl(0 {vdd} 432n {vdd} {432n+tin} 0)
vc2 c2_src 0 pwl(0 {vdd} 252n {vdd} {252n+tin} 0 372n 0 {372n+tin} {vdd} 432n {vdd} {432n+tin} 0)
vc1 c1_src 0 pwl(0 {vdd} 252n {vdd} {252n+tin} 0 312n 0 {312n+tin} {vdd} 372n {vdd} {372n+tin} 0)
vc0 c0_src 0 pwl(0 {vdd} 252n {vdd} {252n+tin} {vdd} 312n {vdd} {312n+tin} 0)
rc3 c3_src code3 100
rc2 c2_src code2 100
rc1 c1_src code1 100
rc0 c0_src code0 100

* TRIMS
* the nominal part's codes, 011 and 011, as the rf bench chooses them on the model at tt
rt180_2 0 t180_2 100
rt180_1 vio t180_1 100
rt180_0 vio t180_0 100
rt90_2 0 t90_2 100
rt90_1 vio t90_1 100
rt90_0 vio t90_0 100

* RF PORTS
* on only inside the windows and never in power-down
* Each window ramps up over 0.3 ns on a raised cosine, stays on 0.88 ns and
* ramps down over 0.1 ns. The phase per code still rings by about 0.7 deg 0.2 ns
* after the ramp and by about 0.05 deg from 0.65 ns on, so the fit takes the
* last three periods before the ramp down.
vwin win 0 pwl(0 0 210n 0 210.3n 1 211.18n 1 211.28n 0
+ 307.5n 0 307.8n 1 308.68n 1 308.78n 0 367.5n 0 367.8n 1 368.68n 1 368.78n 0
+ 427.5n 0 427.8n 1 428.68n 1 428.78n 0 487.5n 0 487.8n 1 488.68n 1 488.78n 0)
btone tone 0 v = {famp} * (0.5 - 0.5 * cos(pi * v(win))) * sin(2 * pi * {ftone} * time)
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
+ xdut.xrf.xcore.mid xdut.xrf.n_in xdut.xrf.n1 xdut.xrf.n_out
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
tran 10p 905n 0 1n
rusage tranpoints trantime
wrdata waves.txt tone win rf_out ready en code3 code2 code1 code0 i(vdd)
+ xdut.xrf.xcore.mid xdut.xrf.n_in xdut.xrf.n1 xdut.xrf.n_out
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
