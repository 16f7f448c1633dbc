* STAND-IN YUCAN FOR THE MODEL BENCH
* A core of the model's small-signal form, so the fit has known answers: a gate path of 8 ohm, 3 pF and
* Lg 7 nH, Cgs 0.6 pF, Ls 0.5 nH with 0.3 ohm, 1 mA of bias and 40 mS with shares of 1.5 /V and 2 /V^2 of
* the square and cube, a tank of 2 mS, 1.5 pF + 0.2 pF per volt of VTUNE and 2.5 nH with 2 ohm, a series
* branch of 20 ohm (WLAN) or 5 ohm (WiMAX), 15 nH and 0.5 pF (WLAN) or 0.8 pF (WiMAX), a notch node of
* 3.5 pF - 0.4 pF per volt of VTUNE, 0.9 nH with 0.5 ohm and 4 mS less 1 mS for each code step, with a cube of
* 40 mS/V^2 (30 mS/V^2 of conductance against the square of its amplitude), and a follower of
* 0.8 (1 + 0.5 /V^2 v^2) behind 20 ohm.
.subckt yucan rfin rfout vdd vss iref vtune band code1 code0 qen
xcore rfin rfout vdd vss iref vtune band code1 code0 qen lga gate source tank notch l1a l1b vrf vrn yucan_core
xcoils lga gate source tank notch l1a l1b vrf vrn vss coils
.ends

.subckt yucan_core RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN
rreference VDD IREF 10k
rseries RFIN block 8
cblock block LGA 3p
cgs GATE SOURCE 0.6p
rbias GATE VSS 250k
bdrain TANK SOURCE i = 1m + 40m * (v(GATE, SOURCE) + 1.5 * v(GATE, SOURCE) * v(GATE, SOURCE) + 2 * v(GATE, SOURCE) * v(GATE, SOURCE) * v(GATE, SOURCE))
rtank TANK VSS 500
ctank TANK VSS c='1.5p + 0.2p*v(VTUNE)'
vreturn VRF VSS dc 0
rbranch TANK L1A r='20 - 15*v(BAND)/v(VDD)'
cbranch L1B NOTCH c='0.5p + 0.3p*v(BAND)/v(VDD)'
cnotch NOTCH VSS c='3.5p - 0.4p*v(VTUNE)'
rnotch NOTCH VSS r='1 / (4m - 1m*(2*v(CODE1) + v(CODE0))/v(VDD))'
bswing NOTCH VSS i = 40m * v(NOTCH) * v(NOTCH) * v(NOTCH)
vnotch VRN VSS dc 0
bfollow follow VSS v = 0.8 * (v(TANK) + 0.5 * v(TANK) * v(TANK) * v(TANK))
rout follow RFOUT 20
rnrsource xnegres_src VSS 1k
.ends

.subckt coils LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN VSS
lg LGA GATE 7n
ls SOURCE lsr 0.5n
rs lsr VSS 0.3
ld TANK ldr 2.5n
rd ldr VRF 2
l1 L1A L1B 15n
l2 NOTCH l2r 0.9n
r2 l2r VRN 0.5
.ends
