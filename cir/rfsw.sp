* rf switch with gate feed
.subckt rfsw a b ctl vss w=20u ng=8
* minimum length for least Ron times Coff
xm a gate b vss sg13_lv_nmos w={w} l=0.13u ng={ng}
* 80 squares, about 21 kohm, so the gate floats at RF
xrg ctl gate vss rppd w=0.5u l=40u
.ends rfsw
