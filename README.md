# YUCAN

YUCAN is a 2.4 to 2.7 GHz receive LNA for a shared WLAN/WiMAX front end in SKY130. An inductively degenerated
cascode drives a tuned load, and a third-order notch on that load passes one band and rejects the adjacent one.
BAND switches the notch between its two forms (pole below zero for WLAN, pole above zero for WiMAX), VTUNE trims
it with MOS varactors, and a Colpitts-type negative-resistance cell cancels most of its coil loss. The largest
negative conductance of that cell is set by its capacitors, not by its tail current, so a tail that drifts high
cannot make the block oscillate. A source follower drives the mixer.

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
(cells/straps.spice, written by the layout script).

![yucan_core](doc/layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm antenna port, AC-coupled |
| RFOUT | output | drives 50 ohm in parallel with the mixer's 0.5 pF, AC-coupled |
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V); the benches feed it through 0.5 nH, and 0 to 1 nH was run at tt |
| IREF | input | 100 uA drawn out of the pin into a pfet_01v8 diode |
| VTUNE | input | notch and tank varactors through an on-chip divider, 0 to VDD; the trim keeps it inside 10% to 90% |
| BAND | input | 0 = WLAN (passes 2.4 to 2.5 GHz, rejects 2.6 GHz), 1 = WiMAX (passes 2.5 to 2.7 GHz, rejects 2.45 GHz) |
| CODE1, CODE0 | input | NR tail of 14 + 14 CODE0 + 20 CODE1 units of IREF: 1.41, 2.59, 3.18 and 4.36 mA for codes 0 to 3 at tt (operating point of the extracted core, supply current less its QEN = 0 value) |
| QEN | input | 1 turns the NR tail on (settled to 1% in 20 to 26 ns over the corners, `make qen`), 0 turns it fully off |

## Results

From one whole `signoff run signoff/yucan.toml` on commit 9237879 (the later commits change comments and documents only), on the extracted core (capacitance only, with
the drawn straps on the lumped coils), at the four locked corners and five mismatch samples at tt. WiMAX meets
every row at every corner. WLAN rejection is short at every corner, because on the extracted core the design
keeps its stability margin rather than its WLAN depth (doc/notes/extracted-window.md), and it stands in
signoff/pending.

| Figure | Specification | Worst | Where |
|---|---|---|---|
| S21 at the passed centre | at least 10 dB | 14.8 dB (WLAN), 18.8 dB (WiMAX) | ss_hot, tt |
| Rejection, WLAN | at least 10 dB | 6.4 dB, missed (7.4 dB at tt, 9.8 dB at ss_cold) | ff_cold |
| Rejection, WiMAX | at least 10 dB | 18.0 dB (20.4 dB at tt) | ff_cold |
| NF at the passed centre | at most 5.5 dB | 3.1 dB (WLAN), 3.7 dB (WiMAX) | ss_hot |
| Worst S11 over the passed band | at most -8 dB | -12.4 dB (WLAN), -13.6 dB (WiMAX) | ss_hot |
| Least Rollett K, 1 to 6 GHz, every code | above 1 | 30.8 (WLAN), 16.0 (WiMAX) | ff_cold, ss_cold |
| Ringing 200 ns after the kick | below 1 mV | 0.19 mV (WLAN), 6.7e-8 mV (WiMAX) | ss_cold, tt |
| Stability margin of the notch node, tail 20% high | (plan: at least 1 mS) | 0.12 mS (WLAN), 1.37 mS (WiMAX) | ss_cold |
| Two-tone selectivity | at least 10 dB | 6.3 dB (WLAN), missed; WiMAX at least 17.2 dB | ff_cold |
| Supply power at code 3 | at most 28 mW | 22.0 mW | tt |

The drawn core alone (`signoff run signoff/yucan_core.toml`) has no DRC error, matches its schematic in LVS
(192 devices), covers 0.45 mm^2 and draws 23.9 mW at tt.

On the schematic of the core before it was drawn (runs/signoff_schematic.md, with estimated wire loads), every
locked row held at every corner, with WLAN and WiMAX rejection of at least 15.8 dB and 13.9 dB. The records in
runs/ (crossings, 30 mismatch samples, QEN settling, the round-off probe) come from that schematic and say so in
their first line. Among the crossings the coils' metal temperature coefficient made that cut oscillate at
ss_cold; it is listed in signoff/pending.

## Commands

```
make test    # the measurement tests (pytest), the drawn core's own sign-off, and every row on its extraction, as CI runs them
make layout  # build/layout/yucan_core.gds and cells/straps.spice
make tt      # the typical-corner benches on the extracted core (runs/tt_table.md, not committed yet)
```

Records that CI does not run come from records/yucan_records.toml: `make negres` (G_neg against tail current, runs/negres_*.csv, doc/negres.png), `make crossings` (runs/crossings.csv), `make mismatch` (30 samples, runs/mismatch.csv), `make qen` (runs/qen_settling.csv) and `make roundoff` (runs/roundoff.csv). `make layout-png` redraws doc/layout.png with $PYTHON_EXE.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines, ngspice 45, Magic and
Netgen with the SKY130 PDK under $PDK_ROOT. `signoff run signoff/yucan_core.toml` checks the drawn core alone
(DRC, LVS, extraction and its power at tt, ss_hot and ff_cold). `signoff run signoff/yucan.toml` simulates every
bench on the extracted core at the four locked corners and the mismatch samples and holds each figure to the
specification. Only a run whose last line is
SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: bias, lna, notch, negres, buffer, drivers, yucan_core, yucan (coils), straps (generated) |
| benches/ | the test board, the power deck and the QEN deck |
| layout/ | the script that draws yucan_core, and its picture |
| records/ | the configuration of the records that CI does not run |
| yucan/ | measurements and command benches: trim, kick (with the stability margin), function, negres, crossing, roundoff |
| tests/ | pytest tests, their inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
