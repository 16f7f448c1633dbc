# Notch tuning set by the supply inductance

## What failed

With Ld and L2 returned to the decoupled VDD, the trim at tt depended on the supply inductance of the test board. With 0.5 nH it gave 12.7 dB (WLAN) and 16.8 dB (WiMAX) of rejection at VTUNE of 1.15 V and 1.125 V. With an ideal supply it gave 32.8 dB and 21.8 dB, but the WiMAX trim ran VTUNE to the top of its range. A tile with a stiffer or softer supply would have moved the notch.

## Cause

Above the package resonance the VDD node is the 60 pF decoupling in parallel with the damped 40 pF branch, so the coil returns saw about 1 ohm of reactance and 0.2 ohm of resistance that the package inductance changed. That impedance is in series with L2 (1 nH, 16 ohm at 2.6 GHz) and is shared with Ld.

## Fix

Ld and L2 now return to VRF, a node of the bias block with 60 pF of MIM to VSS and 30 ohm of poly from VDD (90 mV at the 3 mA of Ld). VDD keeps only the damped 40 pF. Trim runs at tt with 0, 0.5 and 1 nH of supply inductance gave VTUNE between 0.975 V and 1.05 V in both bands, and rejection of 11.9 to 14.7 dB (WLAN) and 16.8 to 17.9 dB (WiMAX).
