* STAND-IN NOTCH NODE
* Pin sources named as on the test board. The capacitance steps with BAND and falls with VTUNE, and the
* conductance falls by 2 mS for each code step and by 2 mS for each mA drawn out of the NR source.
vbandpin band 0 dc 0
vcode1pin code1 0 dc 0
vcode0pin code0 0 dc 0
vtunepin vtune 0 dc 0
ikick 0 notch dc 0 pulse(0 1m 2n 10p 10p 100p 1)

* The rig's sink at the NR source, so v(nrsource) is -1 V for each mA
itailhigh nrsource 0 dc 0
rnrsource nrsource 0 1k

lnotch notch 0 1n
cnotch notch 0 c='4p + 0.5p*v(band)/1.8 - 1p*v(vtune)/1.8'
rnotch notch 0 r='1 / (7m - 2m*((2*v(code1) + v(code0))/1.8 - v(nrsource)))'
