rfsw on-resistance, off-capacitance and junction capacitance at 16.8 GHz
.include cir/rfsw.sp

.param f0=16.8g
vdd vdd 0 {vdd}
vgon gon 0 {vdd}
vgoff goff 0 0

* ON: a driven, b at ac ground
va1 a1 0 dc 0.3 ac 1
vb1 b1 0 dc 0.3
xon1 a1 b1 gon 0 rfsw w=10u ng=5
va2 a2 0 dc 0.3 ac 1
vb2 b2 0 dc 0.3
xon2 a2 b2 gon 0 rfsw w=40u ng=20

* OFF
va3 a3 0 dc 0.3 ac 1
vb3 b3 0 dc 0.3
xoff3 a3 b3 goff 0 rfsw w=10u ng=5
va4 a4 0 dc 0.3 ac 1
vb4 b4 0 dc 0.3
xoff4 a4 b4 goff 0 rfsw w=40u ng=20

.control
ac lin 1 16.8g 16.8g
let w = 2*pi*16.8e9
let z1 = -1/i(va1)
let z2 = -1/i(va2)
let ron10 = real(z1)*10
let ron40 = real(z2)*40
let coff10 = imag(i(vb1))
let cab3 = imag(i(vb3))/w
let ca3 = -imag(i(va3))/w
let cab4 = imag(i(vb4))/w
let ca4 = -imag(i(va4))/w
echo "ron_w10_ohm_um = $&ron10"
echo "ron_w40_ohm_um = $&ron40"
let coffa = cab3/10e-6*1e9
let coffb = cab4/40e-6*1e9
let cja = (ca3-cab3)/10e-6*1e9
let cjb = (ca4-cab4)/40e-6*1e9
echo "coff_w10_ff_per_um = $&coffa"
echo "coff_w40_ff_per_um = $&coffb"
echo "cj_w10_ff_per_um = $&cja"
echo "cj_w40_ff_per_um = $&cjb"
.endc
.end
