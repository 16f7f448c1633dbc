* STAND-IN YUCAN FOR THE KICK BENCH
* The trim's stand-in at the top, and a core whose notch node is a tank of L2 (1 nH) and a capacitance that
* steps with BAND and falls with VTUNE. The NR tail is 1 mA a code step and 50 uA more, and the conductance of
* the node falls by 2 mS for each mA of it above those 50 uA, by 0.5 mS over the range of VTUNE, and is 1 mS
* higher in WiMAX. A current drawn out of the NR source adds to the tail.
.subckt yucan rfin rfout vdd vss iref vtune band code1 code0 qen
rin rfin vss 50
gamplifier tank vss rfin vss 150m
rtank tank vss 200
xnotch tank vss vtune code1 code0 standin_notch
rout tank rfout 25
rfeedback rfout rfin 2k
rreference vdd iref 10k
.ends

.subckt yucan_core RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN
rin RFIN VSS 50
rreference VDD IREF 10k
cnotch NOTCH VSS c='4p + 0.5p*v(BAND)/1.8 - 1p*v(VTUNE)/1.8'
vdevice VDD nrdrain dc 0
rdevice nrdrain xnegres_src 1
blegs xnegres_src VSS i = '(1m*(2*v(CODE1) + v(CODE0))/1.8 + 50u)*v(QEN)/1.8'
bnotch NOTCH VSS i = 'v(NOTCH)*(7m + 1m*v(BAND)/1.8 - 2m*(i(vdevice)/1m - 0.05) - 0.5m*v(VTUNE)/1.8)'
gbuffer RFOUT VSS NOTCH VSS 10m
vreturn VRN VSS dc 0
rlga LGA VSS 1k
rgate GATE VSS 1k
rsource SOURCE VSS 1k
rtank TANK VSS 1k
rl1a L1A VSS 1k
rl1b L1B VSS 1k
rvrf VRF VSS 1k
.ends

.subckt coils LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN VSS
l2 NOTCH VRN 1n
.ends
