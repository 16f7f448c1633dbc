* TEST BOARD
* Supply through the package inductance (VSS returns through lvss, 0 by default), reference current drawn out of IREF,
* 50 ohm source and load, both noiseless, so that NF is the amplifier's own referred to 290 K.
.param lsup=0.5n lvss=0
.param kref=1

* gmin of 1e-10 S: at -40 C the default 1e-12 sent every operating point into gmin stepping, which made the
* cold corners about three times slower, and the AC figures moved by under 0.002 dB
.options gmin=1e-10

vsupply vddpin 0 dc {vdd}
lsupply vddpin vdd {lsup}
lvss vss 0 {lvss}
iiref iref 0 dc {kref*iref}

* control pins through the tile's wiring, driven from benches/pins.spice or from the control logic
rbandpin bandpin band 1k
rcode1pin code1pin code1 1k
rcode0pin code0pin code0 1k
rqenpin qenpin qen 1k
rtunepin vtunepin vtune 100

rsource rfsrc rfin 50 noisy=0
vport2 port2 0 dc 0
rload rfout port2 50 noisy=0
cload rfout 0 {cmix}
