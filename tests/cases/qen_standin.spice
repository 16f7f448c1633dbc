* STAND-IN FOR THE QEN DECK
* The NR device is a square-law nfet (K = 0.5 mA/V^2, threshold 0.5 V) in saturation. Its gate is 0.6 V above QEN
* filtered by the pin's 1 kohm and 10 pF, so the tail is 5 uA with QEN low and 1.805 mA with QEN high, and settles
* to within 1% of its 1.8 mA step 52.44 ns after the step. The supply current is the tail alone.
.model squarelaw nmos level=1 vto=0.5 kp=100u lambda=0
vsupply vdd 0 dc 1.8
vqenpin qenpin 0 dc 0
rqenpin qenpin qen 1k
cqen qen 0 10p
xdut vdd qen standin_dut

.subckt standin_dut vdd qen
xcore vdd qen standin_core
.ends
.subckt standin_core vdd qen
xnegres vdd qen standin_negres
.ends
.subckt standin_negres vdd qen
voffset gate qen dc 0.6
xnr vdd gate 0 0 standin_lvt
.ends
.subckt standin_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b squarelaw w=10u l=1u
.ends
