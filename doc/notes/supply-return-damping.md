# Damping resistor in the coil return

## What failed

The first cut decoupled VDD with 60 pF in series with a 2.4 ohm poly resistor, to damp the resonance of the on-chip capacitance with the package inductance. With 0.5 nH of supply inductance on the test board, the notch node lost its Q completely: no zero and no pole could be seen in the tank impedance at any VTUNE or code, and WiMAX rejection was below 3 dB.

## Cause

Ld and L2 return to VDD, so VDD is the RF ground of both coils. Above the package resonance the 2.4 ohm resistor sat in series with L2, which itself has only 2 ohm of loss at Q = 8. The notch node loss roughly doubled, far beyond what the negative-resistance cell is sized to cancel.

## Fix

The RF part of the decoupling (60 pF, about 1 ohm at 2.5 GHz) has no series resistor. A second bank of 40 pF behind 2.4 ohm damps the package resonance near 0.7 GHz, where it does no harm to the notch. The same AC runs with the supply inductance set to 1 fH gave the same notch as with the new decoupling, to within a small shift of frequency that VTUNE trims.
