* dco bench (draft)
.include ../spice/dco.sp
.include ../spice/header_bias.sp
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 0.1n 0 0.12n {vdd})
Xhb en vbp vdd 0 header_bias
X1 en vbp vdd 0 0 vdd 0 vdd 0 vdd 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 dco
.control
set num_threads=1
option klu
tran 2p 3n 0 5p
meas tran vx max v(p0)
echo "draft = $&vx"
.endc
.end
