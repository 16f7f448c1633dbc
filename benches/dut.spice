xdut rfin rfout vdd vss iref vtune band code1 code0 qen yucan
