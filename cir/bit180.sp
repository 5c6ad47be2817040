* 180 deg bit: high-pass tee against low-pass double pi, SPDT at both ends
.subckt bit180 ca cb hp_m lp_a lp_m lp_b sel_hp sel_lp trim2 trim1 trim0 mid vss

* SPDT
* The common nodes ca and cb meet the port through series inductors outside
* the core, which turn the junction load of the four switches into a line section.
xs_hpa ca hp_a sel_hp vss rfsw w=95u ng=38 ; 13.7 ohm on, solved with the bit alone
xs_hpb hp_b cb sel_hp vss rfsw w=95u ng=38
xs_lpa ca lp_a sel_lp vss rfsw w=100u ng=40 ; 13 ohm on, both states lose 3.2 dB at tt
xs_lpb lp_b cb sel_lp vss rfsw w=100u ng=40

* HIGH-PASS TEE
xc_hpa hp_a hp_m cap_cmim w=12.25u l=12.25u ; 225 fF, solved with the bit alone at zero step slope
xc_hpb hp_b hp_m cap_cmim w=12.25u l=12.25u

* LOW-PASS DOUBLE PI
xc_lpa lp_a vss cap_cmim w=3.66u l=3.66u ; 20 fF, the switch junctions and their combs make up the rest
xc_lpm lp_m vss cap_cmim w=6.81u l=6.81u ; 70 fF, so the typical part sits at trim code 4
xc_lpb lp_b vss cap_cmim w=3.66u l=3.66u
xtrim lp_m trim2 trim1 trim0 mid vss trimcap

* ISLAND FEEDS
xr_hpa hp_a mid vss rppd w=0.5u l=20u ; 10 kohm
xr_hpb hp_b mid vss rppd w=0.5u l=20u
xr_lp lp_m mid vss rppd w=0.5u l=20u
.ends bit180
