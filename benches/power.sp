* YUCAN supply power at code 3, each band
.include cells.spice
.include board.spice
.include pins.spice
.include dut.spice

.param code=3 qen=1 vtune={vdd/2}
vport1 rfsrc 0 dc 0

.control
* every figure also goes to deck_figures.csv, for the post script
echo "figure,value" > deck_figures.csv
let supply = @vsupply[dc]
tran 20p 60n
meas tran isupply avg i(vsupply) from=40n to=60n
let power_mw = -1000*isupply*supply
print power_mw
echo "power_mw,$&power_mw" >> deck_figures.csv
alter vbandpin dc = supply
tran 20p 60n
meas tran isupply avg i(vsupply) from=40n to=60n
let power_mw = -1000*isupply*supply
print power_mw
echo "power_mw,$&power_mw" >> deck_figures.csv
.endc
.end
