* STAND-IN FOR THE START-UP DECK
* The tail diode is a square-law nfet (K = 0.5 mA/V^2, threshold 0.5 V) whose gate follows the supply through
* 10 kohm and 1 pF (10 ns), so it ends at 845 uA. After a ramp of T to V = 1.8 V it is within 1% at
* t = 10 ns * ln(V * (10 ns / T) * (exp(T / 10 ns) - 1) / ((1 - sqrt(0.99)) * 1.3 V)): 61.63 ns for 10 ns, 1010.16 ns
* for 1 us. The start-up node divides the supply by 60 (30 mV). Square-law devices with a 0.5 V threshold stand in
* for the reference: xpt at 0.8 V Vsg and 1.0 V Vsd (700 mV beyond saturation), xpm at 0.7 V and 1.1 V (900 mV),
* xnw at 0.9 V Vgs and 0.8 V Vds (400 mV).
.model squarelawp pmos level=1 vto=-0.5 kp=40u lambda=0
.model squarelaw nmos level=1 vto=0.5 kp=100u lambda=0
vsupply vdd 0 dc 1.8
iiref iref 0 dc 100u
riref iref 0 1k
xdut vdd standin_dut

.subckt standin_dut vdd
xcore vdd standin_core
.ends
.subckt standin_core vdd
xnegres vdd standin_negres
xbias vdd standin_bias
.ends
.subckt standin_negres vdd
rgate vdd gate 10k
cgate gate 0 1p
xref vdd gate 0 0 standin_nfet
.ends
.subckt standin_bias vdd
rtop vdd start 59k
rbottom start 0 1k
vpt ptgate 0 dc 1.0
vpm pmgate 0 dc 1.1
vnw nwgate 0 dc 0.9
vnwd nwdrain 0 dc 0.8
vptd ptdrain 0 dc 0.8
vpmd pmdrain 0 dc 0.7
xpt ptdrain ptgate vdd vdd standin_pfet
xpm pmdrain pmgate vdd vdd standin_pfet
xnw nwdrain nwgate 0 0 standin_nfet
.ends
.subckt standin_pfet d g s b
msky130_fd_pr__pfet_01v8 d g s b squarelawp w=10u l=1u
.ends
.subckt standin_nfet d g s b
msky130_fd_pr__nfet_01v8 d g s b squarelaw w=10u l=1u
.ends
