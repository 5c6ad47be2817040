* 3-bit binary capacitor trim bank
.subckt trimcap top ctl2 ctl1 ctl0 mid vss wu=4u
* BIT 0
xs0 top n0 ctl0 vss rfsw w={wu} ng=2 ; 4 um a unit, its junctions add less than the unit's step
xc0a n0 vss cap_cmim w=1.75u l=1.75u ; 4.9 fF unit, about 1 deg of bit180 a step
xr0 n0 mid vss rppd w=0.5u l=20u ; 10 kohm

* BIT 1
xs1 top n1 ctl1 vss rfsw w={2*wu} ng=4
xc1a n1 vss cap_cmim w=1.75u l=1.75u
xc1b n1 vss cap_cmim w=1.75u l=1.75u
xr1 n1 mid vss rppd w=0.5u l=20u

* BIT 2
xs2 top n2 ctl2 vss rfsw w={4*wu} ng=8
xc2a n2 vss cap_cmim w=1.75u l=1.75u
xc2b n2 vss cap_cmim w=1.75u l=1.75u
xc2c n2 vss cap_cmim w=1.75u l=1.75u
xc2d n2 vss cap_cmim w=1.75u l=1.75u
xr2 n2 mid vss rppd w=0.5u l=20u
.ends trimcap
