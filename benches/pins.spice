* CONTROL PINS
* DC sources on the board's pin resistors, which the benches alter between runs
.param band=0 code=3 qen=1 vtune=0.9

vbandpin bandpin 0 dc {band*vdd}
vcode1pin code1pin 0 dc {floor(code/2)*vdd}
vcode0pin code0pin 0 dc {(code-2*floor(code/2))*vdd}
vqenpin qenpin 0 dc {qen*vdd}
vtunepin vtunepin 0 dc {vtune}
