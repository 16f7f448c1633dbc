.subckt negres NOTCH VRD VSS ITAIL BANDB CODE1T CODE0T QENB

* COLPITTS DEVICE
* body tied to the source in an isolated p-well (deep n-well), so gmb does not eat the peak;
* 0.25 um long: at 0.15 um its output conductance grew at the fast corner and the peak of G_neg fell 14%;
* its Cgs is a corner-steady part of Ca
xnr VRD NOTCH src src sky130_fd_pr__nfet_01v8_lvt w=720 l=0.25 nf=72 ad=104 as=104 pd=370 ps=370
* Ca and Cb set the largest negative conductance, not the tail current
* Ca 215 um: the drawn notch loop loses less in its straps than the earlier core, so the peak came down with it
* Ca is gate oxide in strong inversion (gate on the notch node near VDD, channel held at VSS through poly) in
* series with a MIM ten times larger, so it holds within about 1% over the corners where a MIM alone moves 12%
xca cabias NOTCH cabias VSS sky130_fd_pr__nfet_01v8 w=215 l=0.5 nf=43 ad=31 as=31 pd=111 ps=111
xcam1 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam2 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam3 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam4 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam5 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam6 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrca cabias VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30
* Cb is gate oxide in inversion, which holds within 1% over the corners where MIM moves 12%
xcb VSS src VSS VSS sky130_fd_pr__nfet_01v8 w=519.8 l=0.5 nf=92 ad=75 as=75 pd=262 ps=262
* WLAN gets the larger Cb: its zero carries the series loss of L1 and two switches. In WiMAX the step hangs on
* the off switch and about 70 fF of drawn wiring, so about 60 fF of it stays in Cb there.
xcbw cbstep src cbstep VSS sky130_fd_pr__nfet_01v8 w=210 l=0.5 nf=42 ad=30 as=30 pd=109 ps=109
xsbw cbstep BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=15 as=15 pd=55 ps=55
xrbw cbstep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30

* TAIL REFERENCE
* one unit of 100 uA from the bias mirror
xref ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* QEN low shorts the tail gate behind 1.4 kohm, so the legs carry no current. No device passes the gate voltage: a pass
* nfet had too little gate drive at ss_cold and took microseconds to bring the tail back.
xrgt ITAIL tailgate VSS sky130_fd_pr__res_high_po w=0.69 l=1.07
xqoff tailgate QENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xctg tailgate VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TAIL LEGS
* 14 + 14 CODE0 + 20 CODE1 units of 4 um fingers, code 0 low on the rising side of G_neg at ff_cold. Code 3
* stops short of the peak at ss_hot, so the notch keeps its margin at ss_cold with the tail 20% high.
xtb src tailgate VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.1 as=8.1 pd=64 ps=64
xt0 src tailgate leg0 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.1 as=8.1 pd=64 ps=64
xs0 leg0 CODE0T VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6 as=6 pd=24 ps=24
xt1 src tailgate leg1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=12 as=12 pd=92 ps=92
xs1 leg1 CODE1T VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=12 as=12 pd=45 ps=45
* end dummies of the row of xref and the legs
xdumt0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdumt1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
.ends negres
