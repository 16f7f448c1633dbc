* STAND-IN NOTCH
* The capacitance follows VTUNE, and the loss is least at code 2.
.subckt standin_notch node vss vtune code1 code0
lnotch node tap 100n
cnotch tap loss c='52f - 12f*v(vtune)'
rnotch loss vss r='20 + 20*abs((2*v(code1) + v(code0))/vdd - 2)'
.ends
