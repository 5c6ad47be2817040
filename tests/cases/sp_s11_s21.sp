Series-shunt-series RC two-port
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 10
c1 mid 0 1p
r2 mid out 10
.control
set num_threads=1
sp lin 4 1e9 4e9
wrdata sp_s11_s21.txt S_1_1 S_2_1
.endc
.end
