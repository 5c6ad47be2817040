* 45 deg bit: tee of L1 with shunt C1, tank L2 in series with C1
.subckt bit45 a b c t sel_hp sel_lp vss
* M1 bypasses the tee in the shifted state
xm1 a b sel_hp vss rfsw w=102.5u ng=41 ; 12 ohm on, so the step hardly follows Ron; the port inductors take up its junctions
* M2 shorts the tank in the reference state; its off capacitance is the whole tank C2
xm2 c t sel_lp vss rfsw w=37.5u ng=15 ; off capacitance and comb tune L2
xc1 t vss cap_cmim w=3.28u l=3.28u ; 17 fF shunt of the tee
.ends bit45
