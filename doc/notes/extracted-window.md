# WLAN rejection lost on the extracted core

## What failed

The schematic met every locked row at every corner (runs/signoff_schematic.md). Run unchanged on the extracted core, the tank peaked at 2.1 GHz and both notches were washed out: rejection was 2.9 dB (WLAN) and -2.7 dB (WiMAX) at tt.

## Cause

The drawn core adds capacitance that the estimated wire loads missed: 1.07 pF on NOTCH (0.25 pF of it to VSS, the rest to the branch nodes and the NR source) and 0.78 pF on TANK, against 40 fF and 30 fF estimated. The extracted netlist simulates every finger as a device of its own, but the MOS capacitors carry the same gate capacitance as their schematic instances (0.98 to 1.00 of it, device by device); an earlier version of this note said up to 20% more, which was wrong. The 1.07 pF on NOTCH costs nothing once C2 and Cb are regrown for it, since most of it is in parallel with the Cbb bank. What did cost depth and margin were two small couplings across the switched branches (doc/notes/branch-node-coupling.md) and Ca's MIM corner (doc/notes/corner-steady-ca.md). The stability window between the WLAN need at ff_cold and the WLAN margin at ss_cold closed by about 1 mS.

## Attempts

Each row is a trim at the four locked corners and at ff, 1.7 V, 85 C (`signoff sim` of the trim bench on the extracted core). The margin is the least net notch-node conductance at resonance, every code at 20% more tail, VTUNE from 0 to VDD, from an AC probe of the extracted core written for the search (the kick bench prints the same figure).

| Step | Change | WLAN rejection, least over the locked corners | WiMAX, least | Least WLAN margin (ss_cold) |
|---|---|---|---|---|
| 1 | schematic sizes | 2.9 dB (tt) | -2.7 dB | not run |
| 2 | tank gate oxide 150 to 50 um, C2 550 to 370 um, Lg 9.5 to 8.5 nH, C1 22.9 to 28 um | 5.5 dB (ss_cold), with K at 0.19 | 18.8 dB | -1.5 mS |
| 3 | Cb 500 to 420 um, its WLAN step 150 to 125 um, Ca 24 to 22 um | 6.7 dB (ff_cold) | 19.2 dB | -1.0 mS |
| 4 | varactor 150 to 100 um, C2 420 um, WLAN Cb step 150 um | 8.6 dB (ff_cold) | 20.0 dB | -0.2 mS |
| 5 | varactor 150 um, C2 370 um, WLAN Cb step 100 um | 7.8 dB (ff_cold) | 20.8 dB | -1.0 mS |
| 6 | VTUNE divider slope 0.36 to 0.25 | 7.8 dB (ff_cold) | 20.8 dB | -0.7 mS |
| 7 | code 3 from 55 to 48 units | 8.2 dB (ff_cold) | 20.6 dB | -0.6 mS |
| 8 | code 3 back to 55, varactor 125 um, C2 395 um, Cb 460 um, WLAN step 125 um | 7.3 dB (ss_hot), 10.3 dB at ff_cold | 18.5 dB | -0.5 mS, and the kick rang at 22 mV |
| 9 | WLAN Cb step 90 um | 8.4 dB (ff_cold) | 19.2 dB | -0.5 mS |
| 10 | WLAN Cb step 125 um, Ca 22 to 18 um | 6.4 dB (ff_cold) | 17.9 dB | +0.06 mS |
| 11 | code 3 from 55 to 48 units | 6.4 dB (ff_cold) | 18.0 dB | +0.15 mS |

Between steps 3 and 4 the layout was changed so that the tank plane no longer covers the input nets (doc/notes/tank-input-coupling.md), which restored S11 in WiMAX.

## Where it stood

The core is kept at step 11, which with step 10 is the only one with a positive margin at every corner, because a notch that oscillates with its tail 20% high is worse than a shallow one. WiMAX holds every row. WLAN rejection is 6.4 to 9.8 dB at the locked corners (the whole run's figures are in the README) and stays in signoff/pending. WLAN drifts further over the corners than WiMAX, so its trim needs the varactor range that lets the notch node reach above the band at ss_cold. The layout levers left are the notch plane's 0.25 pF to VSS and the MIM coupling on the branch nodes. The circuit lever left is a tail current that falls at the cold corners, where the NR cell's gm per milliampere is highest.

The redesign that followed (Ca in gate oxide, the branch bias resistors beside their nodes, a larger pair, a WLAN step in gate oxide and a tail reference that follows temperature) is recorded step by step in runs/window.csv.
