# Layout script of yucan_core

## Floorplan

layout/yucan_core.py draws the core from a placement table: every instance with its kit generator call (Magic's sky130 device procedures), its row and x position, its orientation where it is not the generator's own, and the track that each of its terminals lands on. The script does not read the schematic. LVS in signoff/yucan_core.toml holds the two together.

Rows stack upwards with a channel of m3 tracks under each row and one over the top row. A transistor or resistor terminal drops onto its track on m2, and a MIM plate on m4. Nets found in more than one channel (VDD, VSS, vsw, vtf, ibuf, vg1, vcas, bandb, bandt) rise on m4 in a spine left of the rows. From the bottom up the rows are:

| Row | Contents |
|---|---|
| field | VRF and VRN banks (m5 plates carry the pins), supply damping, VTUNE divider, vsw bias, the long poly |
| bias | IREF mirror, tail reference pair and mirror, start-up, cascode bias, band and code drivers with the band-line MIM banks |
| tail | VRD bank under the NR device, Ca's MIM bank, Cb and its WLAN step, the NR tail mirror and code switches, QEN pull-down |
| notch | varactor, C2 and its step, the NR device in its deep n-well, Ca |
| lower | notch-side MIMs of the branches: C1 half (wb) and the L1 blocking bank (lb) |
| switches | C1 switch, the two L1 switches, the branch bias resistors lying on their side, tank step switch |
| upper | tank-side MIMs of the branches: C1 half (wa) and the L1 blocking bank (la), the tank MIM and its step |
| tank | M2, tank gate oxide, tank varactor, follower, buffer sink mirror, output bank and resistor |
| input | input bank (RFIN, LGA), gate resistor, M1 halves around the replica, replica capacitor |

The notch node is an m5 plane over the gate sheets of the notch row and the bottom-plate strips of the lower banks. The tank is an m5 plane over the top plates of the upper banks and the gate sheets and M2 drain of the tank row. Each branch is a column: its tank-side bank, its switch and its notch-side bank are stacked, joined by short m4 straps that cross the narrow-track channels on either side of the switch row. The L1 switches sit in two columns, so la (over xsla) and lb (under xslb) never face each other. The five branch bias resistors lie beside their switch, with the branch end on a short track to its strap and the vsw or VSS end on the channel.

The quiet input side (GATE, SOURCE, LGA, RFIN, vg1) is the top row, one channel above the tank row and two rows away from the notch plane.

## Matching

- M1 is drawn as xlna.xm1a and xlna.xm1b (12 fingers of 12 um each) on either side of xbias.xrep (one 12 um finger), all three top-aligned in one row.
- Every mirror has a one-finger dummy of its own finger at each end, tied to its rail in the schematic too: the IREF pfets, the xpr/xpm/xpt row, the xnu/xnw row, the NR tail row and the buffer sink row.
- The buffer sink is 45 fingers of 4 um, the width of its reference's finger.

## Straps

Extraction is capacitance only, so the script computes each RF strap from the drawn rectangles with the sheet and via resistance of Magic's sky130A technology file, from the pin to the farthest device, and writes them to build/layout/straps.spice. A plane or plate is counted as an L-shaped run: across its full height, then along its full width. A gate sheet counts its teeth, its via1 area, the m2 run to the vias that climb to m5, and those vias.

| Strap | Drawn as | Ohm |
|---|---|---|
| strap_notch_ohm | m5 plane, one m2 sheet across the notch row climbing to m5 over its whole length | 0.091 |
| strap_tank_ohm | m5 plane; M2's drain on a via stack below its fingers | 0.140 |
| strap_l1a_ohm, strap_l1b_ohm | switch bar on an m2 sheet with vias to an m5 pad that carries the pin label | 0.066, 0.063 |
| strap_la_ohm, strap_c1a_ohm | switch bar to m4, m4 across the channel, via3 onto an m3 skirt of the bank's bottom plates | 0.091, 0.091 |
| strap_lb_ohm, strap_c1b_ohm | switch bar to m4, m4 across the channel onto the bank's top plate | 0.084, 0.085 |
| strap_vrf_ohm, strap_vrn_ohm | m5 plate over the bank, via4 on every column | 0.053, 0.053 |
| strap_vrd_ohm | NR drain bar on 75% of its width to m5, m5 across the channel to the VRD plate | 0.093 |
| strap_gate_ohm | m1 sheet over M1's fingers climbing on four islands to the GATE track | 0.81 |
| strap_source_ohm | M1's source bar on one m2 drop between the islands | 1.24 |
| strap_lga_ohm | bottom plates of the input bank joined on m3 | 0.068 |

Every notch-loop strap is under 0.1 ohm. The source strap is higher than before (0.44 ohm), because its drop shares the space over M1 with the gate islands.

## First extraction, before recentring

Figures from `signoff sim signoff/yucan.toml trim --corner tt` and `signoff sim signoff/yucan.toml kick --corner tt --samples 0 -j 1`, on the extracted core with the schematic coils, with the circuit of commit d3b26e6 on both layouts. The earlier layout's column is the same command on a clone of that commit.

| Row | Earlier layout | New layout |
|---|---|---|
| rejection_wlan | 20.2 dB | 15.1 dB |
| rejection_wimax | 29.4 dB | 31.5 dB |
| margin_wlan (kick) | 3.70 mS | 2.05 mS |
| margin_wimax (kick) | 0.79 mS | -0.017 mS |
| ring_wimax (kick) | 3e-6 mV | 7.5 mV |
| nf_wlan, nf_wimax | | 2.66 dB, 3.21 dB |
| s11_wlan, s11_wimax | | -11.7 dB, -10.8 dB |
| VTUNE chosen (WLAN, WiMAX) | | 0.2 V, 0.3 V |

The WiMAX margin and ring rows failed at tt, and the trim chose VTUNE at the bottom of its range in both bands. The branch coupling is unchanged (wa to wb 36.3 fF, all of it the C1 switch's own fingers, la to lb none) and vsw to NOTCH fell from 13.5 fF to none. The notch and the NR cell were then recentred on this layout; doc/notes/layout-recentring.md gives the cause and the four recorded steps (steps 10 to 13 of runs/window.csv).

## Faults

| Patch | Configuration | Fails |
|---|---|---|
| nr_body_untied | yucan_core | lvs: the NR device's tap ring is left off the src track |
| cb_step_band_swapped | yucan_core | lvs: the schematic drives the Cb step from bandt, the drawn core from bandb |
| notch_sheet_single_via | yucan | rejection_wlan: the notch row's sheet climbs to m5 on one via stack, strap_notch_ohm 5.57 ohm |

Both lvs faults are caught in `signoff run signoff/yucan_core.toml`, which ends SIGNOFF PASS (power 23.3 mW on the core). The notch sheet fault was run before recentring with `signoff sim signoff/yucan.toml trim --corner tt --samples 0 -j 1` on a patched clone after `make layout`: WLAN rejection fell to 0.35 dB and WiMAX rejection to -0.29 dB.

## Not done

- The script is about 1000 lines, longer than planned. The placement table and the channel lists take 160 of them.
- The field row is wide (the VRF and VRN banks are 11 by 3 units each), so the core is about 1 mm by 1 mm.
- Orientation is given only where it differs from the generator's own (the mirrored L1 banks and the resistors lying on their side).
