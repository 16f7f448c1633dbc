.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/notch.spice
.include ../cells/negres.spice
.include ../cells/buffer.spice
.include ../cells/drivers.spice
.include ../cells/wires.spice
.include ../cells/yucan_core.spice
.include ../cells/yucan.spice
