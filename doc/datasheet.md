# YUCAN datasheet

YUCAN is a 2.4 to 2.7 GHz receive LNA in SKY130 for a shared WLAN/WiMAX front end. An inductively
degenerated nfet_01v8 cascode drives a tuned load, and a third-order notch on that load passes one band and
rejects the adjacent one. BAND switches the notch between its pole-below-zero form (WLAN) and its
pole-above-zero form (WiMAX), VTUNE trims it with MOS varactors, and a Colpitts-type negative-resistance cell
in nfet_01v8_lvt, whose tail current CODE selects, cancels most of its coil loss. The largest negative
conductance of that cell is set by its capacitive divider (gate oxide, so it holds over the corners), and its
tail follows absolute temperature. The cancellation is bounded by the notch node's margin at the top of VTUNE
with the tail 20% above its code, where the cell's negative conductance has risen with frequency and L2's loss
has fallen. That margin is least in WiMAX at ff_cold, at code 3 with VTUNE at VDD (0.36 mS at 2.68 GHz, step
13 of runs/window.csv), where the cell runs at the peak set by its capacitive divider. A source follower drives
the mixer. The block comes with yucan_ctrl, the logic that
sequences a band change, and with a Verilog-A model fitted to the transistors at each corner.

We hold every figure below to the specification on the extracted core (capacitance only) with the lumped
coils (Q of 8 at 2.5 GHz) and the test board around it, unless a row says that it comes from the model.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm antenna port, AC-coupled |
| RFOUT | output | drives 50 ohm in parallel with the mixer's 0.5 pF, AC-coupled |
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V) |
| IREF | input | 100 uA drawn out of the pin into a pfet_01v8 diode; biases the input pair and the buffer, and starts the NR tail reference |
| VTUNE | input | notch and tank varactors through an on-chip divider and filter, 0 to VDD |
| BAND | input | 0 = WLAN (passes 2.4 to 2.5 GHz, rejects 2.6 GHz), 1 = WiMAX (passes 2.5 to 2.7 GHz, rejects 2.45 GHz) |
| CODE1, CODE0 | input | NR tail code: 1.43, 2.63, 3.22 and 4.42 mA for codes 0 to 3 at tt, 0.92 to 2.87 mA at ss_cold (`make window`, step 13) |
| QEN | input | 1 turns the NR tail on, 0 turns it fully off |
| LGA, GATE, SOURCE, TANK, NOTCH, L1A, L1B, VRF, VRN | coil pins | Lg 8.5 nH (LGA to GATE), Ls 0.5 nH (SOURCE to VSS), Ld 2.5 nH (TANK to VRF), L1 9 nH (L1A to L1B), L2 1 nH (NOTCH to VRN) |

BAND, CODE1, CODE0 and QEN come from yucan_ctrl. The benches drive every control pin through 1 kohm and VTUNE
through 100 ohm.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.7 to 1.9 V, fed through 0.5 nH of package inductance |
| Temperature | -40 to 85 C |
| Process | tt, ss and ff, with resistors and capacitors at their own high and low corners |
| Reference current | 100 uA (80 uA was run as a crossing) |
| Source | 50 ohm |
| Load | 50 ohm in parallel with 0.5 pF |
| Power at code 3 | 21.3 mW at tt (Results) |

## Trim

VTUNE and CODE are trimmed for each band at the tile's own corner, and the tile stores the two pairs. The
trim sweeps S21 at 2.45 GHz and 2.6 GHz only, on a 100 mV grid of VTUNE from 10% to 90% of VDD for every code,
then refines to 25 mV within 100 mV of each code's best point. It takes the point of highest rejection whose
passed-centre S21 is at least 10 dB and at which the network is stable. Stable means Rollett K above 1 from
1 to 6 GHz and a positive net conductance of the notch node at its resonance, probed as in the kick bench with
the tail at its normal current. The candidates are checked in order of rejection, at most 16 in each band, and
the trim fails when none of them is stable. Keeping VTUNE inside 10% to 90% leaves tuning range for drift. The
trimmed points of the extracted core, from step 13 of runs/window.csv (`make window`, the trim's search and the
kick's margin probes at the four locked corners), are:

| Corner | WLAN code, VTUNE | WiMAX code, VTUNE | Margin at the trimmed point, tail at its code, WLAN / WiMAX (mS) |
|---|---|---|---|
| tt | 3, 0.700 V | 3, 1.350 V | 4.59 / 1.61 |
| ss_hot | 3, 1.175 V | 3, 1.525 V | 4.71 / 1.83 |
| ss_cold | 3, 1.100 V | 3, 1.525 V | 5.25 / 1.90 |
| ff_cold | 2, 0.950 V | 3, 0.350 V | 6.65 / 1.74 |

The WiMAX trims of the ss corners sit near the top of the trim's VTUNE window, so they keep little headroom
upward.

## Control logic

yucan_ctrl registers BAND, CODE and QEN on CLK from request inputs. A code or QEN request with no change of
band is applied on the next edge. On a band request it drops QEN and holds CODE at 0, waits eight cycles,
flips BAND, waits eight more cycles and then restores QEN and the code, so the notch is never Q-enhanced
while its branches switch on a band request. A band request that arrives during a change starts a new change
at the end of the current one, with the tail still off. RST_N sets WLAN, code 0 and the tail off at once, with
no wait, and QEN follows its request from the first edge after the release.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 100 MHz |
| rst_n | input | 1 | asynchronous reset, active low; released synchronously to clk |
| band_request | input | 1 | wanted band (0 = WLAN) |
| code_request | input | 2 | wanted NR tail code |
| qen_request | input | 1 | wanted tail enable |
| band | output | 1 | to BAND |
| code | output | 2 | to CODE1, CODE0 |
| qen | output | 1 | to QEN |

| Timing | Value |
|---|---|
| Clock | 100 MHz (10 ns) |
| Tail off before the flip | 8 cycles, 80 ns |
| Tail off after the flip | 8 cycles, 80 ns |
| Tail settling after QEN rises | 64 to 85 ns to 1% over the corners (`make qen`, runs/qen_settling.csv, on the earlier extracted core of commit 34d617b) |
| Request inputs and reset release | arrive 0.2 to 2.0 ns after the clock edge, from registers on the same clock |

Eight cycles cover the slowest measured tail settling on each side of the flip. VTF, the varactors' node,
settles with a time constant of about 220 ns after a VTUNE step, so the tile sets VTUNE for the new band ahead
of its request (doc/notes/band-change-transient.md).

The logic goes through the PDK's stock OpenROAD flow for sky130hd (flow/ctrl/) with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5% derate.

| Flow figure (one run of the ctrl_flow bench) | Value |
|---|---|
| Worst setup slack, slow and fast corners | 5.14 ns |
| Worst hold slack, slow and fast corners, the lower of the timing script and the flow's own figure | 0.25 ns |
| Detailed-routing violations | 0 |
| Testbench failures, reset test included | 0 (20,000 random cycles with a fixed seed, and directed cases) |

## Results

The figures come from one whole `signoff run signoff/yucan.toml` in `bash .ci/run` on a fresh clone of
commit bfb5df0, on the extracted core of the placement-table layout (runs/signoff_extracted.md), but for the
three rows of `make compression` (runs/compression.csv), which come from the model of the Model section and the
same layout. Each band is at its trimmed point. The figures are WLAN / WiMAX.

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at the passed centre (dB) | at least 10 | 16.8 / 23.8 | 14.8 / 21.7 | 16.9 / 22.8 | 21.1 / 26.5 |
| Rejection (dB) | at least 10 | 20.9 / 29.1 | 16.1 / 23.5 | 16.7 / 25.3 | 17.7 / 27.4 |
| NF at the passed centre (dB) | at most 5.5 | 2.7 / 3.2 | 3.4 / 3.9 | 2.2 / 2.6 | 1.8 / 2.1 |
| Worst S11 over the passed band (dB) | at most -8 | -11.9 / -10.9 | -10.1 / -10.6 | -11.3 / -11.5 | -13.5 / -10.9 |
| Least Rollett K, 1 to 6 GHz, every code | above 1 | 35.5 / 7.32 | 57 / 16.4 | 49.6 / 14 | 20.8 / 5.81 |
| Ringing 200 ns after the kick (mV) | below 1 | 1.4e-09 / 5.7e-05 | 1.5e-09 / 2.4e-08 | 2e-09 / 2.5e-08 | 5.8e-09 / 0.0079 |
| Least notch-node margin, tail 20% high (mS) | at least 0.3 (project row) | 2.81 / 0.62 | 3.09 / 1.05 | 3.03 / 1.05 | 2.45 / 0.36 |
| Two-tone selectivity through a band change, two tones of -42 dBm each (dB) | at least 10 | 13.9 / 22.9 | 12.4 / 17.9 | 12.2 / 18.3 | 12.7 / 22.0 |
| Model's rejection against the transistors' (dB) | at most 1.5 | 0.46 / 0.43 | 0.47 / 0.33 | 0.78 / 0.50 | 0.54 / 0.42 |
| Model's IIP3, tones 1 MHz apart (dBm), `make compression` | stretch, at least -10: missed | -17.6 / -39.1 | -15.4 / -35.1 | -20.1 / -40.2 | -22.9 / -40.5 |
| 1 dB point of one tone, extracted core (dBm), `make compression` | none | -26.8 / -43.2 | -24.9 / -42.8 | -29.6 / -44.3 | -31.8 / -46.0 |
| 1 dB point of one tone, model (dBm), `make compression` | none | -26.8 / -42.6 | -24.2 / -42.4 | -28.7 / -44.0 | -31.6 / -46.0 |
| Supply power at code 3 (mW) | at most 28 | 21.3 | | | |

Rejection is a small-signal figure, and it falls as the tones approach the 1 dB points of the Model section.

Over five fixed-seed mismatch samples at tt, rejection lies between 19.2 and 20.9 dB (WLAN) and 28.0 and
29.1 dB (WiMAX), and ringing stays below 5e-5 mV. The 30-sample record (`make mismatch`, runs/mismatch.csv)
is from an earlier core and has not been run again. The selectivity is measured in WLAN before the band change
and in WiMAX after VTF has settled (doc/notes/band-change-transient.md).

The crossings come from `make crossings` on the extracted core of commit 217ecf8 (runs/crossings.csv), an
earlier core than that of Results, and have not been run on the placement-table layout. The
figures are WLAN / WiMAX, with the trim and the kick repeated at each case. Four kicks ran past signoff's
30-minute limit on a loaded machine and have no figures.

| Crossing | Rejection (dB) | NF (dB) | Least K | Ringing (mV) | Margin (mS) |
|---|---|---|---|---|---|
| ff, 1.7 V, 85 C | 17.1 / 26.5 | 3.2 / 3.8 | 34 / 6.7 | kick timed out | |
| ss, 1.9 V, -40 C | 17.1 / 21.1 | 2.1 / 2.3 | 51 / 11.7 | kick timed out | |
| ff with cap high | 23.3 / 24.2 | 1.9 / 2.2 | 35 / 6.7 | kick timed out | |
| ss with cap low | 17.2 / 27.5 | 3.2 / 3.8 | 49 / 8.3 | kick timed out | |
| coil metal coefficient, ss_cold | 17.1 / 20.7 | 1.8 / 1.9 | 16.7 / 0.20 | 6.9e-8 / 58 | 1.10 / -1.60 |
| coil metal coefficient, ff_cold | trim found no stable WiMAX point | | | | |
| coil metal coefficient, ss_hot | 6.0 / 10.9 | 3.7 / 3.9 | 108 / 69 | 1.0e-9 / 1.8e-9 | 6.54 / 3.80 |
| coil metal coefficient, ff, 1.7 V, 85 C | 7.6 / 13.6 | 3.5 / 4.3 | 54 / 35 | 8.7e-10 / 9.6e-10 | 5.91 / 3.11 |
| 0.2 nH in VSS, tt | 18.7 / 25.1 | 2.6 / 3.2 | 2.7 / 1.5 | 1.6e-8 / 2.2e-8 | 3.67 / 1.65 |
| 0.2 nH in VSS, ss_cold | 14.1 / 18.0 | 2.2 / 2.5 | 2.7 / 1.9 | 2.5e-8 / 2.7e-8 | 4.24 / 2.11 |
| IREF 20% low, tt | 20.2 / 29.7 | 2.8 / 3.4 | 41 / 5.8 | 1.5e-9 / 7.5e-6 | 3.70 / 0.75 |
| IREF 20% low, ff_cold | 30.4 / 30.0 | 2.1 / 2.6 | 29 / 5.1 | 1.4e-8 / 0.017 | 3.23 / 0.32 |

With the coils' metal temperature coefficient the WLAN notch holds its margin at both cold corners, but WiMAX
over-cancels at ss_cold and has no stable trim at ff_cold, and hot coils leave WLAN at 6.0 dB. The tail
reference follows absolute temperature and also the poly corner, which the coil metal does not. With 0.2 nH
in VSS the worst WiMAX S11 is -7.0 dB at tt. IREF no longer sets the NR tail, so the IREF crossings move only
the input pair and the buffer. These cases stand in signoff/pending.

## Model

The Verilog-A model (model/yucan.va) holds the input match (the gate path, Cgs and the degeneration Ls), a
drain current gm (v + a2 v^2 + a3 v^3) of the gate-source voltage, the load tank with its capacitance against
VTUNE, the notch's series branch and node with their capacitance against VTUNE, the node's net conductance
against CODE in each band, the node's large-signal law, and the follower ab (v + b3 v^3). The model bench
fits it at each corner to block benches on the extracted core at the trimmed point:

- AC current into the tank and the notch node, for the tank, the series branch and the notch node.
- A DC sweep of the input pair's gate, for a2 and a3. gm is set so that the model's own input stage gives the
  transistors' drain current for each volt of source emf over the passed band.
- The follower into two loads, for ab and its output resistance.
- A tone of current into the notch node at the passed band's centre, at six levels up to 0.23 to 0.25 V of
  swing in WiMAX and 0.36 to 0.38 V in WLAN (the fits of `make compression`), for the node's admittance
  against its amplitude and the follower's gain against the tank's amplitude (b3).

Under a swing of amplitude A the NR cell's tail holds its mean current, so the cell's negative conductance
falls and the capacitance of the cell and the varactors rises. The model adds (gs1 + j w cs1) A^2 + (gs2 + j w
cs2) A^4 + (gs3 + j w cs3) A^6 to the notch node, with A^2 taken as twice the node's mean-square voltage over
2 ns. Above the largest amplitude of the fit the law holds its value. It is fitted at the trimmed code and
VTUNE at the passed centre, and is used at every code, VTUNE and frequency.

The bench compares the model's rejection with the transistors'. The trimmed point is one of the fit's own
points, so the model is also compared where it was not fitted, with VTUNE 100 mV either side of the trim at
the trimmed code and at the code below it (code 1 where the trim took code 0). A point that falls on the fit's
VTUNE grid is left out. The row holds the worst of the compared points, and the Results table gives it at each
corner.

We define the 1 dB point as the available power of one tone at the passed centre where the gain has moved 1 dB
from its value at -60 dBm. Each power is a transient of its own, 60 ns at 5 ps, read by least squares over 30
to 60 ns, from -50 dBm upward in 2 dB steps. `make compression` runs it on the extracted core and on the model
at the trimmed point (runs/compression.csv). The model's IIP3 comes from two tones 1 MHz apart, each 20 dB
under the model's own 1 dB point.

| Corner | 1 dB point, WLAN, extracted core / model (dBm) | 1 dB point, WiMAX, extracted core / model (dBm) | Model's IIP3, WLAN / WiMAX (dBm) |
|---|---|---|---|
| tt | -26.8 / -26.8 | -43.2 / -42.6 | -17.6 / -39.1 |
| ss_hot | -24.9 / -24.2 | -42.8 / -42.4 | -15.4 / -35.1 |
| ss_cold | -29.6 / -28.7 | -44.3 / -44.0 | -20.1 / -40.2 |
| ff_cold | -31.8 / -31.6 | -46.0 / -46.0 | -22.9 / -40.5 |

The model's 1 dB point lies 0.01 to 0.89 dB above the extracted core's, most at ss_cold in WLAN. Its small-signal
gain at -60 dBm is within 0.25 dB of the transistors'. The transistors' IIP3 was not run (two tones 1 MHz apart
need about 1 us of transient at 5 ps a run), so the model's IIP3 is compared with the transistors only through
the 1 dB point. The IIP3 misses the stretch row of -10 dBm in both bands at every corner. In WiMAX the passband
rides on the Q-enhanced pole, so the block compresses 14 to 18 dB earlier than in WLAN.

`make linearity` sweeps the fitted model at tt, ss_hot and ff_cold over VTUNE at each band's trimmed code
(runs/linearity.csv), with the same definitions. The table gives the range over VTUNE, which the transistors
were not run over.

| Corner | 1 dB point, WLAN (dBm) | 1 dB point, WiMAX (dBm) | IIP3, WLAN (dBm) | IIP3, WiMAX (dBm) |
|---|---|---|---|---|
| tt | -26.8 to -24.9 | -44.0 to -35.1 | -17.6 to -16.2 | -38.6 to -27.3 |
| ss_hot | -24.2 to -23.8 | -42.5 to -26.3 | -15.6 to -14.9 | -35.2 to -19.1 |
| ff_cold | -31.8 to -27.6 | -46.0 to -36.2 | -22.9 to -19.5 | -41.6 to -31.5 |

Every point compresses, except at the top of VTUNE in WiMAX (1.62 V at tt, 1.33 to 1.71 V at ff_cold), where
the model's gain first rises by 1 dB. There the capacitance that the swing adds pulls the Q-enhanced pole onto
the band centre.

## Curves

The curves come from one `make datasheet` run on the extracted core of commit 3c23b74, an earlier core, and each PNG names its run.

![S21](datasheet_s21.png)

![Rejection against VTUNE](datasheet_rejection_vtune.png)

![NF](datasheet_nf.png)

![Rollett K](datasheet_k.png)

![Kick](datasheet_kick.png)

![Band change](datasheet_band_change.png)

## Layout

layout/yucan_core.py draws the core from a placement table with the PDK's device generators (Magic's sky130
device procedures) and explicit tracks and straps, and writes the straps' resistance to build/layout/straps.spice
for the coils. The core covers 0.98 mm^2 (yucan_core.area_um2 of `signoff run signoff/yucan_core.toml` in the
run of Results), most of it the MIM banks of the RF grounds in the bottom row. It has no DRC error and matches
its schematic in LVS. Every notch-loop strap is under 0.1 ohm (notch 0.091 ohm, VRD 0.093 ohm). M1 is drawn as
two halves around its one-finger replica, and every current mirror has equal fingers and a dummy at each end.

![yucan_core](layout.png)

## Open items

- The WiMAX margin at ff_cold is 0.36 mS, above the project's 0.3 mS row but under the plan's 1 mS budget.
- The model's IIP3 misses the stretch row of -10 dBm in both bands at every corner (-15.4 dBm at best in WLAN,
  -35.1 dBm in WiMAX), as the extracted core's own 1 dB points (-24.9 dBm at best in WLAN, -42.8 dBm in WiMAX)
  lead one to expect. The gain steps by current splitting are not built.
- The model's large-signal law is taken at the trimmed code and VTUNE at the passed centre. Rejection under a
  blocker at the rejected centre is compared with the transistors neither on the model nor in CI.
- The crossings, the 30-sample mismatch record, the QEN settling and round-off records and the curves come
  from earlier cores and have not been run on the placement-table layout. On the earlier
  core, with the coils' metal temperature coefficient, WiMAX oscillated at ss_cold and had no stable trim at
  ff_cold, and 0.2 nH in VSS gave a WiMAX S11 of -7.0 dB at tt.
- Two planted faults are listed misses: the L2 decade slip (the trim's stability guard cannot decide a margin
  with no notch-node resonance) and the coil returned to VRN (the model fit stops with an error).
- A whole CI run took 1754 s and 1969 s on two runs of this core, against the 30-minute aim, most of it the kick
  bench.
