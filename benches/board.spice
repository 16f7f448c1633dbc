* TEST BOARD
* Supply through the package inductance (VSS returns through lvss, 0 by default), reference current drawn out of IREF,
* 50 ohm source and load, both noiseless, so that NF is the amplifier's own referred to 290 K.
.param lsup=0.5n lvss=0
.param band=0 code=3 qen=1 vtune=0.9
.param kref=1

vsupply vddpin 0 dc {vdd}
lsupply vddpin vdd {lsup}
lvss vss 0 {lvss}
iiref iref 0 dc {kref*iref}

vbandpin bandpin 0 dc {band*vdd}
rbandpin bandpin band 1k
vcode1pin code1pin 0 dc {floor(code/2)*vdd}
rcode1pin code1pin code1 1k
vcode0pin code0pin 0 dc {(code-2*floor(code/2))*vdd}
rcode0pin code0pin code0 1k
vqenpin qenpin 0 dc {qen*vdd}
rqenpin qenpin qen 1k
vtunepin vtunepin 0 dc {vtune}
rtunepin vtunepin vtune 100

rsource rfsrc rfin 50 noisy=0
vport2 port2 0 dc 0
rload rfout port2 50 noisy=0
cload rfout 0 {cmix}
