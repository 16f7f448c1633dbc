# Recentring on the placement-table layout

## What failed

The first extraction of the new layout moved the notch at tt, with the circuit unchanged (`signoff sim signoff/yucan.toml trim --corner tt` and `... kick --corner tt`, extracted core with the schematic coils):

- WLAN rejection fell from 20.2 to 15.1 dB and both trims moved to the bottom of the VTUNE window (0.2 V and 0.3 V).
- The WiMAX margin fell to -0.017 mS and the kick rang at 7.5 mV.

## Cause

A comparison of the two extractions, node by node, showed the wiring that the old floorplan had put on the notch and its step nodes:

| Node | Old layout (fF) | New layout (fF) |
|---|---|---|
| NOTCH, total | 1244 | 1119 |
| NOTCH to VSS, vrd, the Cb step, vsw and VDD | 488 | 319 |
| Cb step node (cbstep) | 349 | 66 |
| Tank step node (tankstep) | 272 | 25 |
| C2 step node (c2step) | 155 | 94 |
| NR source (src) | 1141 | 1091 |

A step node that its switch leaves floating still carries part of its step through the node's own wiring. On the old layout about 265 fF of the WLAN Cb step stayed in Cb in WiMAX and about 120 fF of the tank step stayed on the tank, and those shares fell to about 60 fF and 20 fF. The notch node also lost about 170 fF of shunt wiring.

The notch-loop straps also fell (notch 0.155 to 0.091 ohm, VRD 0.366 to 0.093 ohm), so the L2 loop loses about 3% less, and the NR cell then over-cancels at the top of VTUNE.

## Fix

Each step of runs/window.csv (`make window`, the trim and the margin probes at the four locked corners) was run on the new extraction:

| Step | Change | Least WLAN rejection (dB) | Least WiMAX rejection (dB) | Least margin (mS) |
|---|---|---|---|---|
| 10 | C2 353 um, its WLAN step 35 um, Cb 520 um and its step 210 um, tank MIM 12.8 um and its step 7.5 um | 19.7 | 18.4 | 0.22 (WiMAX, ff_cold) |
| 11 | 200 fF of Cb moved from the step into the fixed part (not kept) | 21.2 | 16.5 | 0.20 (WiMAX, ff_cold) |
| 12 | step 10, with Ca's gate oxide at 240 um | 18.3 | 20.4 | 0.26 (WiMAX, ff_cold) |
| 13 | Ca's gate oxide at 215 um | 16.1 | 23.6 | 0.36 (WiMAX, ff_cold) |

Step 11 showed that the cell at ff_cold with the tail 20% high sits at its peak, where a larger Cb does not lower the peak. The peak follows the series capacitance of Ca and Cb, so Ca was reduced to match the lower loss. Step 13 is the design. Its least margin is at code 3 with the tail 20% high, VTUNE at VDD and 2.68 GHz at ff_cold, in WiMAX.
