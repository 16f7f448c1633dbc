.subckt drivers VDD VSS BAND CODE1 CODE0 QEN BANDT BANDB CODE1T CODE0T QENB

* BAND
* Every band switch hangs its gate on BANDB or BANDT, so a swing there couples the tank-side switch nodes to the
* notch-side ones; held only by the inverters, the band lines cost 4.6 dB of WLAN rejection at tt. MIM banks
* hold them at RF (11 pF is 6 ohm at 2.6 GHz), and the inverters are four times wider for that load.
xbn1 BANDB BAND VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp1 BANDB BAND VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2 BANDT BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 BANDT BANDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbb1 BANDB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbb2 BANDB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbb3 BANDB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbb4 BANDB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbb5 BANDB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbb6 BANDB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbt1 BANDT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbt2 BANDT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CODE
xc1n1 code1b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1p1 code1b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1n2 CODE1T code1b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1p2 CODE1T code1b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc0n1 code0b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0p1 code0b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc0n2 CODE0T code0b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0p2 CODE0T code0b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* QEN
xqn1 QENB QEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp1 QENB QEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drivers
