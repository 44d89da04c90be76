* ppa5g coherent two-tone intermodulation at 5.45 and 5.55 GHz, reltol 1e-6
* written by rocsa benches; rerun it rather than editing this deck
* model and netlist lines serve standalone runs and are replaced under sign-off
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ppa5g.spice
.param vdd=2.5
.options klu pivrel=0.1 gminfactor=5 reltol=1e-6

xdut inp inn outp outn vcc 0 ppa5g
vcc vcc 0 {vdd}

* 100 ohm differential source and load, two 50 ohm halves each
vp1 sp1 0 dc 0 sin(0 0.01 5450000000 0 0 0)
vp2 sp2 sp1 dc 0 sin(0 0.01 5550000000 0 0 0)
rsp sp2 inp 50
vn1 sn1 0 dc 0 sin(0 0.01 5450000000 0 0 180)
vn2 sn2 sn1 dc 0 sin(0 0.01 5550000000 0 0 180)
rsn sn2 inn 50
routp outp 0 50
routn outn 0 50

.control
unset units
setplot new
set state = $curplot
let low_tone = 0
let low_im3 = 0
let low_settle = 0
let high_tone = 0
let high_im3 = 0
let high_settle = 0

* two drives 10 dB apart, the lower one for the intercept
let amp = 0.014142135623731
alter @vp1[sin] = [ 0 $&amp 5450000000 0 0 0 ]
alter @vp2[sin] = [ 0 $&amp 5550000000 0 0 0 ]
alter @vn1[sin] = [ 0 $&amp 5450000000 0 0 180 ]
alter @vn2[sin] = [ 0 $&amp 5550000000 0 0 180 ]
tran 1e-12 2.5e-08 5e-09 1e-12
set run = $curplot
linearize v(outp) v(outn) vcc#branch
set even = $curplot
let t = time
let n = length(t)
let index = vector(n)
let last = (index ge n - 1 - 20000)*(index le n - 2)
let second = (index ge n - 1 - 10000)*(index le n - 2)
let first = (index ge n - 1 - 20000)*(index le n - 2 - 10000)
let im_low_p_re = 2*mean(v(outp)*cos(33615041393.4108*t)*last)*n/20000
let im_low_p_im = 2*mean(v(outp)*sin(33615041393.4108*t)*last)*n/20000
let im_low_n_re = 2*mean(v(outn)*cos(33615041393.4108*t)*last)*n/20000
let im_low_n_im = 2*mean(v(outn)*sin(33615041393.4108*t)*last)*n/20000
let im_low = (im_low_p_re^2 + im_low_p_im^2 + im_low_n_re^2 + im_low_n_im^2)/100
let tone_low_p_re = 2*mean(v(outp)*cos(34243359924.1287*t)*last)*n/20000
let tone_low_p_im = 2*mean(v(outp)*sin(34243359924.1287*t)*last)*n/20000
let tone_low_n_re = 2*mean(v(outn)*cos(34243359924.1287*t)*last)*n/20000
let tone_low_n_im = 2*mean(v(outn)*sin(34243359924.1287*t)*last)*n/20000
let tone_low = (tone_low_p_re^2 + tone_low_p_im^2 + tone_low_n_re^2 + tone_low_n_im^2)/100
let tone_high_p_re = 2*mean(v(outp)*cos(34871678454.8467*t)*last)*n/20000
let tone_high_p_im = 2*mean(v(outp)*sin(34871678454.8467*t)*last)*n/20000
let tone_high_n_re = 2*mean(v(outn)*cos(34871678454.8467*t)*last)*n/20000
let tone_high_n_im = 2*mean(v(outn)*sin(34871678454.8467*t)*last)*n/20000
let tone_high = (tone_high_p_re^2 + tone_high_p_im^2 + tone_high_n_re^2 + tone_high_n_im^2)/100
let im_high_p_re = 2*mean(v(outp)*cos(35499996985.5647*t)*last)*n/20000
let im_high_p_im = 2*mean(v(outp)*sin(35499996985.5647*t)*last)*n/20000
let im_high_n_re = 2*mean(v(outn)*cos(35499996985.5647*t)*last)*n/20000
let im_high_n_im = 2*mean(v(outn)*sin(35499996985.5647*t)*last)*n/20000
let im_high = (im_high_p_re^2 + im_high_p_im^2 + im_high_n_re^2 + im_high_n_im^2)/100
let {$state}.low_tone = 10*log10((tone_low + tone_high)/2/1e-3)
let {$state}.low_im3 = 10*log10((im_low*(im_low ge im_high) + im_high*(im_low lt im_high))/1e-3)
let icc_second = -mean(vcc#branch*second)*n/10000
let icc_first = -mean(vcc#branch*first)*n/10000
let {$state}.low_settle = abs(icc_second - icc_first)/abs(icc_second)
setplot $state
destroy $even
destroy $run
let amp = 0.0447213595499958
alter @vp1[sin] = [ 0 $&amp 5450000000 0 0 0 ]
alter @vp2[sin] = [ 0 $&amp 5550000000 0 0 0 ]
alter @vn1[sin] = [ 0 $&amp 5450000000 0 0 180 ]
alter @vn2[sin] = [ 0 $&amp 5550000000 0 0 180 ]
tran 1e-12 2.5e-08 5e-09 1e-12
set run = $curplot
linearize v(outp) v(outn) vcc#branch
set even = $curplot
let t = time
let n = length(t)
let index = vector(n)
let last = (index ge n - 1 - 20000)*(index le n - 2)
let second = (index ge n - 1 - 10000)*(index le n - 2)
let first = (index ge n - 1 - 20000)*(index le n - 2 - 10000)
let im_low_p_re = 2*mean(v(outp)*cos(33615041393.4108*t)*last)*n/20000
let im_low_p_im = 2*mean(v(outp)*sin(33615041393.4108*t)*last)*n/20000
let im_low_n_re = 2*mean(v(outn)*cos(33615041393.4108*t)*last)*n/20000
let im_low_n_im = 2*mean(v(outn)*sin(33615041393.4108*t)*last)*n/20000
let im_low = (im_low_p_re^2 + im_low_p_im^2 + im_low_n_re^2 + im_low_n_im^2)/100
let tone_low_p_re = 2*mean(v(outp)*cos(34243359924.1287*t)*last)*n/20000
let tone_low_p_im = 2*mean(v(outp)*sin(34243359924.1287*t)*last)*n/20000
let tone_low_n_re = 2*mean(v(outn)*cos(34243359924.1287*t)*last)*n/20000
let tone_low_n_im = 2*mean(v(outn)*sin(34243359924.1287*t)*last)*n/20000
let tone_low = (tone_low_p_re^2 + tone_low_p_im^2 + tone_low_n_re^2 + tone_low_n_im^2)/100
let tone_high_p_re = 2*mean(v(outp)*cos(34871678454.8467*t)*last)*n/20000
let tone_high_p_im = 2*mean(v(outp)*sin(34871678454.8467*t)*last)*n/20000
let tone_high_n_re = 2*mean(v(outn)*cos(34871678454.8467*t)*last)*n/20000
let tone_high_n_im = 2*mean(v(outn)*sin(34871678454.8467*t)*last)*n/20000
let tone_high = (tone_high_p_re^2 + tone_high_p_im^2 + tone_high_n_re^2 + tone_high_n_im^2)/100
let im_high_p_re = 2*mean(v(outp)*cos(35499996985.5647*t)*last)*n/20000
let im_high_p_im = 2*mean(v(outp)*sin(35499996985.5647*t)*last)*n/20000
let im_high_n_re = 2*mean(v(outn)*cos(35499996985.5647*t)*last)*n/20000
let im_high_n_im = 2*mean(v(outn)*sin(35499996985.5647*t)*last)*n/20000
let im_high = (im_high_p_re^2 + im_high_p_im^2 + im_high_n_re^2 + im_high_n_im^2)/100
let {$state}.high_tone = 10*log10((tone_low + tone_high)/2/1e-3)
let {$state}.high_im3 = 10*log10((im_low*(im_low ge im_high) + im_high*(im_low lt im_high))/1e-3)
let icc_second = -mean(vcc#branch*second)*n/10000
let icc_first = -mean(vcc#branch*first)*n/10000
let {$state}.high_settle = abs(icc_second - icc_first)/abs(icc_second)
setplot $state
destroy $even
destroy $run

* figures
let settle_worst_pct = 100*(low_settle*(low_settle ge high_settle) + high_settle*(low_settle lt high_settle))
print settle_worst_pct
let tone_dbm = low_tone
let im3_dbm = low_im3
print tone_dbm
print im3_dbm
if settle_worst_pct gt 1
echo oip3_dbm is withheld: the supply current moved by more than 1 % between the halves of a window
else
let oip3_dbm = low_tone + (low_tone - low_im3)/2
print oip3_dbm
let im3_slope = (high_im3 - low_im3)/(high_tone - low_tone)
print im3_slope
end
.endc
.end
