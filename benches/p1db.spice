* ppa5g single-tone compression at 5.5 GHz
* written by rocsa benches; rerun it rather than editing this deck
* model and netlist lines serve standalone runs and are replaced under sign-off
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ppa5g.spice
.param vdd=2.5
.options klu pivrel=0.1 gminfactor=5

xdut inp inn outp outn vcc 0 ppa5g
vcc vcc 0 {vdd}

* 100 ohm differential source and load, two 50 ohm halves each
vp1 sp1 0 dc 0 sin(0 0.01 5500000000 0 0 0)
rsp sp1 inp 50
vn1 sn1 0 dc 0 sin(0 0.01 5500000000 0 0 180)
rsn sn1 inn 50
routp outp 0 50
routn outn 0 50

.control
unset units
setplot new
set state = $curplot
let pout = 0
let gain = 0
let icc = 0
let settle = 0
let settle_worst = 0
let mos_rest = 0
let vce_peak = 0
let mos_driven = 0
let gain_ss = 1

* lv MOS terminal voltages at rest
op
let mos_rest = vecmax(abs(v(vcc) - v(xdut.xxbias.pg)))
let mos_rest_next = vecmax(abs(v(xdut.xxbias.pg) - v(xdut.xxbias.ya)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(v(vcc) - v(xdut.xxbias.ya)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(v(xdut.xxbias.nd) - v(xdut.xxbias.pg)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(v(vcc) - v(xdut.xxbias.nd)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(0 - v(xdut.xxbias.ng)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(v(xdut.xxbias.pg) - v(xdut.xxbias.x)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(v(vcc) - v(xdut.xxbias.x)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(v(xdut.vb1) - v(xdut.xxbias.ng)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(0 - v(xdut.vb1)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(v(xdut.vb2) - v(xdut.xxbias.pg)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(v(vcc) - v(xdut.vb2)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(v(xdut.xxbias.ng) - v(xdut.xxbias.t)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let mos_rest_next = vecmax(abs(0 - v(xdut.xxbias.t)))
let mos_rest = mos_rest*(mos_rest ge mos_rest_next) + mos_rest_next*(mos_rest lt mos_rest_next)
let {$state}.mos_rest = mos_rest
setplot $state

* small-signal gain
let amp = 0.014142135623731
alter @vp1[sin] = [ 0 $&amp 5500000000 0 0 0 ]
alter @vn1[sin] = [ 0 $&amp 5500000000 0 0 180 ]
tran 2.84090909090909e-12 2.18181818181818e-08 2e-08 2.84090909090909e-12
set run = $curplot
linearize v(outp) v(outn) vcc#branch
set even = $curplot
let t = time
let n = length(t)
let index = vector(n)
let last = (index ge n - 1 - 320)*(index le n - 2)
let before = (index ge n - 1 - 2*320)*(index le n - 2 - 320)
let outp_re = 2*mean(v(outp)*cos(34557519189.4877*t)*last)*n/320
let outp_im = 2*mean(v(outp)*sin(34557519189.4877*t)*last)*n/320
let outn_re = 2*mean(v(outn)*cos(34557519189.4877*t)*last)*n/320
let outn_im = 2*mean(v(outn)*sin(34557519189.4877*t)*last)*n/320
let pout = (outp_re^2 + outp_im^2 + outn_re^2 + outn_im^2)/100
let {$state}.pout = pout
let {$state}.gain = pout/({$state}.amp^2/200)
let icc_last = -mean(vcc#branch*last)*n/320
let icc_before = -mean(vcc#branch*before)*n/320
let {$state}.icc = icc_last
let {$state}.settle = abs(icc_last - icc_before)/abs(icc_last)
let {$state}.settle_worst = {$state}.settle_worst*({$state}.settle_worst ge {$state}.settle) + {$state}.settle*({$state}.settle_worst lt {$state}.settle)
setplot $state
destroy $even
destroy $run
let compression = 10*log10(gain_ss/gain)
let gain_ss = gain
let lo = amp
let c_lo = 0

* a drive past 1 dB, raised by 3 dB at most 3 times
let amp = 0.447213595499958
alter @vp1[sin] = [ 0 $&amp 5500000000 0 0 0 ]
alter @vn1[sin] = [ 0 $&amp 5500000000 0 0 180 ]
tran 2.84090909090909e-12 2.18181818181818e-08 2e-08 2.84090909090909e-12
set run = $curplot
linearize v(outp) v(outn) vcc#branch
set even = $curplot
let t = time
let n = length(t)
let index = vector(n)
let last = (index ge n - 1 - 320)*(index le n - 2)
let before = (index ge n - 1 - 2*320)*(index le n - 2 - 320)
let outp_re = 2*mean(v(outp)*cos(34557519189.4877*t)*last)*n/320
let outp_im = 2*mean(v(outp)*sin(34557519189.4877*t)*last)*n/320
let outn_re = 2*mean(v(outn)*cos(34557519189.4877*t)*last)*n/320
let outn_im = 2*mean(v(outn)*sin(34557519189.4877*t)*last)*n/320
let pout = (outp_re^2 + outp_im^2 + outn_re^2 + outn_im^2)/100
let {$state}.pout = pout
let {$state}.gain = pout/({$state}.amp^2/200)
let icc_last = -mean(vcc#branch*last)*n/320
let icc_before = -mean(vcc#branch*before)*n/320
let {$state}.icc = icc_last
let {$state}.settle = abs(icc_last - icc_before)/abs(icc_last)
let {$state}.settle_worst = {$state}.settle_worst*({$state}.settle_worst ge {$state}.settle) + {$state}.settle*({$state}.settle_worst lt {$state}.settle)
setplot $state
destroy $even
destroy $run
let compression = 10*log10(gain_ss/gain)
let hi = amp
let c_hi = compression
let widened = 0
while (c_hi lt 1)*(widened lt 3) gt 0
let amp = hi*1.41253754462275
alter @vp1[sin] = [ 0 $&amp 5500000000 0 0 0 ]
alter @vn1[sin] = [ 0 $&amp 5500000000 0 0 180 ]
tran 2.84090909090909e-12 2.18181818181818e-08 2e-08 2.84090909090909e-12
set run = $curplot
linearize v(outp) v(outn) vcc#branch
set even = $curplot
let t = time
let n = length(t)
let index = vector(n)
let last = (index ge n - 1 - 320)*(index le n - 2)
let before = (index ge n - 1 - 2*320)*(index le n - 2 - 320)
let outp_re = 2*mean(v(outp)*cos(34557519189.4877*t)*last)*n/320
let outp_im = 2*mean(v(outp)*sin(34557519189.4877*t)*last)*n/320
let outn_re = 2*mean(v(outn)*cos(34557519189.4877*t)*last)*n/320
let outn_im = 2*mean(v(outn)*sin(34557519189.4877*t)*last)*n/320
let pout = (outp_re^2 + outp_im^2 + outn_re^2 + outn_im^2)/100
let {$state}.pout = pout
let {$state}.gain = pout/({$state}.amp^2/200)
let icc_last = -mean(vcc#branch*last)*n/320
let icc_before = -mean(vcc#branch*before)*n/320
let {$state}.icc = icc_last
let {$state}.settle = abs(icc_last - icc_before)/abs(icc_last)
let {$state}.settle_worst = {$state}.settle_worst*({$state}.settle_worst ge {$state}.settle) + {$state}.settle*({$state}.settle_worst lt {$state}.settle)
setplot $state
destroy $even
destroy $run
let compression = 10*log10(gain_ss/gain)
let lo = hi*(c_hi gt c_lo) + lo*(c_hi le c_lo)
let c_lo = c_hi*(c_hi gt c_lo) + c_lo*(c_hi le c_lo)
let hi = amp
let c_hi = compression
let widened = widened + 1
end

let bracketed = (c_hi ge 1)*(c_lo lt 1)
if bracketed eq 1
* bisection in the drive's decibels
repeat 8
let amp = sqrt(lo*hi)
alter @vp1[sin] = [ 0 $&amp 5500000000 0 0 0 ]
alter @vn1[sin] = [ 0 $&amp 5500000000 0 0 180 ]
tran 2.84090909090909e-12 2.18181818181818e-08 2e-08 2.84090909090909e-12
set run = $curplot
linearize v(outp) v(outn) vcc#branch
set even = $curplot
let t = time
let n = length(t)
let index = vector(n)
let last = (index ge n - 1 - 320)*(index le n - 2)
let before = (index ge n - 1 - 2*320)*(index le n - 2 - 320)
let outp_re = 2*mean(v(outp)*cos(34557519189.4877*t)*last)*n/320
let outp_im = 2*mean(v(outp)*sin(34557519189.4877*t)*last)*n/320
let outn_re = 2*mean(v(outn)*cos(34557519189.4877*t)*last)*n/320
let outn_im = 2*mean(v(outn)*sin(34557519189.4877*t)*last)*n/320
let pout = (outp_re^2 + outp_im^2 + outn_re^2 + outn_im^2)/100
let {$state}.pout = pout
let {$state}.gain = pout/({$state}.amp^2/200)
let icc_last = -mean(vcc#branch*last)*n/320
let icc_before = -mean(vcc#branch*before)*n/320
let {$state}.icc = icc_last
let {$state}.settle = abs(icc_last - icc_before)/abs(icc_last)
let {$state}.settle_worst = {$state}.settle_worst*({$state}.settle_worst ge {$state}.settle) + {$state}.settle*({$state}.settle_worst lt {$state}.settle)
setplot $state
destroy $even
destroy $run
let compression = 10*log10(gain_ss/gain)
if compression ge 1
let hi = amp
let c_hi = compression
else
let lo = amp
let c_lo = compression
end
end

* the drive where the bracket's line crosses 1 dB
let found_db = 20*log10(lo) + (1 - c_lo)/(c_hi - c_lo)*20*log10(hi/lo)
let amp = 10^(found_db/20)
alter @vp1[sin] = [ 0 $&amp 5500000000 0 0 0 ]
alter @vn1[sin] = [ 0 $&amp 5500000000 0 0 180 ]
tran 2.84090909090909e-12 2.18181818181818e-08 2e-08 2.84090909090909e-12
set run = $curplot
let vce_peak = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e1))
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e2))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e3))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e4))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e5))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e6))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e7))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e8))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e9))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e10))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e11))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e12))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e13))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e14))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e15))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e16))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e17))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e18))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e19))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_p) - v(xdut.qin_p_e20))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.c_p) - v(xdut.mid_p))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e1))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e2))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e3))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e4))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e5))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e6))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e7))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e8))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e9))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e10))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e11))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e12))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e13))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e14))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e15))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e16))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e17))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e18))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e19))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.mid_n) - v(xdut.qin_n_e20))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.c_n) - v(xdut.mid_n))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.pg) - v(xdut.xxbias.xb))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.xb) - v(xdut.xxbias.r1))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.ya) - v(xdut.xxbias.nb))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.nb) - 0)
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.nd) - v(xdut.xxbias.ne))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.x) - v(xdut.xxbias.y))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.y) - v(xdut.xxbias.qr_e1))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.y) - v(xdut.xxbias.qr_e2))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(vcc) - v(xdut.xxbias.hc))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.hc) - v(xdut.vb1))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.vb2) - v(xdut.xxbias.sc))
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let vce_peak_next = vecmax(v(xdut.xxbias.sc) - 0)
let vce_peak = vce_peak*(vce_peak ge vce_peak_next) + vce_peak_next*(vce_peak lt vce_peak_next)
let mos_driven = vecmax(abs(v(vcc) - v(xdut.xxbias.pg)))
let mos_driven_next = vecmax(abs(v(xdut.xxbias.pg) - v(xdut.xxbias.ya)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(v(vcc) - v(xdut.xxbias.ya)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(v(xdut.xxbias.nd) - v(xdut.xxbias.pg)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(v(vcc) - v(xdut.xxbias.nd)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(0 - v(xdut.xxbias.ng)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(v(xdut.xxbias.pg) - v(xdut.xxbias.x)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(v(vcc) - v(xdut.xxbias.x)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(v(xdut.vb1) - v(xdut.xxbias.ng)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(0 - v(xdut.vb1)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(v(xdut.vb2) - v(xdut.xxbias.pg)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(v(vcc) - v(xdut.vb2)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(v(xdut.xxbias.ng) - v(xdut.xxbias.t)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let mos_driven_next = vecmax(abs(0 - v(xdut.xxbias.t)))
let mos_driven = mos_driven*(mos_driven ge mos_driven_next) + mos_driven_next*(mos_driven lt mos_driven_next)
let {$state}.vce_peak = vce_peak
let {$state}.mos_driven = mos_driven
linearize v(outp) v(outn) vcc#branch
set even = $curplot
let t = time
let n = length(t)
let index = vector(n)
let last = (index ge n - 1 - 320)*(index le n - 2)
let before = (index ge n - 1 - 2*320)*(index le n - 2 - 320)
let outp_re = 2*mean(v(outp)*cos(34557519189.4877*t)*last)*n/320
let outp_im = 2*mean(v(outp)*sin(34557519189.4877*t)*last)*n/320
let outn_re = 2*mean(v(outn)*cos(34557519189.4877*t)*last)*n/320
let outn_im = 2*mean(v(outn)*sin(34557519189.4877*t)*last)*n/320
let pout = (outp_re^2 + outp_im^2 + outn_re^2 + outn_im^2)/100
let {$state}.pout = pout
let {$state}.gain = pout/({$state}.amp^2/200)
let icc_last = -mean(vcc#branch*last)*n/320
let icc_before = -mean(vcc#branch*before)*n/320
let {$state}.icc = icc_last
let {$state}.settle = abs(icc_last - icc_before)/abs(icc_last)
let {$state}.settle_worst = {$state}.settle_worst*({$state}.settle_worst ge {$state}.settle) + {$state}.settle*({$state}.settle_worst lt {$state}.settle)
setplot $state
destroy $even
destroy $run
let compression = 10*log10(gain_ss/gain)
end

* figures
let gain_ss_db = 10*log10(gain_ss)
print gain_ss_db
let settle_worst_pct = 100*settle_worst
print settle_worst_pct
if bracketed eq 0
echo op1db_dbm is withheld: no drive up to 9 dBm compresses the gain by 1 dB
else
if settle_worst gt 0.01
echo op1db_dbm is withheld: the supply current of one step moved by more than 1 % between its last two windows
else
let compression_db = compression
print compression_db
let ip1db_dbm = 10*log10(amp^2/200/1e-3)
print ip1db_dbm
let op1db_dbm = 10*log10(pout/1e-3)
print op1db_dbm
let vce_peak_v = vce_peak
print vce_peak_v
let mos_vmax_v = mos_rest*(mos_rest ge mos_driven) + mos_driven*(mos_rest lt mos_driven)
print mos_vmax_v
let icc_driven_ma = 1000*icc
print icc_driven_ma
end
end
.endc
.end
