# Rollett K below 1 at ss_cold

## What failed

After C2 and Cb moved to gate oxide, the whole run gave a least Rollett K of 0.24 at 2.66 GHz in WiMAX mode at ss_cold, at codes 1 and 2 with the trimmed VTUNE. The kick rows still passed, so the block was not oscillating with the bench's own load.

## Cause

Near the WiMAX notch pole the Q-enhanced tank is a high and sharply reactive impedance at the gate of the source follower. The follower's output then looks almost lossless (S22 of 0.97), and with 25 dB of forward gain the small reverse transmission was enough to make the output conditionally stable.

## Fix

A 14 ohm poly resistor in series with the 10 pF output capacitor. The single ss_cold trim run then gave a least K of 5.96 (WLAN) and 6.95 (WiMAX), with S21 of 18.1 dB and 21.7 dB.
