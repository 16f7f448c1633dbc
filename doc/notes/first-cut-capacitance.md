# First cut off frequency

## What failed

In the first cut the input matched near 1.9 GHz instead of 2.55 GHz (S11 of -3.7 dB in band), and the WiMAX zero sat near 3 GHz.

## Cause

The input Q target was computed from the intrinsic Cgs of M1, while the Miller part of Cgd, the gate wiring and the 5 pF coupling capacitor add about 80% to it. At the notch node the effective capacitance of the negative-resistance cell falls from 0.92 pF to 0.45 pF as the tail current rises (the source follows the gate better), and the varactor and switch nodes were counted too low.

## Fix

M1 was narrowed from 480 um to 270 um, which restores an input Q near 1.8 with 11 nH of Lg. C2, C1 and the tank capacitors were resized from the simulated capacitances at code 3, and the trimmed VTUNE now lies near mid-range (1.05 V to 1.35 V at tt) in both bands.
