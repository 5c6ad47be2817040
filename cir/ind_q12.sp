* lumped inductor, Q of 12 at 16.8 GHz
.subckt ind_q12 a b l=500p
l1 a mid {l}
r1 mid b {2*3.14159265*16.8e9*l/12}
.ends ind_q12
