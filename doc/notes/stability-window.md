# Margin lost at the top of VTUNE

## What failed

With a peak of G_neg large enough for 12 dB of rejection at ff, 1.7 V, 85 C, the notch node kept only 1.0 mS of net conductance at its resonance at ss_cold (tail 20% high, code 3, WiMAX). The least margin always sat at the top of VTUNE, at 2.69 to 2.72 GHz.

## Cause

G_neg grows with frequency while the parallel loss of L2 falls as 1/w^2, and a higher tail current lowers the NR cell's effective capacitance, so both the highest code and the highest VTUNE push the node's resonance up to where the cell over-cancels the coil. The varactor turns from inversion to depletion between about 0.8 V and 1.3 V of channel voltage, so every VTUNE above 1.3 V gave the least capacitance and the highest resonance, although no trim needs it.

## Fix

The varactors' channel is fed from a divider, VTF = 0.38 VDD + 0.36 VTUNE (0.69 V to 1.34 V at 1.8 V), so the pin's whole range maps onto the varactor's step. The notch node then never reaches its least capacitance, and the trim steps are finer. With Ca at 24 um and C2 at 550 um to recentre the trim, the least margin is 1.5 mS (kick bench at ss_cold) and the trimmed VTUNE lies between 0.2 V and 1.5 V at the locked corners.
