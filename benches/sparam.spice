* ppa5g mixed-mode s-parameters and stability
* written by rocsa benches; rerun it rather than editing this deck
* model and netlist lines serve standalone runs and are replaced under sign-off
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ppa5g.spice
.param vdd=2.5

xdut inp inn outp outn vcc 0 ppa5g
vcc vcc 0 {vdd}

* four 50 ohm ports: 1 inp, 2 inn, 3 outp, 4 outn
vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
vp2 inn 0 dc 0 ac 1 portnum 2 z0 50
vp3 outp 0 dc 0 ac 1 portnum 3 z0 50
vp4 outn 0 dc 0 ac 1 portnum 4 z0 50

.control
unset units

* mu or mu-prime with top and bottom below 1e-9 is 0/0 and left out of the least,
* and a stability figure over a frequency where both are left out is withheld

* wide sweep
sp dec 100 1000000 100000000000
let f = real(frequency)
let dd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let dd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let dd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let dd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let cc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
let cc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4)/2
let cc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let cc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2
let delta_dd = dd11*dd22 - dd12*dd21
let loop_dd = mag(dd12*dd21)
let mu_top_dd = 1 - mag(dd11)*mag(dd11)
let mu_bottom_dd = mag(dd22 - delta_dd*conj(dd11)) + loop_dd
let mup_top_dd = 1 - mag(dd22)*mag(dd22)
let mup_bottom_dd = mag(dd11 - delta_dd*conj(dd22)) + loop_dd
let mu_dd_void = (mag(mu_top_dd) lt 1e-9)*(mu_bottom_dd lt 1e-9)
let mu_dd = mu_top_dd/(mu_bottom_dd + (1e-9 - mu_bottom_dd)*(mu_bottom_dd lt 1e-9))
let mu_dd = mu_dd*(1 - mu_dd_void) + 1e30*mu_dd_void
let mup_dd_void = (mag(mup_top_dd) lt 1e-9)*(mup_bottom_dd lt 1e-9)
let mup_dd = mup_top_dd/(mup_bottom_dd + (1e-9 - mup_bottom_dd)*(mup_bottom_dd lt 1e-9))
let mup_dd = mup_dd*(1 - mup_dd_void) + 1e30*mup_dd_void
let k_dd = mu_dd
let k_dd = k_dd*(k_dd le mup_dd) + mup_dd*(k_dd gt mup_dd)
let void_dd = mu_dd_void*mup_dd_void
let delta_cc = cc11*cc22 - cc12*cc21
let loop_cc = mag(cc12*cc21)
let mu_top_cc = 1 - mag(cc11)*mag(cc11)
let mu_bottom_cc = mag(cc22 - delta_cc*conj(cc11)) + loop_cc
let mup_top_cc = 1 - mag(cc22)*mag(cc22)
let mup_bottom_cc = mag(cc11 - delta_cc*conj(cc22)) + loop_cc
let mu_cc_void = (mag(mu_top_cc) lt 1e-9)*(mu_bottom_cc lt 1e-9)
let mu_cc = mu_top_cc/(mu_bottom_cc + (1e-9 - mu_bottom_cc)*(mu_bottom_cc lt 1e-9))
let mu_cc = mu_cc*(1 - mu_cc_void) + 1e30*mu_cc_void
let mup_cc_void = (mag(mup_top_cc) lt 1e-9)*(mup_bottom_cc lt 1e-9)
let mup_cc = mup_top_cc/(mup_bottom_cc + (1e-9 - mup_bottom_cc)*(mup_bottom_cc lt 1e-9))
let mup_cc = mup_cc*(1 - mup_cc_void) + 1e30*mup_cc_void
let k_cc = mu_cc
let k_cc = k_cc*(k_cc le mup_cc) + mup_cc*(k_cc gt mup_cc)
let void_cc = mu_cc_void*mup_cc_void
let inside = (f ge 999999999.0)*(f le 20000000020.0)
let wide_dd = vecmin(k_dd)
let wide_void_dd = vecmax(void_dd)
let stable_dd = vecmin(k_dd*inside + 1e30*(1 - inside))
let stable_void_dd = vecmax(void_dd*inside)
let wide_cc = vecmin(k_cc)
let wide_void_cc = vecmax(void_cc)
let stable_cc = vecmin(k_cc*inside + 1e30*(1 - inside))
let stable_void_cc = vecmax(void_cc*inside)
set wide = $curplot

* stability range
sp lin 191 1000000000 20000000000
let dd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let dd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let dd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let dd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let cc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
let cc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4)/2
let cc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let cc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2
let delta_dd = dd11*dd22 - dd12*dd21
let loop_dd = mag(dd12*dd21)
let mu_top_dd = 1 - mag(dd11)*mag(dd11)
let mu_bottom_dd = mag(dd22 - delta_dd*conj(dd11)) + loop_dd
let mup_top_dd = 1 - mag(dd22)*mag(dd22)
let mup_bottom_dd = mag(dd11 - delta_dd*conj(dd22)) + loop_dd
let mu_dd_void = (mag(mu_top_dd) lt 1e-9)*(mu_bottom_dd lt 1e-9)
let mu_dd = mu_top_dd/(mu_bottom_dd + (1e-9 - mu_bottom_dd)*(mu_bottom_dd lt 1e-9))
let mu_dd = mu_dd*(1 - mu_dd_void) + 1e30*mu_dd_void
let mup_dd_void = (mag(mup_top_dd) lt 1e-9)*(mup_bottom_dd lt 1e-9)
let mup_dd = mup_top_dd/(mup_bottom_dd + (1e-9 - mup_bottom_dd)*(mup_bottom_dd lt 1e-9))
let mup_dd = mup_dd*(1 - mup_dd_void) + 1e30*mup_dd_void
let k_dd = mu_dd
let k_dd = k_dd*(k_dd le mup_dd) + mup_dd*(k_dd gt mup_dd)
let void_dd = mu_dd_void*mup_dd_void
let delta_cc = cc11*cc22 - cc12*cc21
let loop_cc = mag(cc12*cc21)
let mu_top_cc = 1 - mag(cc11)*mag(cc11)
let mu_bottom_cc = mag(cc22 - delta_cc*conj(cc11)) + loop_cc
let mup_top_cc = 1 - mag(cc22)*mag(cc22)
let mup_bottom_cc = mag(cc11 - delta_cc*conj(cc22)) + loop_cc
let mu_cc_void = (mag(mu_top_cc) lt 1e-9)*(mu_bottom_cc lt 1e-9)
let mu_cc = mu_top_cc/(mu_bottom_cc + (1e-9 - mu_bottom_cc)*(mu_bottom_cc lt 1e-9))
let mu_cc = mu_cc*(1 - mu_cc_void) + 1e30*mu_cc_void
let mup_cc_void = (mag(mup_top_cc) lt 1e-9)*(mup_bottom_cc lt 1e-9)
let mup_cc = mup_top_cc/(mup_bottom_cc + (1e-9 - mup_bottom_cc)*(mup_bottom_cc lt 1e-9))
let mup_cc = mup_cc*(1 - mup_cc_void) + 1e30*mup_cc_void
let k_cc = mu_cc
let k_cc = k_cc*(k_cc le mup_cc) + mup_cc*(k_cc gt mup_cc)
let void_cc = mu_cc_void*mup_cc_void
let mu_min = vecmin(k_dd)
let mu_min = mu_min*(mu_min le {$wide}.stable_dd) + {$wide}.stable_dd*(mu_min gt {$wide}.stable_dd)
let mu_min_void = (vecmax(void_dd) + {$wide}.stable_void_dd) gt 0
let mu_cm_min = vecmin(k_cc)
let mu_cm_min = mu_cm_min*(mu_cm_min le {$wide}.stable_cc) + {$wide}.stable_cc*(mu_cm_min gt {$wide}.stable_cc)
let mu_cm_min_void = (vecmax(void_cc) + {$wide}.stable_void_cc) gt 0
let mu_wide_min = mu_min
let mu_wide_min = mu_wide_min*(mu_wide_min le mu_cm_min) + mu_cm_min*(mu_wide_min gt mu_cm_min)
let mu_wide_min = mu_wide_min*(mu_wide_min le {$wide}.wide_dd) + {$wide}.wide_dd*(mu_wide_min gt {$wide}.wide_dd)
let mu_wide_min = mu_wide_min*(mu_wide_min le {$wide}.wide_cc) + {$wide}.wide_cc*(mu_wide_min gt {$wide}.wide_cc)
let mu_wide_min_void = (mu_min_void + mu_cm_min_void + {$wide}.wide_void_dd + {$wide}.wide_void_cc) gt 0
if mu_min_void eq 1
echo mu_min is withheld: mu and mu-prime are both 0/0 at one of its frequencies
else
print mu_min
end
if mu_cm_min_void eq 1
echo mu_cm_min is withheld: mu and mu-prime are both 0/0 at one of its frequencies
else
print mu_cm_min
end
if mu_wide_min_void eq 1
echo mu_wide_min is withheld: mu and mu-prime are both 0/0 at one of its frequencies
else
print mu_wide_min
end

* wi-fi bands
sp lin 396 5150000000 7125000000
let f = real(frequency)
let dd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let dd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let dd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let dd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let cc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
let cc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4)/2
let cc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let cc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2
let gain = db(mag(dd21) + 1e-15*(mag(dd21) eq 0))
let match = db(mag(dd11) + 1e-15*(mag(dd11) eq 0))
let in_band = (f ge 5149999994.85)*(f le 5895000005.895)
let gain_ripple_db = vecmax(gain*in_band + -1e+30*(1 - in_band)) - vecmin(gain*in_band + 1e30*(1 - in_band))
let gain_ripple_6e_db = vecmax(gain) - vecmin(gain)
let s11_db = vecmax(match*in_band + -1e+30*(1 - in_band))
print gain_ripple_db
print gain_ripple_6e_db
print s11_db

* centre
sp lin 1 5500000000 5500000000
let dd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let dd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let dd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let dd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let cc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
let cc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4)/2
let cc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let cc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2
let gain_db = db(mag(dd21) + 1e-15*(mag(dd21) eq 0))
let outp = s_3_1 - s_3_2
let outn = s_4_1 - s_4_2
let dead = ((mag(outp) eq 0) + (mag(outn) eq 0)) gt 0
let imbalance_db = db(mag(outp) + dead) - db(mag(outn) + dead)
let phase_imbalance_deg = ph(-outp*conj(outn))*180/pi
print gain_db
if dead eq 1
echo imbalance_db is withheld: outp or outn is exactly zero
else
print imbalance_db
end
if dead eq 1
echo phase_imbalance_deg is withheld: outp or outn is exactly zero
else
print phase_imbalance_deg
end
.endc
.end
