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
| QEN | input | 1 turns the NR tail on, 0 turns it fully off |

BAND, CODE1, CODE0 and QEN come from yucan_ctrl (rtl/yucan_ctrl.sv), which registers them on a 100 MHz clock
from the tile's requests. On a band request it drops QEN and holds the code at 0 for eight cycles, flips
BAND, waits eight more cycles and then restores QEN and the code, so the notch is never Q-enhanced while its
branches switch on a band request. RST_N sets WLAN, code 0 and the tail off at once, with no wait, and QEN
follows its request from the first edge after the release.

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

From one whole `signoff run signoff/yucan.toml` in `bash .ci/run` on a fresh clone of commit bfb5df0, on the
extracted core of the placement-table layout (capacitance only, with the drawn straps on the lumped coils), at
the four locked corners and five mismatch samples at tt. runs/signoff_extracted.md holds its table. In that run
every locked row and both margin rows were met at every corner. The two rows of `make compression`
(runs/compression.csv) come from the same layout and the model as it now stands, whose IIP3 misses the stretch
rows that the model of that commit met. That run ended SIGNOFF FAIL only because the pending row of the two-tone
selectivity no longer had a miss under it, and the row was then removed. The run of the next commit, 9a8c32e,
gave the same rows and ended SIGNOFF OPEN (the two listed fault misses) in 1754 s
(runs/ci_wall_time.txt).

| Figure | Specification | Worst | Where |
|---|---|---|---|
| S21 at the passed centre | at least 10 dB | 14.8 dB (WLAN), 21.7 dB (WiMAX) | ss_hot |
| Rejection, WLAN | at least 10 dB | 16.1 dB (20.9 dB at tt, 16.7 dB at ss_cold, 17.7 dB at ff_cold) | ss_hot |
| Rejection, WiMAX | at least 10 dB | 23.5 dB (29.1 dB at tt) | ss_hot |
| NF at the passed centre | at most 5.5 dB | 3.4 dB (WLAN), 3.9 dB (WiMAX) | ss_hot |
| Worst S11 over the passed band | at most -8 dB | -10.1 dB (WLAN), -10.6 dB (WiMAX) | ss_hot |
| Least Rollett K, 1 to 6 GHz, every code | above 1 | 20.8 (WLAN), 5.8 (WiMAX) | ff_cold |
| Ringing 200 ns after the kick, tail 20% above code 3 | below 1 mV | 5.8e-9 mV (WLAN), 0.0079 mV (WiMAX) | ff_cold |
| Least notch-node margin, tail 20% high, VTUNE 0 to VDD (project row) | at least 0.3 mS | 2.45 mS (WLAN), 0.36 mS (WiMAX) | ff_cold |
| Two-tone selectivity, band changed by yucan_ctrl, two tones of -42 dBm each | at least 10 dB | 12.2 dB (WLAN; 13.9 dB at tt, 12.4 dB at ss_hot, 12.7 dB at ff_cold); WiMAX at least 17.9 dB | ss_cold |
| Supply power at code 3 | at most 28 mW | 21.3 mW | tt |
| Model's rejection against the transistors' | within 1.5 dB | 0.78 dB (WLAN), 0.50 dB (WiMAX) | ss_cold |
| Model's IIP3, tones 1 MHz apart (stretch; `make compression`, model) | at least -10 dBm | missed: -22.9 dBm (WLAN), -40.5 dBm (WiMAX) | ff_cold |
| 1 dB point of one tone, model against extracted core (`make compression`) | none | model 0.89 dB late (WLAN), 0.65 dB late (WiMAX) | ss_cold, tt |
| yucan_ctrl testbench and reset test | no failure | 0 failures | |
| yucan_ctrl setup and hold slack, slow and fast corners, 5% derate | at least 0 | 5.14 ns, 0.25 ns | |
| yucan_ctrl routing violations | none | 0 | |

Over the five mismatch samples WLAN rejection lies between 19.2 and 20.9 dB and WiMAX between 28.0 and 29.1 dB.
The WiMAX margin at ff_cold (0.36 mS) is under the plan's 1 mS budget. The WiMAX trims of ss_hot and ss_cold
sit at 1.525 V, near the top of the trim's VTUNE window, and the WLAN trim of ff_cold takes code 2.

The core is drawn by a placement table (layout/yucan_core.py, doc/notes/layout-script.md). Its first
extraction moved the notch, because the floorplan puts less wiring on the notch node and the switched step
nodes and the notch loop loses less in its straps. The notch, Cb and the tank were resized and Ca reduced, in
steps 10 to 13 of runs/window.csv (doc/notes/layout-recentring.md). The drawn core alone (`signoff run
signoff/yucan_core.toml`) has no DRC error, matches its schematic in LVS and covers 0.98 mm^2
(`yucan_core.area_um2` of that run).

The planted faults caught are the NR tap slip of the layout script and the Cb-step band swap (both LVS of the
drawn core), the notch sheet on one via stack (rejection_wlan), the L1 decade slip (function_typical) and the
logic's band-before-QEN slip (ctrl_bench). The L2 decade slip and the coil returned to VRN are listed misses,
each with its reason.

The records in runs/ other than runs/window.csv and runs/signoff_extracted.md come from earlier cores:
runs/crossings.csv, runs/mismatch.csv, runs/qen_settling.csv, runs/roundoff.csv and the datasheet's curves.
signoff/pending lists them, and the crossings that missed on the earlier core (the coils' metal temperature
coefficient, 0.2 nH in VSS) stand there too.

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
(30 samples, runs/mismatch.csv), `make compression` (the 1 dB point of one tone on the extracted core and on the
model at the trimmed point, and the model's IIP3, runs/compression.csv), `make linearity` (P1dB and IIP3 against
VTUNE on the model, runs/linearity.csv), `make datasheet` (the curves of doc/datasheet.md), `make negres` (G_neg against tail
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
| yucan/ | measurements and command benches: trim, kick (with the stability margin), function, model and its fit, one-tone sweeps (tones), compression, linearity, curves, ctrl_bench, ctrl_flow, negres, roundoff, window, and the records' own figures.csv (figures) |
| tests/ | pytest tests, their inputs (tests/cases), the logic's testbench (tests/ctrl) and planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
