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

RESULTS_PLACEHOLDER

## Commands

```
make test    # the measurement tests (pytest), the drawn core's own sign-off, and every row on its extraction, as CI runs them
make layout  # build/layout/yucan_core.gds and cells/straps.spice
make tt      # the typical-corner benches on the extracted core (runs/tt_table.md)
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
