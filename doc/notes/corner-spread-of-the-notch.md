# Rejection lost at the corners

## What failed

The first whole run met every row at tt, but rejection fell to 0.5 dB (WLAN, ss_cold) and 5.8 dB (WiMAX, ss_hot), and the trim ran VTUNE into its ends: the top at ss corners, the bottom at ff_cold. A wider varactor (260 um) with less C2 centred the trim, but the kick then rang on at the top of VTUNE in WLAN mode at tt, ss_cold and ff_cold (up to 65 mV after 200 ns).

## Cause

Two things moved with the MIM corner (+12% at ss, -12% at ff). C2, the largest capacitor at the notch node, moved the notch by 6%, which is more than the 180 um varactor could trim back. Ca and Cb moved the peak negative conductance by the same 12%, against a coil loss that does not move. A varactor wide enough for the first problem let the notch node resonate well above 2.6 GHz, where the peak grows with frequency and the coil loss falls, so the WLAN node oscillated there.

## Fix

C2 and Cb are now gate oxide (nfet_01v8 with its channel inverted), which moves by less than 1% over the locked corners. The NR device was widened to 720 um so that its Cgs carries more of Ca, and the WLAN Cb step was cut back. With C2 fixed the trim sits between 0.9 V and 1.3 V at every corner, so the varactor could shrink to 150 um, which keeps the notch node from reaching the frequencies where the bound fails. The kick now runs every code at 20% more tail current at both ends and the middle of VTUNE.

## Redesign

WLAN rejection at ff_cold stayed short after three attempts, so the notch was redesigned at its causes. Each step below was a trim run (`signoff sim` of the trim bench) at the four locked corners and at ff, 1.7 V, 85 C (ffx), on the schematic with estimated wire loads. The stability margin is the net notch-node conductance at its resonance with the tail 20% high, the least over codes and VTUNE, from an AC probe of the notch node.

| Step | Change | Rejection at ff_cold, WLAN / WiMAX | At ffx | Least margin (ss_cold) |
|---|---|---|---|---|
| 4 | Ld, L2 and the NR drain on their own RF grounds, tank in gate oxide with a VTUNE varactor, tail 14 + 14 + 27 units | 10.9 / 10.7 dB | 9.3 / 9.9 dB | 3.1 mS |
| 5 | Ca 28 to 32 um, C2 600 to 560 um | 13.5 / 12.1 dB | 11.1 / 11.1 dB | 1.7 mS |
| 6 | series-branch switches 200 um (5 ohm at ss_hot), C2 530 um | 11.5 / 11.5 dB | 9.8 / 10.8 dB | 1.1 mS |
| 7 | NR device at l = 0.25 um, Ca 25 um | 17.7 / 14.1 dB | 12.9 / 13.6 dB | 1.0 mS |
| 8 | VTUNE divider, Ca 24 um, C2 550 um | 15.8 / 13.9 dB | 12.0 / 13.2 dB | 1.6 mS |

The longer NR device did most of the work. At 0.15 um its output conductance was a large part of the conductance at its source, and that part grew at the fast corner, so the peak of G_neg fell 14% from ss_cold to ff_cold. At 0.25 um the peak moves much less, and its larger Cgs is a corner-steady share of Ca. The divider on VTUNE (doc/notes/stability-window.md) gave back the margin that the larger peak took.
