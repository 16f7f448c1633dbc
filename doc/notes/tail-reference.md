# Tail reference

The NR tail mirrors the current that the bias cell sources into ITAIL. That current used to be a copy of IREF,
flat in temperature, while the cell's gm per mA is highest cold and the coils' loss falls there. The design
review (Third review, G1 and G3) found that the cold corners over-cancel, and that an ideal tail scaled by
T/300 K gave 0.4 to 1 mS more margin. The bias cell now holds a reference built from kit devices that sources
100 uA into ITAIL at 27 C and rises as absolute temperature.

## Circuit

- A self-biased pair: xnu (one 32/2 um finger) and xnw (eight of them) share ngate, xpr and xpm mirror their
  drain currents, and xrr (res_high_po 1.41 x 15 um) sits in the source of xnw. The bodies are at VSS. Each
  branch carries 23 uA at tt, with 85 mV across xrr, near weak inversion.
- xpt sources six units into ITAIL, and xrt (res_high_po 0.69 x 56 um, 26 kohm) returns the tail diode's Vgs
  to VSS, 36 uA at tt. The tail diode (xnegres.xref) gets the difference.
- The start-up is fed from IREF. xsp (1.4 uA) holds the start node high while ngate is low, so xsi pulls
  pgate down and the loop turns on. Once ngate is up, xsn takes the start node to 23 to 37 mV and xsi is off.

The current of the pair alone is its Vgs difference over the poly, so it follows the poly corner as 1/R and
moves little with the transistors. Its slope is short of T, however. In operating-point sweeps of the cell
alone (schematic, not recorded), it reached only 0.82 and 1.15 of its 27 C value at -40 and 85 C, because
res_high_po rises about 0.05%/K and the pair's Vgs difference grows less than T. The xrt share rises more
slowly than the six units, so their difference rises faster, and xrt is sized so that the slope is T/300 K at
tt. We did not use a pair in strong inversion for that slope, because its current goes as 1/R^2 and came out
1.3 times T/300 K at ff_cold in the same sweeps.

There is no room for cascodes, because pfet_01v8 has a threshold near 1 V: the pgate diode takes 1.26 V at
ss_cold, which leaves xnw 0.33 V beyond saturation at 1.7 V.

## Current at the corners

From runs/startup.csv (`make startup`, on the schematic). ITAIL is the tail diode's drain current once settled,
and the last column is 100 uA times T/300 K. Headroom is the drain-source voltage beyond saturation.

| Case | ITAIL (uA) | T/300 K (uA) | xpt headroom (mV) | xnw headroom (mV) |
|---|---|---|---|---|
| tt | 100.3 | 100.0 | 688 | 476 |
| tt at -40 C | 77.4 | 77.7 | 756 | 431 |
| tt at 85 C | 119.5 | 119.3 | 622 | 512 |
| ss_hot (res high) | 101.7 | 119.3 | 543 | 421 |
| ss_cold (res high) | 65.0 | 77.7 | 664 | 334 |
| ff_cold (res low) | 95.5 | 77.7 | 839 | 525 |
| ff, res and cap high, -40 C, 1.9 V | 68.1 | 77.7 | 902 | 558 |
| ss, res and cap low, 85 C, 1.7 V | 141.5 | 119.3 | 439 | 369 |
| ff, 1.7 V, 85 C | 141.4 | 119.3 | 494 | 400 |
| ss, 1.9 V, -40 C | 67.7 | 77.7 | 858 | 530 |

At tt the slope is 0.772 and 1.191 of the 27 C value, against 0.777 and 1.193 for T/300 K. Across the corners
the current follows the poly: 12 to 16% below T/300 K with res high and 19 to 23% above it with res low. Note
that ff_cold therefore gets 95.5 uA, close to the 100 uA of the old mirror, so the margin that the ideal tail
gave at ff_cold can only partly come back there. Going from 1.7 to 1.9 V at ss and -40 C adds 4%. The least
headroom of xpm is 822 mV (ss, res low, 85 C), and the diodes and start-up devices need none.

Over 30 fixed-seed mismatch samples at tt (`signoff sim records/yucan_records.toml startup --schematic
--corner tt --samples 30 -j 2`), ITAIL has a mean of 101.3 uA and a standard deviation of 3.1 uA, from 96.0 to
107.8 uA.

## Start-up

benches/startup.sp ramps VDD and IREF together from zero, in 10 ns and in 1 us, at code 3 with QEN high. It
prints the settled ITAIL current and the time from the start of the ramp until it stays within 1%, and it stops
with an error if the current is below 1 uA at the end. The reference started in every case of runs/startup.csv:

| Ramp | Settled (ns from the start of the ramp) |
|---|---|
| 10 ns | 91 to 129 (ss_cold slowest) |
| 1 us | 1010 to 1027 |

With the 1 us ramp the reference follows the supply and settles within 27 ns of its end.

## Layout and power

The reference stands in the tail row beside the bias mirror: the pfets and the nfet pair as mirror rows with a
dummy at each end, the start-up devices after them. `signoff run signoff/yucan_core.toml --only drc,lvs` has no
DRC error and LVS matches. The tail row sets the width of the core, which grows from 588 to 687 um
(0.534 mm^2, yucan_core.area_um2 of that run). `signoff sim signoff/yucan.toml power --corner tt` gives
22.22 mW at code 3 on the extracted core.

## Failures met

- The first start-up device ran from pgate to ngate. At ss_cold pgate sits below ngate (0.45 against 0.69 V),
  so that device clamped pgate to ngate and the reference stayed at 2.5 nA. xsi now returns to VSS.
- The first layout used 5 and 8 um fingers and widened the core by 192 um. One tall finger per unit (20 um
  pfets, 32 um nfets) brought that to 99 um with the same currents.
- On its stand-in, the bench printed a stuck reference as a settled pA current with a settling time, so it
  now fails below 1 uA.

## Open points

- IREF no longer sets the tail, but the benches still scale IREF where they mean the tail: the kick bench's
  20% more tail (rows ring_wlan and ring_wimax, and the margin probes), the reference sweep of `make negres`,
  and the crossings with 20% less reference current. Until they add the extra current at ITAIL instead, those
  cases run at the nominal tail.
- ITAIL on the extracted core is not measured yet: the bench reads device currents by name, which needs the
  schematic.
- The poly corner remains in the current. A reference that takes IREF times the ratio of two poly currents
  would remove it. Such a reference needs a temperature-flat voltage, which would cost more devices.
