.subckt buffer TANK RFOUT VDD VSS IBUF

* SOURCE FOLLOWER
xsf VDD TANK follow VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23 as=23 pd=85 ps=85
* 10 pF: 6 ohm at 2.5 GHz in series with the 50 ohm load
xcout1 follow outr sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcout2 follow outr sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcout3 follow outr sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcout4 follow outr sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcout5 follow outr sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcout6 follow outr sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
* 14 ohm of series loss keeps Rollett K above 1 where the Q-enhanced tank drives the follower's gate
xrout outr RFOUT sky130_fd_pr__res_generic_po w=10 l=3

* SINK
* 45 units of 100 uA, each a 4 um finger like the reference
xbref IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xcbuf IBUF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xsink follow IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=45 ad=26 as=26 pd=95 ps=95
* end dummies of the sink row
xdums0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdums1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
.ends buffer
