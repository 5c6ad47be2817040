RC low-pass driven by a 1 MHz tone
v1 a 0 sin(0 1 1e6)
r1 a b 1k
c1 b 0 100p
.control
set num_threads=1
tran 40n 3u
wrdata rc_tone.txt v(a) v(b)
.endc
.end
