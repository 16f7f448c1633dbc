# Notch moved by a smaller RF ground bank

## What failed

When the MIM capacitors were split into units of 30 um by 30 um for the layout, the three RF ground banks first got 16 units each (29 pF) instead of 60 pF. The trim then fell to 8.0 dB (WLAN) and 9.3 dB (WiMAX) of rejection at tt and 5.0 dB and 4.8 dB at ff_cold, with VTUNE driven to the bottom of its range.

## Cause

VRN is in series with L2. At 2.6 GHz, 29 pF is -j2.1 ohm against the +j16 ohm of L2, so L2 looked 13% smaller and the notch moved up by more than the varactor could pull back. Because the bank is MIM, that share also moves with the MIM corner.

## Fix

VRF and VRN have 33 units (60 pF, -j1 ohm at 2.6 GHz) again. VRD, which carries only the NR drain current, keeps 16 units.
