# C1 in gate oxide

## What failed

With the MIM C1, the WiMAX zero moves with the cap corner, so the WiMAX trims of ss_hot and ss_cold sat on the top edge of the trim's window and that of ff_cold near its bottom (runs/window.csv, steps 5 to 7). We tried C1 as gate oxide, each half an nfet of 370 um with its gate on TANK or NOTCH and its channel on the branch node, which the bias resistors hold near VSS.

## Cause

The channel of each half carries its source and drain junctions, about 0.2 to 0.3 pF to the substrate on wa and on wb. Through the 1.6 pF of oxide that junction hangs on the tank and on the notch node in both bands. The tank moved down by several percent and both notches left the band: rejection fell to about 1 dB (WLAN) and -5 dB (WiMAX) at tt (step 8 of runs/window.csv).

## Where it stands

C1 stays MIM. Its corner spread is about 1% of the WiMAX zero's capacitance, which the slope of the VTUNE divider (step 6) and the recentred C2 have to cover.
