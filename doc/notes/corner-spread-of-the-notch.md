# Rejection lost at the corners

## What failed

The first whole run met every row at tt, but rejection fell to 0.5 dB (WLAN, ss_cold) and 5.8 dB (WiMAX, ss_hot), and the trim ran VTUNE into its ends: the top at ss corners, the bottom at ff_cold. A wider varactor (260 um) with less C2 centred the trim, but the kick then rang on at the top of VTUNE in WLAN mode at tt, ss_cold and ff_cold (up to 65 mV after 200 ns).

## Cause

Two things moved with the MIM corner (+12% at ss, -12% at ff). C2, the largest capacitor at the notch node, moved the notch by 6%, which is more than the 180 um varactor could trim back. Ca and Cb moved the peak negative conductance by the same 12%, against a coil loss that does not move. A varactor wide enough for the first problem let the notch node resonate well above 2.6 GHz, where the peak grows with frequency and the coil loss falls, so the WLAN node oscillated there.

## Fix

C2 and Cb are now gate oxide (nfet_01v8 with its channel inverted), which moves by less than 1% over the locked corners. The NR device was widened to 720 um so that its Cgs carries more of Ca, and the WLAN Cb step was cut back. With C2 fixed the trim sits between 0.9 V and 1.3 V at every corner, so the varactor could shrink to 150 um, which keeps the notch node from reaching the frequencies where the bound fails. The kick now runs every code at 20% more tail current at both ends and the middle of VTUNE.

## Still open

WLAN rejection at ff_cold is still short. The peak negative conductance (make negres) is 9.84 mS at ss_cold and 8.44 mS at ff_cold, about 14% apart, mostly through Ca and the conductance at the source, and the WLAN zero, which carries the series loss of L1, needs close to full cancellation of the node loss. The attempts so far, each from a whole or single-corner run on the schematic:

| Attempt | Change | WLAN rejection at ff_cold | Run |
|---|---|---|---|
| 1 | all MIM, varactor 180 um | 5.7 dB (trim sweep) | first whole sign-off run |
| 2 | all MIM, varactor 260 um, C2 reduced | 4.9 dB, and the kick rang on at the top of VTUNE | trim sweeps at the four corners |
| 3 | C2 and Cb in gate oxide, NR device 720 um, varactor 150 um | 7.1 dB | whole sign-off run |

A fourth step, a 1000 um NR device with a smaller MIM Ca, narrowed the peak spread only from 17% to 14% in make negres and was not kept. Returning the coils to their own RF ground (doc/notes/coil-return-node.md) left ff_cold at 7.0 dB.
