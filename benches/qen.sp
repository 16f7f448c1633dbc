* YUCAN QEN step: NR tail settling at code 3
.include cells.spice
.include board.spice
.include pins.spice
.include dut.spice

.param code=3 qen=0 vtune={vdd/2}
vport1 rfsrc 0 dc 0

.control
* every figure also goes to deck_figures.csv, for the post script
echo "figure,value" > deck_figures.csv
let supply = @vsupply[dc]
* QEN rises at 20 ns through the board's 1 kohm pin resistor, with a 100 ps edge. The extracted core renumbers
* its devices, so the tail is read as the step in the supply current.
alter @vqenpin[pulse] = [ 0 $&supply 20n 100p 100p 10u 20u ]
save vsupply#branch
tran 10p 2u 0 50p
let drawn = -i(vsupply)

* QEN LOW
meas tran drawn_off avg drawn from=10n to=20n

* SETTLING
* The final value is the mean of the last 200 ns; the tail has settled once the supply current stays within 1%
* of the step from its QEN-low value.
meas tran drawn_final avg drawn from=1.8u to=2u
let qen_tail_ma = (drawn_final - drawn_off)*1000
print qen_tail_ma
echo "qen_tail_ma,$&qen_tail_ma" >> deck_figures.csv
let deviation = abs(drawn - drawn_final)/abs(drawn_final - drawn_off)
meas tran settled when deviation=0.01 cross=last
let qen_settle_ns = (settled - 20n)*1e9
print qen_settle_ns
echo "qen_settle_ns,$&qen_settle_ns" >> deck_figures.csv
.endc
.end
