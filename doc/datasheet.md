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
while its branches switch. A band request that arrives during a change starts a new change at the end of the
current one, with the tail still off. RST_N puts WLAN, code 0 and the tail off.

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
| Tail settling after QEN rises | 64 to 85 ns to 1% over the corners (`make qen`, extracted core, runs/qen_settling.csv) |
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
commit bfb5df0, on the extracted core of the placement-table layout (runs/signoff_extracted.md). Each band is
at its trimmed point. The figures are WLAN / WiMAX.

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at the passed centre (dB) | at least 10 | 16.8 / 23.8 | 14.8 / 21.7 | 16.9 / 22.8 | 21.1 / 26.5 |
| Rejection (dB) | at least 10 | 20.9 / 29.1 | 16.1 / 23.5 | 16.7 / 25.3 | 17.7 / 27.4 |
| NF at the passed centre (dB) | at most 5.5 | 2.7 / 3.2 | 3.4 / 3.9 | 2.2 / 2.6 | 1.8 / 2.1 |
| Worst S11 over the passed band (dB) | at most -8 | -11.9 / -10.9 | -10.1 / -10.6 | -11.3 / -11.5 | -13.5 / -10.9 |
| Least Rollett K, 1 to 6 GHz, every code | above 1 | 35.5 / 7.32 | 57 / 16.4 | 49.6 / 14 | 20.8 / 5.81 |
| Ringing 200 ns after the kick (mV) | below 1 | 1.4e-09 / 5.7e-05 | 1.5e-09 / 2.4e-08 | 2e-09 / 2.5e-08 | 5.8e-09 / 0.0079 |
| Least notch-node margin, tail 20% high (mS) | at least 0.3 (project row) | 2.81 / 0.62 | 3.09 / 1.05 | 3.03 / 1.05 | 2.45 / 0.36 |
| Two-tone selectivity through a band change (dB) | at least 10 | 13.9 / 22.9 | 12.4 / 17.9 | 12.2 / 18.3 | 12.7 / 22.0 |
| Model's rejection against the transistors' (dB) | at most 1.5 | 0.46 / 0.43 | 0.47 / 0.33 | 0.78 / 0.50 | 0.54 / 0.42 |
| Model's IIP3, tones 1 MHz apart (dBm) | stretch, at least -10 | 1.0 / 1.0 | 1.8 / 0.2 | -0.1 / 0.3 | 1.6 / -0.3 |
| Supply power at code 3 (mW) | at most 28 | 21.3 | | | |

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
against CODE in each band, and the follower. The model bench fits it at each corner to block benches on the
extracted core at the trimmed point (the tank and notch nodes driven with current, the input pair's gate swept
in DC, the follower's gain against its input level and into two loads), and compares its rejection with the
transistors'. The trimmed point is one of the fit's own points, so the model is also compared where it was
not fitted, with VTUNE 100 mV either side of the trim at the trimmed code and at the code below it (code 1
where the trim took code 0). A point that falls on the fit's VTUNE grid is left out. The row holds the worst
of the compared points, and the Results table gives it at each corner.

`make linearity` sweeps the fitted model at tt, ss_hot and ff_cold over VTUNE at each band's trimmed code
(runs/linearity.csv). The table gives the range over VTUNE. The 1 dB point is where the gain of one tone at
the band centre has moved 1 dB from its value at -40 dBm. At tt and ss_hot it falls there (compression),
while at ff_cold the input pair's expansive cube raises it by 1 dB first (expansion), and the sweep stops
there.

| Corner | 1 dB point, WLAN (dBm) | 1 dB point, WiMAX (dBm) | IIP3, WLAN (dBm) | IIP3, WiMAX (dBm) |
|---|---|---|---|---|
| tt | -0.7 to +0.7, compression | -2.8 to +1.5, compression | 1.4 to 1.8 | 1.9 to 2.5 |
| ss_hot | -3.6 to -1.7, compression | -9.1 to -4.6, compression | 4.8 to 5.0 | 0.5 to 4.2 |
| ff_cold | -9.5 to -8.9, expansion | -9.8 to -8.3, expansion | -2.3 to -2.2 | -2.3 to -2.1 |

Seven points did not run, and each stands in the record with its reason. At ss_hot six of the nine WiMAX
points and at tt one stopped with a time step too small in the model's transient, some of them at -40 dBm.
The record is from the model of commit 3c23b74. The same failure stopped the model bench at ss_hot and
ss_cold on the redesigned core, where the fit had left the WiMAX branch with no inductance; the fit now holds
the branch's L/R at 25 ps at least, and the bench runs at every corner. `make linearity` has not been run again.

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
- The crossings, the 30-sample mismatch record, the QEN settling and round-off records, the linearity sweep and
  the curves below come from earlier cores and have not been run on the placement-table layout. On the earlier
  core, with the coils' metal temperature coefficient, WiMAX oscillated at ss_cold and had no stable trim at
  ff_cold, and 0.2 nH in VSS gave a WiMAX S11 of -7.0 dB at tt.
- Two planted faults are listed misses: the L2 decade slip (the trim's stability guard cannot decide a margin
  with no notch-node resonance) and the coil returned to VRN (the model fit stops with an error).
- A whole CI run took 1754 s and 1969 s on two runs of this core, against the 30-minute aim, most of it the kick
  bench.
