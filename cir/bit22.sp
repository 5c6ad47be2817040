* 22.5 deg bit: tee of L1 with shunt C1, tank L2 in series with C1
.subckt bit22 a b c t sel_hp sel_lp vss
* M1 bypasses the tee in the shifted state
xm1 a b sel_hp vss rfsw w=5u ng=2 ; 250 ohm on, so the step hardly follows Ron and the shifted state is the L1 pair
* M2 shorts the tank in the reference state; its off capacitance is the whole tank C2
xm2 c t sel_lp vss rfsw w=75u ng=30 ; 39 fF off with junctions, with L2 the tank that opens the shunt branch
xc1 t vss cap_cmim w=6.26u l=6.26u ; 60 fF shunt of the tee
.ends bit22
