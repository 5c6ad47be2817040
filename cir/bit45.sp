* 45 deg bit: tee of L1 with shunt C1, tank L2 in series with C1
.subckt bit45 a b c t sel_hp sel_lp vss
* M1 bypasses the tee in the shifted state
xm1 a b sel_hp vss rfsw w=47.5u ng=19 ; 27 ohm on, against 2 L1 of 35 ohm
* M2 shorts the tank in the reference state; its off capacitance is the whole tank C2
xm2 c t sel_lp vss rfsw w=52.5u ng=21 ; resonates with L2 at 16.8 GHz
xc1 t vss cap_cmim w=7.1u l=7.1u ; 77 fF shunt of the tee
.ends bit45
