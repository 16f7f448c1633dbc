.include ../build/layout/straps.spice
.include ../cells/yucan.spice
