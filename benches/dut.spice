xdut rfin rfout vdd 0 iref vtune band code1 code0 qen yucan
