meishift whole macro: power-down, wake-up, code changes, power-down
.include cir/meishift_core.sp
.include cir/meishift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* EVENTS (ns)
* en 100 and 2000, codes 1001 at 402, 1010 at 602, 1100 at 802
* tone windows start at 170 (reference), 300, 500, 700 and 900
.param tedge=0.3n tin=0.1n famp=63.2m ftone=16.8g

* SUPPLIES
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* CLOCK AND INPUTS
* 100 MHz with 0.3 ns edges through 50 ohm, first rising edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} 5n {tedge} {tedge} 4.7n 10n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 100n 0 {100n+tin} {vdd} 2000n {vdd} {2000n+tin} 0)
ren en_src en 100
vc3 c3_src 0 pwl(0 {vdd} 802n {vdd} {802n+tin} {vdd})
vc2 c2_src 0 pwl(0 {vdd} 402n {vdd} {402n+tin} 0 602n 0 {602n+tin} 0 802n 0 {802n+tin} {vdd})
vc1 c1_src 0 pwl(0 {vdd} 402n {vdd} {402n+tin} 0 602n 0 {602n+tin} {vdd} 802n {vdd} {802n+tin} 0)
vc0 c0_src 0 pwl(0 {vdd} 402n {vdd} {402n+tin} {vdd} 602n {vdd} {602n+tin} 0)
rc3 c3_src code3 100
rc2 c2_src code2 100
rc1 c1_src code1 100
rc0 c0_src code0 100

* TRIMS
* nominal code 100 on both banks
rt180_2 vio t180_2 100
rt180_1 0 t180_1 100
rt180_0 0 t180_0 100
rt90_2 vio t90_2 100
rt90_1 0 t90_1 100
rt90_0 0 t90_0 100

* RF PORTS
* -30 dBm available, on only inside the windows and never in power-down
vwin win 0 pwl(0 0 170n 0 170.4n 1 171.4n 1 171.5n 0 300n 0 300.4n 1 301.4n 1 301.5n 0
+ 500n 0 500.4n 1 501.4n 1 501.5n 0 700n 0 700.4n 1 701.4n 1 701.5n 0 900n 0 900.4n 1 901.4n 1 901.5n 0)
btone tone 0 v = {famp} * v(win) * sin(2 * pi * {ftone} * time)
rsrc tone rf_in 50
rload rf_out 0 50

xdut rf_in rf_out code3 code2 code1 code0 en clk t180_2 t180_1 t180_0 t90_2 t90_1 t90_0 ready vdd 0 meishift

.control
set num_threads=1
save tone win rf_out ready en code3 code2 code1 code0 i(vdd)
+ xdut.xrf.xcore.mid xdut.xrf.xcore.n1 xdut.xrf.xcore.n2 xdut.xrf.xcore.n3
+ xdut.xrf.xcore.xb180.hp_a xdut.xrf.xcore.xb180.hp_b xdut.xrf.xcore.b180_lpm
+ xdut.xrf.xcore.xb90.hp_a xdut.xrf.xcore.xb90.hp_b xdut.xrf.xcore.b90_lpm
+ xdut.xrf.xcore.xb180.xtrim.n0 xdut.xrf.xcore.xb180.xtrim.n1 xdut.xrf.xcore.xb180.xtrim.n2
+ xdut.xrf.xcore.xb90.xtrim.n0 xdut.xrf.xcore.xb90.xtrim.n1 xdut.xrf.xcore.xb90.xtrim.n2
+ xdut.xrf.xcore.xb180.xs_hpa.gate xdut.xrf.xcore.xb180.xs_hpb.gate
+ xdut.xrf.xcore.xb180.xs_lpa.gate xdut.xrf.xcore.xb180.xs_lpb.gate
+ xdut.xrf.xcore.xb90.xs_hpa.gate xdut.xrf.xcore.xb90.xs_hpb.gate
+ xdut.xrf.xcore.xb90.xs_lpa.gate xdut.xrf.xcore.xb90.xs_lpb.gate
+ xdut.xrf.xcore.xb45.xm1.gate xdut.xrf.xcore.xb45.xm2.gate
+ xdut.xrf.xcore.xb22.xm1.gate xdut.xrf.xcore.xb22.xm2.gate
+ xdut.xrf.xcore.xb180.xtrim.xs0.gate xdut.xrf.xcore.xb180.xtrim.xs1.gate xdut.xrf.xcore.xb180.xtrim.xs2.gate
+ xdut.xrf.xcore.xb90.xtrim.xs0.gate xdut.xrf.xcore.xb90.xtrim.xs1.gate xdut.xrf.xcore.xb90.xtrim.xs2.gate
tran 10p 2400n 0 1n
wrdata waves.txt tone win rf_out ready en code3 code2 code1 code0 i(vdd)
+ xdut.xrf.xcore.mid xdut.xrf.xcore.n1 xdut.xrf.xcore.n2 xdut.xrf.xcore.n3
+ xdut.xrf.xcore.xb180.hp_a xdut.xrf.xcore.xb180.hp_b xdut.xrf.xcore.b180_lpm
+ xdut.xrf.xcore.xb90.hp_a xdut.xrf.xcore.xb90.hp_b xdut.xrf.xcore.b90_lpm
+ xdut.xrf.xcore.xb180.xtrim.n0 xdut.xrf.xcore.xb180.xtrim.n1 xdut.xrf.xcore.xb180.xtrim.n2
+ xdut.xrf.xcore.xb90.xtrim.n0 xdut.xrf.xcore.xb90.xtrim.n1 xdut.xrf.xcore.xb90.xtrim.n2
+ xdut.xrf.xcore.xb180.xs_hpa.gate xdut.xrf.xcore.xb180.xs_hpb.gate
+ xdut.xrf.xcore.xb180.xs_lpa.gate xdut.xrf.xcore.xb180.xs_lpb.gate
+ xdut.xrf.xcore.xb90.xs_hpa.gate xdut.xrf.xcore.xb90.xs_hpb.gate
+ xdut.xrf.xcore.xb90.xs_lpa.gate xdut.xrf.xcore.xb90.xs_lpb.gate
+ xdut.xrf.xcore.xb45.xm1.gate xdut.xrf.xcore.xb45.xm2.gate
+ xdut.xrf.xcore.xb22.xm1.gate xdut.xrf.xcore.xb22.xm2.gate
+ xdut.xrf.xcore.xb180.xtrim.xs0.gate xdut.xrf.xcore.xb180.xtrim.xs1.gate xdut.xrf.xcore.xb180.xtrim.xs2.gate
+ xdut.xrf.xcore.xb90.xtrim.xs0.gate xdut.xrf.xcore.xb90.xtrim.xs1.gate xdut.xrf.xcore.xb90.xtrim.xs2.gate
echo "function_points = $&length(time)"
.endc
.end
