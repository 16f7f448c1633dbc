* yucan_core over its leaf cells, as the schematic gives it
.subckt bias VDD VSS IREF
R1 IREF VSS 1k
.ends bias
.SUBCKT yucan_core RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN
xbias VDD VSS IREF bias
.ends yucan_core
