* 22.5 deg bit: tee of L1 with shunt C1, tank L2 in series with C1
.subckt bit22 a b c t sel_hp sel_lp vss
* M1 bypasses the tee in the shifted state
xm1 a b sel_hp vss rfsw w=32.5u ng=13 ; 39 ohm on; with the port inductors its junctions are part of a line section
* M2 shorts the tank in the reference state; its off capacitance is the whole tank C2
xm2 c t sel_lp vss rfsw w=25u ng=10 ; off capacitance and comb tune L2
xc1 t vss cap_cmim w=5.03u l=5.03u ; 39 fF shunt of the tee
.ends bit22
