* STAND-IN YUCAN WITH UNSTABLE POINTS
* The trim's stand-in, whose best code is 2 in both bands. At code 2 the notch node of the core has -1 mS in
* WLAN, and the input has -100 ohm in WiMAX, so K is below 1 there. Every other point is as in the trim's
* stand-in: a margin of 2 mS at 2.516 GHz.
.subckt yucan rfin rfout vdd vss iref vtune band code1 code0 qen
rin rfin vss r='1 / (20m - 30m*v(band)/vdd*v(code1)/vdd*(1 - v(code0)/vdd))'
gamplifier tank vss rfin vss 150m
rtank tank vss 200
xnotch tank vss vtune code1 code0 standin_notch
rout tank rfout 25
rfeedback rfout rfin 2k
rreference vdd iref 10k
.ends

.subckt yucan_core RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN
xsignal RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN yucan
cnotch NOTCH VSS 4p
rnotch NOTCH VSS r='1 / (2m - 3m*(1 - v(BAND)/vdd)*v(CODE1)/vdd*(1 - v(CODE0)/vdd))'
vreturn VRN VSS dc 0
rlga LGA VSS 1k
rgate GATE VSS 1k
rsource SOURCE VSS 1k
rtank TANK VSS 1k
rl1a L1A VSS 1k
rl1b L1B VSS 1k
rvrf VRF VSS 1k
rnrsource xnegres_src VSS 1k
.ends

.subckt coils LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN VSS
l2 NOTCH VRN 1n
.ends
