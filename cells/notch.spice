.subckt notch TANK NOTCH L1A L1B VTUNE VTF VDD VSS BANDT BANDB

* SWITCH CHANNEL BIAS
* Each branch is held at 0.1 V at one end and at VSS at the other, so a few uA set the sign of the on
* switches' drain-source voltage. At exactly zero, the round-off sign chose the source end and moved WLAN
* rejection by 0.3 dB.
xrsw1 VDD vsw VSS sky130_fd_pr__res_high_po w=0.35 l=170
xrsw2 vsw VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
* 1.8 pF keeps vsw quiet at RF, because the branch nodes couple to its wiring
xcsw vsw VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIMAX BRANCH
* C1 split in two so that one switch in the middle lifts the whole branch; 200 um switches stay under
* 5 ohm at ss_hot, so the series loss of each zero stays in its budget
xc1a TANK wa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc1b wb NOTCH sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xsw wa BANDT wb VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=29 pd=110 ps=110
xrwa wa vsw VSS sky130_fd_pr__res_high_po w=0.35 l=20
xrwb wb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20

* WLAN BRANCH
* L1 is switched at both ends, so the idle coil floats instead of ringing on its switch node
xcba1 TANK la sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcba2 TANK la sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcba3 TANK la sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcba4 TANK la sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsla la BANDB L1A VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=29 pd=110 ps=110
xslb L1B BANDB lb VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=29 pd=110 ps=110
xcbb1 lb NOTCH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbb2 lb NOTCH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbb3 lb NOTCH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbb4 lb NOTCH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrla la vsw VSS sky130_fd_pr__res_high_po w=0.35 l=20
xrl1 L1A vsw VSS sky130_fd_pr__res_high_po w=0.35 l=20
xrlb lb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20

* NOTCH NODE CAPACITANCE
* C2 is gate oxide in inversion, not MIM: it holds within 1% over the corners, so VTUNE trims only
* what the other parts move. Sized on the extraction, where the notch node carries about 1.1 pF of wiring.
xc2 VSS NOTCH VSS VSS sky130_fd_pr__nfet_01v8 w=353.4 l=0.5 nf=62 ad=51 as=51 pd=177 ps=177
* WLAN step in gate oxide, held in inversion by the notch node's DC, so that it holds over the corners like C2
xc2w c2step NOTCH c2step VSS sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=7 ad=5.1 as=5.1 pd=18 ps=18
xs2w c2step BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9 as=9 pd=35 ps=35
xr2w c2step VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30

* VARACTORS
* gate on the notch node (DC at VRN), channel at VTF: the lowest VTF gives the most capacitance
xvar VTF NOTCH VTF VSS sky130_fd_pr__nfet_01v8 w=125 l=0.5 nf=25 ad=18 as=18 pd=68 ps=68

* VTUNE DIVIDER
* VTF = 0.37 VDD + 0.31 VTUNE, 0.66 V to 1.22 V at 1.8 V. The varactor turns from inversion to depletion
* between about 0.8 V and 1.3 V, so the divider spreads that step over the pin's range and keeps the notch
* node from reaching the frequencies above the band where the negative conductance outruns the coil loss.
* A slope of 0.25 left the WiMAX trims of ff_cold and the ss corners at opposite edges of the trim's window. At
* 0.31 the ss corners still trim at its top.
xrvt VTUNE VTF VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrvh VDD VTF VSS sky130_fd_pr__res_high_po w=0.35 l=51
xrvl VTF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=58
xcvt1 VTF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvt2 VTF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvt3 VTF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvt4 VTF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvt5 VTF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends notch
