* STAND-IN YUCAN WITH A MISSING SUBCIRCUIT
.subckt yucan rfin rfout vdd vss iref vtune band code1 code0 qen
rin rfin vss 50
xmissing rfin rfout absent_block
rreference vdd iref 10k
.ends
