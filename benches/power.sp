* YUCAN supply power at code 3, each band
.include cells.spice
.include board.spice
.include pins.spice
.include dut.spice

.param code=3 qen=1 vtune={vdd/2}
vport1 rfsrc 0 dc 0

.control
let supply = @vsupply[dc]
tran 20p 60n
meas tran isupply avg i(vsupply) from=40n to=60n
let power_mw = -1000*isupply*supply
print power_mw
alter vbandpin dc = supply
tran 20p 60n
meas tran isupply avg i(vsupply) from=40n to=60n
let power_mw = -1000*isupply*supply
print power_mw
.endc
.end
