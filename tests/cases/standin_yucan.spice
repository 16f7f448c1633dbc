* STAND-IN YUCAN
* The trim's notch in the signal path. The core that the rigs place holds that path and a notch node of its own,
* 1 nH (in the coils) with 4 pF and 500 ohm, so its margin is 2 mS at 2.516 GHz at every point.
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
xsignal RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN yucan
cnotch NOTCH VSS 4p
rnotch NOTCH VSS 500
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
