* 180 deg bit: high-pass tee against low-pass double pi, SPDT at both ends
.subckt bit180 ca cb hp_m lp_a lp_m lp_b sel_hp sel_lp trim2 trim1 trim0 mid vss

* SPDT
* The common nodes ca and cb meet the port through series inductors outside
* the core, which turn the junction load of the four switches into a line section.
xs_hpa ca hp_a sel_hp vss rfsw w=110u ng=44 ; 11.7 ohm on
xs_hpb hp_b cb sel_hp vss rfsw w=110u ng=44
xs_lpa ca lp_a sel_lp vss rfsw w=145u ng=58 ; 8.9 ohm on, the low-pass arm carries the reference state
xs_lpb lp_b cb sel_lp vss rfsw w=145u ng=58

* HIGH-PASS TEE
xc_hpa hp_a hp_m cap_cmim w=12.72u l=12.72u ; 245 fF
xc_hpb hp_b hp_m cap_cmim w=12.72u l=12.72u

* LOW-PASS DOUBLE PI
xc_lpa lp_a vss cap_cmim w=4.34u l=4.34u ; 29 fF, the switch junctions and their combs make up the rest
xc_lpm lp_m vss cap_cmim w=7.96u l=7.96u ; 96 fF, re-solved against the extracted core
xc_lpb lp_b vss cap_cmim w=4.34u l=4.34u
xtrim lp_m trim2 trim1 trim0 mid vss trimcap

* ISLAND FEEDS
xr_hpa hp_a mid vss rppd w=0.5u l=20u ; 10 kohm
xr_hpb hp_b mid vss rppd w=0.5u l=20u
xr_lp lp_m mid vss rppd w=0.5u l=20u
.ends bit180
