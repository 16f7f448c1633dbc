* STAND-IN NOTCH NODE
* Pin sources named as on the test board. The capacitance steps with BAND and falls with VTUNE, and the
* conductance falls by 2 mS for each code step, scaled by the reference current over 100 uA.
vbandpin band 0 dc 0
vcode1pin code1 0 dc 0
vcode0pin code0 0 dc 0
vtunepin vtune 0 dc 0
ikick 0 notch dc 0 pulse(0 1m 2n 10p 10p 100p 1)

* The bench draws the reference current out of its pin, so v(iref) is -1 V at 100 uA.
iiref iref 0 dc 100u
riref iref 0 10k

lnotch notch 0 1n
cnotch notch 0 c='4p + 0.5p*v(band)/1.8 - 1p*v(vtune)/1.8'
rnotch notch 0 r='1 / (7m - 2m*(2*v(code1) + v(code0))/1.8*(-v(iref)))'
