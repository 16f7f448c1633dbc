# Coupling across the switched branches

## What failed

The extracted core carried 72 fF from xnotch_wa to xnotch_wb, across the C1 switch, and 36 fF from xnotch_la to xnotch_lb, across L1 and both of its switches. In WLAN the first puts a capacitive path from the tank to the notch node beside L1, and the second sits across L1 itself. Either one lowers the Q of the series branch that sets the WLAN zero: 72 fF across 9 nH at 2.6 GHz takes about 17% off its net susceptance while its loss stays, so the branch's effective series loss grows by about 40%.

## Cause

Each branch node has a bias resistor (xrwa, xrwb, xrla, xrlb, xrl1) that holds the switch channels off zero drain-source voltage. The layout script placed those resistors in the bottom row, so every branch node ran from its switch down the channels and along the spine to its resistor, and the tracks of wa and wb, and of la and lb, ran side by side for hundreds of micrometres. Extracting a copy of the core with the five resistors left out gave wa to wb 36.5 fF (the C1 switch's own interleaved fingers, 40 gaps of 0.77 fF) and nothing from la to lb.

## Fix

The five resistors now stand in the gap between the C1 and L1 banks, each next to its own node, so only their quiet ends (vsw and VSS) reach the channels and the spine. The vsw bank grew from 10 to 30 um (1.8 pF), because vsw now carries the wiring that the branch nodes used to. On the extraction of commit 3b90cbd wa to wb is 36.5 fF, la to lb none, and vsw to NOTCH 13 fF. The 36.5 fF left belongs to the switch itself: a T-switch would take it out, at the price of twice the switch width on each branch node.

The WLAN depth that this recovered, together with the other steps of the redesign, is in runs/window.csv (steps 2 and 3).
