* tanh stand-in for ppa5g whose supply current ramps only while the held input peak lies below
* (sense = -1) or above (sense = 1) a level, so only the small or only the large drives drift
.subckt ppa5g inp inn outp outn vcc gnd
.param a=4 vs=1.5 k=0 sense=1 level=0.05
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {vs}*tanh({a}*v(inp)/{vs})
bn yn gnd v = {vs}*tanh({a}*v(inn)/{vs})
rop yp outp 50
ron yn outn 50
bpeak gnd env i = 1m*u(abs(v(inp)) - v(env))
renv env gnd 1meg
cenv env gnd 1p
bcc vcc gnd i = 1m*(1 + {k}*time*u({sense}*(v(env) - {level})))
.ends
