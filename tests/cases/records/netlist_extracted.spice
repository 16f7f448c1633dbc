* yucan_core, flat, as an extraction gives it
.subckt yucan_core RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN
X0 VSS NOTCH VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
.ends
