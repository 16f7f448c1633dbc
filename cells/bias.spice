.subckt bias VDD VSS IREF VG1 VCAS ITAIL IBUF VRF VRN VRD

* REFERENCE MIRROR
* IREF is drawn out of the pin, so the pfet diode sets one unit of 100 uA
xp0 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=14 ps=14
xp1 VG1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=14 ps=14
xp3 IBUF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=14 ps=14
* dummies at the row's ends, so that every finger of the mirror sees the same neighbours
xdump0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xdump1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* TAIL REFERENCE
* The NR tail follows absolute temperature, as the coils' loss does. The 8:1 nfet pair runs near weak inversion,
* so the poly sets the current with little process spread, but the slope of that current is about 0.8 of T alone.
* one tall finger each, so the row stays narrow; 1.26 V at ss_cold leaves xnw 0.33 V beyond saturation
xpr pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpm ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* end dummies of the xpr, xpm and xpt row
xdumr0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdumr1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* 23 uA at tt; 2 um long against DIBL, since the two drains sit 0.1 to 0.4 V apart
xnu ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.3 as=9.3 pd=65 ps=65
xnw pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 w=256 l=2 nf=8 ad=37 as=37 pd=179 ps=179
* end dummies of the xnu and xnw row
xdumn0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.3 as=9.3 pd=65 ps=65
xdumn1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.3 as=9.3 pd=65 ps=65
* 85 mV at tt
xrr rtop VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
* Six units go into ITAIL, and xrt (26 kohm) takes the tail diode's Vgs back out, 36 uA at tt. That share
* falls as the chip warms, which brings the slope to T/300 K.
xpt ITAIL pgate VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=6 ad=17.4 as=17.4 pd=84 ps=84
xrt ITAIL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=56

* START-UP
* IREF holds start high while the reference is off, so xsi pulls pgate down. Once ngate is up, xsn takes start
* to about 30 mV. xsi returns to VSS, not to ngate, because pgate sits below ngate at ss_cold and a start-up
* into ngate held the reference off there.
* 1.4 uA
xsp start IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinks several times that at the lowest ngate
xsn start ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsi pgate start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M1 REPLICA
* one finger as wide as each of M1's 24, so the ratio holds without finger-width error; M1 runs near 2.4 mA
xrep VG1 VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=1.8 as=1.8 pd=8.5 ps=8.5
xcrep VG1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* CASCODE GATE
* filtered VDD, so M2 sits at Vds of about 0.8 V with no ripple from the coil returns
xrc VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=10
xccas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* RF GROUNDS
* Ld, L2 and the NR drain each return to a node of their own, and the poly from VDD keeps the supply and
* its package inductance out of the notch. A shared return let the tank's current load the notch node.
* 60 pF is 1 ohm at 2.5 GHz: a smaller bank in series with L2 moves the notch with the MIM corner.
xrrf VDD VRF sky130_fd_pr__res_generic_po w=4 l=2.5
xrf1 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf2 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf3 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf4 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf5 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf6 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf7 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf8 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf9 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf10 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf11 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf12 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf13 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf14 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf15 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf16 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf17 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf18 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf19 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf20 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf21 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf22 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf23 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf24 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf25 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf26 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf27 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf28 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf29 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf30 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf31 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf32 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf33 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* L2 carries no DC
xrrn VDD VRN sky130_fd_pr__res_generic_po w=4 l=2.5
xrn1 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn2 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn3 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn4 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn5 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn6 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn7 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn8 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn9 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn10 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn11 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn12 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn13 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn14 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn15 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn16 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn17 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn18 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn19 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn20 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn21 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn22 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn23 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn24 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn25 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn26 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn27 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn28 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn29 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn30 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn31 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn32 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn33 VRN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 29 pF, and about 0.1 V at the top code, so the NR drain's RF current never reaches the supply
xrrd VDD VRD sky130_fd_pr__res_generic_po w=8 l=2.5
xrd1 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd2 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd3 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd4 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd5 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd6 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd7 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd8 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd9 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd10 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd11 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd12 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd13 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd14 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd15 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd16 VRD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SUPPLY DECOUPLING
* 22 pF behind 2.4 ohm damps the resonance with the package inductance
xdmp1 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp2 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp3 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp4 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp5 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp6 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp7 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp8 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp9 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp10 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp11 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmp12 VDD dmp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrdmp dmp VSS sky130_fd_pr__res_generic_po w=20 l=1
.ends bias
