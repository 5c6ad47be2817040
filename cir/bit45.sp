* 45 deg bit: tee of L1 with shunt C1, tank L2 in series with C1
.subckt bit45 a b c t sel_hp sel_lp vss
* M1 bypasses the tee in the shifted state
xm1 a b sel_hp vss rfsw w=52.5u ng=21 ; 24 ohm on, set by the trade of the step's corner movement against the shifted state's match
* M2 shorts the tank in the reference state; its off capacitance is the whole tank C2
xm2 c t sel_lp vss rfsw w=42.5u ng=17 ; off capacitance and comb tune L2 for the shifted state's match
xc1 t vss cap_cmim w=7.93u l=7.93u ; 96 fF shunt of the tee, the port junctions its end capacitors
.ends bit45
