* npn13G2 at one point of the characterisation table, driven by voltage sources
* the test writes point.inc beside this deck with the model line, .temp and .param vbe, vce and nx
.include point.inc

xq c b 0 0 npn13G2 Nx={nx}
vb b 0 dc {vbe} ac 1
vc c 0 dc {vce} ac 0

.control
op
let ic = -i(vc)
let ib = -i(vb)
let dt = v(xq.t)
echo ic = $&ic
echo ib = $&ib
echo dt = $&dt

* base driven, collector shorted: y11 and y21 at 100 MHz and 10 GHz
ac lin 1 100e6 100e6
let y11 = -i(vb)
let y21 = -i(vc)
let c11 = imag(y11) / (2 * pi * 100e6)
let g21 = real(y21)
echo c11 = $&c11
echo g21 = $&g21
ac lin 1 10e9 10e9
let h21 = mag(i(vc) / i(vb))
echo h21 = $&h21

* collector driven, base shorted: y12 and y22 at 100 MHz
alter vb acmag = 0
alter vc acmag = 1
ac lin 1 100e6 100e6
let c12 = -imag(-i(vb)) / (2 * pi * 100e6)
let c22 = imag(-i(vc)) / (2 * pi * 100e6)
echo c12 = $&c12
echo c22 = $&c22
.endc
.end
