.subckt wires TANK NOTCH GATE SOURCE RFOUT VSS

* ESTIMATED WIRE LOADS
* wide RF routes of about 100 um on met4 over substrate, until the core is extracted
cwtank TANK VSS 30f
cwnotch NOTCH VSS 40f
cwgate GATE VSS 20f
cwsource SOURCE VSS 20f
cwout RFOUT VSS 25f
.ends wires
