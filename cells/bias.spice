.subckt bias VDD VSS IREF VG1 VCAS ITAIL IBUF VRF VRN VRD

* REFERENCE MIRROR
* IREF is drawn out of the pin, so the pfet diode sets one unit of 100 uA
xp0 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=14 ps=14
xp1 VG1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=14 ps=14
xp2 ITAIL IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=14 ps=14
xp3 IBUF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=14 ps=14

* M1 REPLICA
* 1/25 of M1, so M1 runs near 2.5 mA
xrep VG1 VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=11.6 l=0.15 nf=2 ad=1.74 as=1.74 pd=8.2 ps=8.2
xcrep VG1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* CASCODE GATE
* filtered VDD, so M2 sits at Vds of about 0.8 V with no ripple from the coil returns
xrc VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=10
xccas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* RF GROUNDS
* Ld, L2 and the NR drain each return to a node of their own: 60 pF is 1 ohm at 2.5 GHz, and the poly
* from VDD keeps the supply and its package inductance out of the notch. A shared return let the tank's
* current load the notch node.
xrrf VDD VRF sky130_fd_pr__res_generic_po w=4 l=2.5
xrf1 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrf2 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrf3 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* L2 carries no DC
xrrn VDD VRN sky130_fd_pr__res_generic_po w=4 l=2.5
xrn1 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrn2 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrn3 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* about 0.1 V at the top code, so the NR drain's RF current never reaches the supply
xrrd VDD VRD sky130_fd_pr__res_generic_po w=8 l=2.5
xrd1 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrd2 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrd3 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* SUPPLY DECOUPLING
* 40 pF behind 2.4 ohm damps the resonance with the package inductance
xdmp1 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdmp2 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrdmp dmp VSS sky130_fd_pr__res_generic_po w=20 l=1
.ends bias
