.subckt lna RFIN LGA GATE SOURCE TANK VDD VSS VG1 VCAS BANDB VTF

* INPUT
* 5 pF blocks DC at RFIN and adds -j12 ohm to the series match
xcin1 RFIN LGA sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin2 RFIN LGA sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin3 RFIN LGA sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* 25 kohm keeps the bias network out of the match and its noise
xrg VG1 GATE VSS sky130_fd_pr__res_high_po w=0.35 l=26

* INPUT PAIR
* 288 um for an input Q near 1.5 with Lg and Ls; Lg is 8.5 nH on the extracted core, whose gate wiring
* and finger-by-finger Cgs moved the match down
* M1 is drawn in two halves either side of its replica (common centroid), each with the replica's 12 um finger
xm1a drain1 GATE SOURCE VSS sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=12 ad=21 as=21 pd=75 ps=75
xm1b drain1 GATE SOURCE VSS sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=12 ad=21 as=21 pd=75 ps=75
xm2 TANK VCAS drain1 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=35 as=35 pd=125 ps=125

* LOAD TANK
* Gate oxide and a varactor on the notch's VTUNE node, so the tank drifts with the notch over the corners
* and one VTUNE centres both. A MIM tank drifted 3% from the notch at ff_cold. Most of the tank's capacitance
* is now the drawn wiring and the devices that hang on it.
xcd TANK VSS sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xcdg VSS TANK VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.3 as=7.3 pd=27 ps=27
xvtk VTF TANK VTF VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=9 as=9 pd=33 ps=33
* WLAN step. With its switch off the step node's own 25 fF of wiring still leaves about a fifth of it on the
* tank, so the step and xcd are sized together for both bands.
xcdw TANK tankstep sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xsdw tankstep BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3 as=3 pd=12 ps=12
xrdw tankstep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30
.ends lna
