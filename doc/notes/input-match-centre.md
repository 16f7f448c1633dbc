# Input match centred low

## What failed

The first whole run gave a worst S11 of -6.9 dB from 2.5 to 2.7 GHz at ff_cold, and -8.8 dB at tt.

## Cause

With Lg = 11 nH, Ls = 0.2 nH and M1 at 270 um, the input resonated at 2.40 GHz with 35 ohm of real part. The WiMAX band edge at 2.7 GHz sat on the steep side of the match, and the fast corner moved it further.

## Fix

Lg = 9.5 nH, Ls = 0.5 nH and M1 at 290 um put the resonance at 2.60 GHz with 52 ohm, and the input Q at 1.5 (0.40 pF seen at the gate). Single AC runs of the input impedance gave a worst S11 from 2.4 to 2.7 GHz of -14.1 dB at tt, -13.3 dB at ss_hot, -16.2 dB at ss_cold and -11.8 dB at ff_cold. NF at tt moved from 2.4 and 2.9 dB to 2.4 and 3.1 dB.
