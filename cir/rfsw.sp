* rf switch with gate feed
.subckt rfsw a b ctl vss w=20u ng=10
* 0.13 um for least Ron per Coff
xm a g b vss sg13_lv_nmos w={w} l=0.13u ng={ng}
* 77 squares, about 20 kohm, so the gate floats at RF
xrg ctl g vss rppd w=0.5u l=38u
.ends rfsw
