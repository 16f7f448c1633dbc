# YUCAN

YUCAN is a 2.4 to 2.7 GHz receive LNA for a shared WLAN/WiMAX front end in SKY130. An inductively degenerated
cascode drives a tuned load, and a third-order notch on that load passes one band and rejects the adjacent one.
BAND switches the notch between its two forms (pole below zero for WLAN, pole above zero for WiMAX), VTUNE trims
it with MOS varactors, and a Colpitts-type negative-resistance cell cancels most of its coil loss. The largest
negative conductance of that cell is set by its capacitors (Ca, Cb, both gate oxide, so the peak holds over the
corners), and its tail follows absolute temperature, as the coil loss and the cell's gm per mA do. What bounds the
cancellation is the notch node's margin at the top of VTUNE with the tail 20% above its code: the cell's negative
conductance rises with frequency while L2's loss falls. The margin is least in WiMAX at ff_cold, at code 3 with
VTUNE at VDD (0.36 mS at 2.68 GHz, step 13 of runs/window.csv), where the cell runs at the peak that Ca and Cb
set. A source follower drives the mixer.

```
                 Cin      Lg                                 Ld (to VRF)
RFIN ──────────||────UUU──┬── M1 ── M2 ──┬─── tank ──────────────── source follower ──||── RFOUT
                          │  (cascode)   │   (BAND step)                             Cout    50 ohm || cmix
                   bias ──┘ 25 kohm      │
                          Ls             ├── WiMAX: C1 ─ switch ─ C1 ──┐
                                         └── WLAN:  Cblk ─ sw ─ L1 ─ sw ─ Cblk ─┤
                                                                        notch node ── L2 (to VRN)
                                                                            │  C2 (gate oxide), C2 step (WLAN), varactors (VTUNE)
                                                                            └─ NR cell: lvt device (drain to VRD), Ca, Cb (gate oxide) + step (WLAN),
                                                                               tail of 14 + 14 CODE0 + 20 CODE1 units, QEN
```

The core (cells/yucan_core.spice) holds every transistor, varactor, resistor and MIM capacitor, and is drawn by
layout/yucan_core.py with the PDK's device generators. Ld, L2 and the NR drain return to RF grounds of their own
(VRF, VRN and VRD: MIM banks to VSS fed from VDD through poly), so the supply impedance of the tile does not move
the notch. The five coils are lumped models outside the core (cells/yucan.spice), an ideal L in series with
2*pi*2.5 GHz*L/8, so their Q is 8 at 2.5 GHz, and each carries the resistance of the drawn straps that it feeds
(build/layout/straps.spice, written by the layout script). The band lines BANDB and BANDT carry MIM banks to VSS, since
every band switch hangs its gate on them and a swing there couples the tank side of the notch to the notch side.

![yucan_core](doc/layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm antenna port, AC-coupled |
| RFOUT | output | drives 50 ohm in parallel with the mixer's 0.5 pF, AC-coupled |
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V); the benches feed it through 0.5 nH, and 0 to 1 nH was run at tt |
| IREF | input | 100 uA drawn out of the pin into a pfet_01v8 diode; biases the input pair and the buffer, and starts the NR tail reference |
| VTUNE | input | notch and tank varactors through an on-chip divider, 0 to VDD; the trim keeps it inside 10% to 90% |
| BAND | input | 0 = WLAN (passes 2.4 to 2.5 GHz, rejects 2.6 GHz), 1 = WiMAX (passes 2.5 to 2.7 GHz, rejects 2.45 GHz) |
| CODE1, CODE0 | input | NR tail of 14 + 14 CODE0 + 20 CODE1 units of the tail reference (100 uA at 27 C, rising as absolute temperature): 1.43, 2.63, 3.22 and 4.42 mA for codes 0 to 3 at tt and 0.92 to 2.87 mA at ss_cold (`make window` on the extracted core, supply current less its QEN = 0 value) |
| QEN | input | 1 turns the NR tail on (settled to 1% in 20 to 26 ns over the corners, `make qen` on the schematic of an earlier cut), 0 turns it fully off |

BAND, CODE1, CODE0 and QEN come from yucan_ctrl (rtl/yucan_ctrl.sv), which registers them on a 100 MHz clock
from the tile's requests. On a band request it drops QEN and holds the code at 0 for eight cycles, flips
BAND, waits eight more cycles and then restores QEN and the code, so the notch is never Q-enhanced while its
branches switch.

| yucan_ctrl port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 100 MHz |
| rst_n | input | 1 | asynchronous reset, active low (WLAN, code 0, tail off), released synchronously to clk |
| band_request, code_request, qen_request | input | 1, 2, 1 | wanted band, tail code and tail enable |
| band, code, qen | output | 1, 2, 1 | to BAND, CODE1 and CODE0, QEN |

| Timing | Value |
|---|---|
| Tail off before and after the flip | 8 cycles each, 80 ns |
| Request inputs and reset release | arrive 0.2 to 2.0 ns after the clock edge, from registers on the same clock |

## Results

From one whole `signoff run signoff/yucan.toml` in `bash .ci/run` on a fresh clone of commit 34d617b, on the
extracted core (capacitance only, with the drawn straps on the lumped coils), at the four locked corners and
five mismatch samples at tt. runs/signoff_extracted.md holds its table. Every locked row is met at every corner
except the two-tone selectivity at ss_hot, which stands in signoff/pending.

| Figure | Specification | Worst | Where |
|---|---|---|---|
| S21 at the passed centre | at least 10 dB | 15.2 dB (WLAN), 21.0 dB (WiMAX) | ss_hot |
| Rejection, WLAN | at least 10 dB | 13.7 dB (20.2 dB at tt, 15.4 dB at ss_cold, 30.3 dB at ff_cold) | ss_hot |
| Rejection, WiMAX | at least 10 dB | 18.4 dB (29.4 dB at tt) | ss_hot |
| NF at the passed centre | at most 5.5 dB | 3.3 dB (WLAN), 3.5 dB (WiMAX) | ss_hot |
| Worst S11 over the passed band | at most -8 dB | -12.6 dB (WLAN), -10.4 dB (WiMAX) | ss_hot, ff_cold |
| Least Rollett K, 1 to 6 GHz, every code | above 1 | 27.3 (WLAN), 4.9 (WiMAX) | ff_cold |
| Ringing 200 ns after the kick, tail 20% above code 3 | below 1 mV | 1.7e-8 mV (WLAN), 0.0040 mV (WiMAX) | ff_cold |
| Least notch-node margin, tail 20% high, VTUNE 0 to VDD (project row) | at least 0.3 mS | 3.18 mS (WLAN), 0.41 mS (WiMAX) | ff_cold |
| Two-tone selectivity, band changed by yucan_ctrl | at least 10 dB | 8.5 dB at ss_hot, missed (12.2 dB at tt, 11.3 dB at ss_cold, 14.0 dB at ff_cold); WiMAX at least 12.5 dB | ss_hot |
| Supply power at code 3 | at most 28 mW | 22.2 mW | tt |
| Model's rejection against the transistors' | within 1.5 dB | 1.47 dB (WLAN), 0.86 dB (WiMAX) | ff_cold, tt |
| Model's IIP3, tones 1 MHz apart (stretch) | at least -10 dBm | -2.0 dBm (WLAN), -0.7 dBm (WiMAX) | ff_cold |
| yucan_ctrl testbench and reset test | no failure | 0 failures | |
| yucan_ctrl setup and hold slack, slow and fast corners, 5% derate | at least 0 | 5.14 ns, 0.25 ns | |
| yucan_ctrl routing violations | none | 0 | |

Over the five mismatch samples WLAN rejection lies between 19.0 and 21.9 dB and WiMAX between 28.4 and 30.4 dB.
The WiMAX margin at ff_cold (0.41 mS) is under the plan's 1 mS budget, and the model's WLAN error at ff_cold,
where the notch is 30 dB deep, is 0.03 dB inside its limit. At ss_hot and ss_cold both trims sit at the top of
the trim's VTUNE window (1.5 to 1.525 V), so they keep no headroom upward. The transient selectivity reads
below the trimmed AC rejection, by 5 dB at ss_hot (doc/notes/band-change-transient.md).

The redesign that closed WLAN rejection is recorded step by step in runs/window.csv (`make window`): Ca as gate
oxide in series with a MIM ten times larger, a larger pair, the branch bias resistors beside their nodes, a
tail reference that follows absolute temperature, the WLAN notch step in gate oxide, a steeper VTUNE divider
and MIM banks on the band lines. The drawn core alone (`signoff run signoff/yucan_core.toml`) has no DRC
error, matches its schematic in LVS and covers 0.71 mm^2 (`yucan_core.area_um2` of that run). The QEN step
settles to 1% in 64 to 85 ns over the corners (`make qen`, runs/qen_settling.csv), and the round-off probe
moves WLAN rejection by 1e-7 dB (`make roundoff`, runs/roundoff.csv), both on the extracted core.

The crossings (`make crossings`, runs/crossings.csv) hold WLAN and WiMAX at ff at 1.7 V and 85 C (17.1 and
26.5 dB), at ss at 1.9 V and -40 C and with the passives against the transistors, although four of their kicks
ran past the time limit on a loaded machine. With the coils' metal temperature coefficient WiMAX oscillates at
ss_cold (58 mV, margin -1.6 mS) and has no stable trim at ff_cold, and WLAN falls to 6.0 dB at ss_hot; with
0.2 nH in VSS the WiMAX S11 is -7.0 dB at tt. These stand in signoff/pending. The planted faults caught are
the VSS slip of the NR device's body (LVS of the drawn core), the L1 decade slip (function_typical) and the
logic's band-before-QEN slip (ctrl_bench); the Cb-step slip, the L2 decade slip and the coil returned to VRN
are listed misses, each with its reason. The datasheet (doc/datasheet.md) holds the trim, the control timing,
the crossings and the model; its curves are from an earlier core.

## Commands

`bash .ci/run` installs what the checks use, prints signoff/pending and runs `make test`, as CI does. Debian
packages are installed with apt-get where a tool is missing (python3-venv too, where `python3 -m venv` cannot
run). pytest, numpy and matplotlib go into a virtual environment in build/venv (`make venv`), which sees the
system's site packages, because pip refuses to install into a distribution's own Python. The Makefile puts
build/venv/bin first on PATH, so that `make` targets and the benches that signoff starts as `python3` run in it.

```
make test       # the model's compile, the tests (pytest), the drawn core's own sign-off and every row on its extraction, as CI runs them
make venv       # build/venv with pytest, numpy and matplotlib (make test and make pytest make it first)
make layout     # build/layout/yucan_core.gds and build/layout/straps.spice
make model      # build/model/yucan.osdi from model/yucan.va with OpenVAF
make ctrl       # yucan_ctrl's Icarus testbench and reset test
make ctrl-flow  # yucan_ctrl through the stock OpenROAD flow, timed at its slow and fast corners
```

Records that CI does not run come from records/yucan_records.toml, each into runs/ with its failures:
`make crossings` (runs/crossings.csv; `make -j3 crossings` runs three cases side by side), `make mismatch`
(30 samples, runs/mismatch.csv), `make linearity` (P1dB and IIP3 against VTUNE on the model,
runs/linearity.csv), `make datasheet` (the curves of doc/datasheet.md), `make negres` (G_neg against tail
current, runs/negres_*.csv, doc/negres.png), `make qen` (runs/qen_settling.csv) and `make roundoff`
(runs/roundoff.csv). `make layout-png` redraws doc/layout.png with $PYTHON_EXE.

Each record bench writes figures.csv in its own run folder, with the corner, the settings and parameters of the
run, the mismatch seed and whether the netlist was the extraction or the schematic. A deck writes
deck_figures.csv, and its post script (`python3 -m yucan.figures BENCH`) adds the rest. The Makefile writes each
`signoff sim` command into a .command file beside the run's --out folder, and `python3 -m yucan.records` gathers
the figures.csv files under that folder into runs/. The crossings set their supply, temperature and parameters
with `signoff sim --at`. Because a command bench includes the board and the coils after signoff's header, and
ngspice keeps the last .param of a name, trim.setting_from writes the run's own value of every parameter that
they default (lvss, coiltc and the others) after them, so the crossings and CI take the same path.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines, ngspice 45 with its
XSPICE d_cosim, Icarus Verilog, OpenVAF, Magic, Netgen, OpenROAD-flow-scripts in $FLOW_HOME and the SKY130
PDK under $PDK_ROOT. `signoff run signoff/yucan_core.toml` checks the drawn core alone (DRC, LVS, extraction
and its power at tt, ss_hot and ff_cold). `signoff run signoff/yucan.toml` simulates every bench on the
extracted core at the four locked corners and the mismatch samples, runs the model and the logic's benches,
and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows
that are not met yet, and parts not built yet, are listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: bias, lna, notch, negres, buffer, drivers, yucan_core, yucan (coils) |
| benches/ | the test board, its control pin sources, the power deck and the QEN deck |
| layout/ | the script that draws yucan_core, and its picture |
| model/ | the Verilog-A model |
| rtl/ | yucan_ctrl and its one-vector wrapper for d_cosim |
| flow/ | yucan_ctrl's configuration of the stock OpenROAD flow |
| records/ | the configuration of the records that CI does not run |
| yucan/ | measurements and command benches: trim, kick (with the stability margin), function, model and its fit, linearity, curves, ctrl_bench, ctrl_flow, negres, roundoff, window, and the records' own figures.csv (figures) |
| tests/ | pytest tests, their inputs (tests/cases), the logic's testbench (tests/ctrl) and planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
