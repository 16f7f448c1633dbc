* STAND-IN YUCAN
.subckt yucan rfin rfout vdd vss iref vtune band code1 code0 qen
rin rfin vss 50
gamplifier tank vss rfin vss 150m
rtank tank vss 200
xnotch tank vss vtune code1 code0 standin_notch
rout tank rfout 25
rfeedback rfout rfin 2k
rreference vdd iref 10k
.ends
