* 90 deg bit: high-pass tee against low-pass double pi, SPDT at both ends
.subckt bit90 a b hp_m lp_a lp_m lp_b sel_hp sel_lp trim2 trim1 trim0 mid vss

* SPDT
xs_hpa a hp_a sel_hp vss rfsw w=75u ng=30 ; 17 ohm on
xs_hpb hp_b b sel_hp vss rfsw w=75u ng=30
xs_lpa a lp_a sel_lp vss rfsw w=75u ng=30
xs_lpb lp_b b sel_lp vss rfsw w=75u ng=30

* HIGH-PASS TEE
xc_hpa hp_a hp_m cap_cmim w=16.37u l=16.37u ; 405 fF
xc_hpb hp_m hp_b cap_cmim w=16.37u l=16.37u

* LOW-PASS DOUBLE PI
* the end capacitors are small because the off arm and the junctions load the common nodes
xc_lpa lp_a vss cap_cmim w=3.91u l=3.91u ; 24 fF
xc_lpm lp_m vss cap_cmim w=12.12u l=12.12u ; 222 fF with the trim bank at code 4
xc_lpb lp_b vss cap_cmim w=3.91u l=3.91u
xtrim lp_m trim2 trim1 trim0 mid vss trimcap

* ISLAND FEEDS
xr_hpa hp_a mid vss rppd w=0.5u l=20u ; 10 kohm
xr_hpb hp_b mid vss rppd w=0.5u l=20u
xr_lp lp_m mid vss rppd w=0.5u l=20u
.ends bit90
