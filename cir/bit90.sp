* 90 deg bit: high-pass tee against low-pass tee, SPDT at both ends
.subckt bit90 ca cb hp_m lp_a lp_m lp_b sel_hp sel_lp trim2 trim1 trim0 mid vss

* SPDT
* The off high-pass arm loads the common nodes through its comb and the shunt
* inductor, so the high-pass pair is kept narrow and pays for it in Ron.
xs_hpa ca hp_a sel_hp vss rfsw w=40u ng=16 ; 32 ohm on
xs_hpb hp_b cb sel_hp vss rfsw w=40u ng=16
xs_lpa ca lp_a sel_lp vss rfsw w=90u ng=36 ; 14 ohm on
xs_lpb lp_b cb sel_lp vss rfsw w=90u ng=36

* HIGH-PASS TEE
xc_hpa hp_a hp_m cap_cmim w=21u l=21u ; 0.66 pF, its advance falls with frequency against the low-pass slope
xc_hpb hp_b hp_m cap_cmim w=21u l=21u

* LOW-PASS TEE
* The switch junctions and combs carry most of each end capacitor, and the
* trim bank is the whole shunt capacitor.
xc_lpa lp_a vss cap_cmim w=1.36u l=1.36u ; 3.0 fF
xc_lpb lp_b vss cap_cmim w=1.36u l=1.36u
xtrim lp_m trim2 trim1 trim0 mid vss trimcap

* ISLAND FEEDS
* The high-pass islands carry 0.7 pF each, so they get 5 kohm to charge
* within the start-up window.
xr_hpa hp_a mid vss rppd w=0.5u l=10u
xr_hpb hp_b mid vss rppd w=0.5u l=10u
xr_lp lp_m mid vss rppd w=0.5u l=20u
.ends bit90
