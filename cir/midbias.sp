* switch mid-bias at a quarter of vdd
.subckt midbias mid steady_n boost_n sink vdd vss

* STEADY DIVIDER
* body on its own source at vdd, so no body effect
xps top_steady steady_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; 200 ohm, 0.3% of the divider
xrs1 top_steady steady1 vss rppd w=1u l=58.1u ; 15 kohm unit
xrs2 steady1 steady2 vss rppd w=1u l=58.1u ; 15 kohm unit
xrs3 steady2 mid vss rppd w=1u l=58.1u ; 15 kohm unit
xrs4 mid vss vss rppd w=1u l=58.1u ; 15 kohm unit

* START-UP DIVIDER
* The top pmos is sized to a fifteenth of the steady switch plus three times
* the bottom nmos, so its ratio matches the steady divider at every corner.
* The divider's tap meets mid through a pass switch on sink, and both rail
* switches see their gate through about 1 ns of RC, so the pass switch always
* opens first. Switched at the rails alone, the pmos let go about 0.4 ns before
* the nmos, and the bottom half pulled about 40 fC out of mid (2% low).
xpb top_boost gate_p vdd vdd sg13_lv_pmos w=33u l=0.13u ng=6 ; 61 ohm, 13 for the steady switch and 48 for the clamp
xrgp boost_n gate_p vss rppd w=0.5u l=40u ; about 20 kohm
xrb1 top_boost boost1 vss rppd w=2u l=7.56u ; 1 kohm unit, so that the pass switch costs no settling
xrb2 boost1 boost2 vss rppd w=2u l=7.56u ; 1 kohm unit
xrb3 boost2 tap vss rppd w=2u l=7.56u ; 1 kohm unit
xrb4 tap bottom_boost vss rppd w=2u l=7.56u ; 1 kohm unit
xns bottom_boost gate_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 16 ohm, also clamps mid in power-down
xrgn sink gate_n vss rppd w=0.5u l=30u ; three quarters of xrgp, for the larger gate
xnp tap sink mid vss sg13_lv_nmos w=10u l=0.13u ng=8 ; 100 to 200 ohm over the corners
* Half the pass switch on boost_n, the opposite edge, takes back the channel
* charge that the pass switch leaves on mid as it opens.
xnd mid boost_n mid vss sg13_lv_nmos w=5u l=0.13u ng=4

* DECOUPLING
xcd mid vss cap_cmim w=36.5u l=36.5u ; 2 pF
.ends midbias
