* YUCAN QEN step: NR tail current settling at code 3
.include cells.spice
.include board.spice
.include pins.spice
.include dut.spice

.param code=3 qen=0 vtune={vdd/2}
vport1 rfsrc 0 dc 0

.control
let supply = @vsupply[dc]
* QEN rises at 20 ns through the board's 1 kohm pin resistor, with a 100 ps edge
alter @vqenpin[pulse] = [ 0 $&supply 20n 100p 100p 10u 20u ]
save @m.xdut.xcore.xnegres.xnr.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 2u 0 50p
let tail = @m.xdut.xcore.xnegres.xnr.msky130_fd_pr__nfet_01v8_lvt[id]

* QEN LOW
meas tran tail_off avg tail from=10n to=20n
let qen_off_ua = tail_off*1e6
print qen_off_ua

* SETTLING
* The final value is the mean of the last 200 ns; the tail has settled once it stays within 1% of it.
meas tran tail_final avg tail from=1.8u to=2u
let deviation = abs(tail - tail_final)/abs(tail_final)
meas tran settled when deviation=0.01 cross=last
let qen_settle_ns = (settled - 20n)*1e9
print qen_settle_ns
.endc
.end
