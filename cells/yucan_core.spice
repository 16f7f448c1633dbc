.subckt yucan_core RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN
xbias VDD VSS IREF vg1 vcas itail ibuf VRF VRN vrd bias
xdrivers VDD VSS BAND CODE1 CODE0 QEN bandt bandb code1t code0t qenb drivers
xlna RFIN LGA GATE SOURCE TANK VDD VSS vg1 vcas bandb vtf lna
xnotch TANK NOTCH L1A L1B VTUNE vtf VDD VSS bandt bandb notch
xnegres NOTCH vrd VSS itail bandb code1t code0t qenb negres
xbuffer TANK RFOUT VDD VSS ibuf buffer
.ends yucan_core
