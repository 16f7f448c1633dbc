# WLAN rejection short with the Cb step in WiMAX

## What failed

With the Cb step of the negative-resistance cell switched in for WiMAX, the trimmed rejection at tt was 23 dB in WiMAX mode and only 6.8 dB in WLAN mode.

## Cause

The WLAN zero is a series resonance through L1 (9 nH, 17.7 ohm) and two band switches. That series loss cannot be cancelled at the notch node, so the WLAN notch needs more cancellation of the node's own loss than the WiMAX one, where C1 carries no coil. The extra Cb was spent in the band that needed it least.

## Fix

The Cb step is switched in for WLAN (gate BANDB). The L1 switches were doubled to 160 um, which brings the WLAN series loss to about 26 ohm. At tt the trim then gave 17.3 dB (WLAN) and 14.3 dB (WiMAX). The fault case tests/faults/cb_step_band_swapped.patch puts the old polarity back and must fail function_typical.
