# Tank coupled to the LNA input

## What failed

On the first extracted core, S11 in WiMAX mode rose to -7.3 dB at 2.6 GHz, where the Q-enhanced tank has its most gain, and Rollett K fell from about 20 to 4. The schematic gave -15 dB.

## Cause

The TANK plane on met5 was drawn as one rectangle per row and ran over M1, its gate and source tracks, and the bias line vg1 in the channel below. The extraction gave 7.6 fF from TANK to GATE, 5.5 fF to SOURCE and 5.5 fF to vg1, so the tank fed the gate directly, around the cascode.

## Fix

The planes keep 8 um (Magic's fringe reach) clear of the input nets, the rows are joined only where the channel is clear of them, and a grounded met4 strip covers vg1 under the crossing. Each of those couplings is now under 0.03 fF, and the tank plane lost 46 fF to VSS. The gate resistor moved to the far side of the input pair.
