# YUCAN

YUCAN is a 2.4 to 2.7 GHz receive LNA for a shared WLAN/WiMAX front end in SKY130. An inductively degenerated
cascode drives a tuned load, and a third-order notch on that load passes one band and rejects the adjacent one.
BAND switches the notch between its two forms (pole below zero for WLAN, pole above zero for WiMAX), VTUNE trims
it with MOS varactors, and a Colpitts-type negative-resistance cell cancels most of its coil loss. The largest
negative conductance of that cell is set by its capacitors, not by its tail current, so a tail that drifts high
cannot make the block oscillate. A source follower drives the mixer.

```
                 Cin      Lg                                 Ld (to VDD)
RFIN ──────────||────UUU──┬── M1 ── M2 ──┬─── tank ──────────────── source follower ──||── RFOUT
                          │  (cascode)   │   (BAND step)                             Cout    50 ohm || cmix
                   bias ──┘ 25 kohm      │
                          Ls             ├── WiMAX: C1 ─ switch ─ C1 ──┐
                                         └── WLAN:  Cblk ─ sw ─ L1 ─ sw ─ Cblk ─┤
                                                                        notch node ── L2 (to VDD)
                                                                            │  C2 (gate oxide), C2 step (WLAN), varactors (VTUNE)
                                                                            └─ NR cell: lvt device, Ca, Cb (gate oxide) + step (WLAN),
                                                                               tail of 25 + 10 CODE0 + 20 CODE1 units, QEN
```

The core (cells/yucan_core.spice) holds every transistor, varactor, resistor and MIM capacitor. The five coils
are lumped models outside the core (cells/yucan.spice), an ideal L in series with 2*pi*2.5 GHz*L/8, so their Q
is 8 at 2.5 GHz at every corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm antenna port, AC-coupled |
| RFOUT | output | drives 50 ohm in parallel with the mixer's 0.5 pF, AC-coupled |
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V); up to 0.5 nH of supply inductance |
| IREF | input | 100 uA drawn out of the pin into a pfet_01v8 diode |
| VTUNE | input | notch varactors, 0 to VDD, filtered on chip |
| BAND | input | 0 = WLAN (passes 2.4 to 2.5 GHz, rejects 2.6 GHz), 1 = WiMAX (passes 2.5 to 2.7 GHz, rejects 2.45 GHz) |
| CODE1, CODE0 | input | NR tail of 25 + 10 CODE0 + 20 CODE1 units of IREF (2.8 to 5.6 mA at tt) |
| QEN | input | 1 turns the NR tail on, 0 turns it fully off |

## Results at the typical corner

From `make tt` (signoff sim at tt, 1.8 V, 27 C), run on the schematic with estimated wire loads; no layout has
been extracted yet. The trim chose code 1 at VTUNE = 1.15 V (WLAN) and code 1 at 1.125 V (WiMAX).

| Figure | Specification | WLAN | WiMAX |
|---|---|---|---|
| S21 at the passed centre | at least 10 dB | 18.1 dB | 18.9 dB |
| Rejection | at least 10 dB (15 dB stretch) | 12.7 dB | 16.8 dB |
| NF at the passed centre | at most 5.5 dB | 2.43 dB | 3.09 dB |
| Worst S11 over the passed band | at most -8 dB | -15.6 dB | -14.8 dB |
| Least Rollett K, 1 to 6 GHz, every code | above 1 | 32 | 15 |
| Ringing 200 ns after the kick (17 cases) | below 1 mV | 1.5e-10 mV | 1.4e-10 mV |
| Two-tone selectivity (function_typical) | at least 10 dB | 11.4 dB | 16.5 dB |
| Supply power at code 3 | at most 28 mW | 24.2 mW | 24.2 mW |

## Results over the corners

From the whole `signoff run signoff/yucan.toml` (four locked corners, five mismatch samples at tt), on the
schematic. Every row holds at every corner except WLAN rejection and selectivity at ff_cold.

| Figure | Worst | Where |
|---|---|---|
| S21 at the passed centre | 16.6 dB | ss_hot, WLAN |
| Rejection, WLAN | 7.1 dB (missed) | ff_cold |
| Rejection, WiMAX | 12.2 dB | ff_cold |
| NF | 4.01 dB | ss_hot, WiMAX |
| Worst S11 | -11.3 dB | ff_cold, WiMAX |
| Least Rollett K | 5.96 | ss_cold, WLAN |
| Ringing after the kick | 0.012 mV | ss_cold, WLAN |
| Two-tone selectivity | 6.6 dB (missed) | ff_cold, WLAN |

## Commands

```
make tt      # the typical-corner benches and the table above (runs/tt_table.md)
make test    # the measurement tests (pytest) and the whole sign-off, as CI runs them
```

`make negres` characterises the negative-resistance cell (runs/negres_tt.csv, doc/negres.png).

## Sign-off

The project needs the `signoff` command, which is installed on the build machines, and ngspice 45 with the
SKY130 kit under $PDK_ROOT. `signoff run signoff/yucan.toml` simulates the benches at the four locked corners
and the mismatch samples and holds each figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: bias, lna, notch, negres, buffer, drivers, wires (estimated wire loads), yucan_core, yucan |
| benches/ | the test board, the power deck and the NR characterisation |
| yucan/ | measurements and command benches: trim, kick, function |
| tests/ | pytest tests, their inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
