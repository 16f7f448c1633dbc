.include ../cells/straps.spice
.include ../cells/yucan.spice
