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
                                                                        notch node ── L2 (to VRF)
                                                                            │  C2 (gate oxide), C2 step (WLAN), varactors (VTUNE)
                                                                            └─ NR cell: lvt device, Ca, Cb (gate oxide) + step (WLAN),
                                                                               tail of 25 + 10 CODE0 + 20 CODE1 units, QEN
```

The core (cells/yucan_core.spice) holds every transistor, varactor, resistor and MIM capacitor. Ld and L2
return to VRF, an on-chip RF ground (60 pF to VSS, 30 ohm from VDD), so the supply impedance of the tile does not
move the notch. The five coils
are lumped models outside the core (cells/yucan.spice), an ideal L in series with 2*pi*2.5 GHz*L/8, so their Q
is 8 at 2.5 GHz at every corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm antenna port, AC-coupled |
| RFOUT | output | drives 50 ohm in parallel with the mixer's 0.5 pF, AC-coupled |
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V); the benches feed it through 0.5 nH, and 0 to 1 nH was run at tt |
| IREF | input | 100 uA drawn out of the pin into a pfet_01v8 diode |
| VTUNE | input | notch varactors, 0 to VDD, filtered on chip |
| BAND | input | 0 = WLAN (passes 2.4 to 2.5 GHz, rejects 2.6 GHz), 1 = WiMAX (passes 2.5 to 2.7 GHz, rejects 2.45 GHz) |
| CODE1, CODE0 | input | NR tail of 25 + 10 CODE0 + 20 CODE1 units of IREF (2.8 to 5.6 mA at tt) |
| QEN | input | 1 turns the NR tail on, 0 turns it fully off |

## Results at the typical corner

From `make tt` (signoff sim at tt, 1.8 V, 27 C), run on the schematic with estimated wire loads; no layout has
been extracted yet. The trim chose code 2 at VTUNE = 1.0 V (WLAN) and code 1 at 1.05 V (WiMAX).

| Figure | Specification | WLAN | WiMAX |
|---|---|---|---|
| S21 at the passed centre | at least 10 dB | 18.0 dB | 19.0 dB |
| Rejection | at least 10 dB (15 dB stretch) | 14.7 dB | 17.9 dB |
| NF at the passed centre | at most 5.5 dB | 2.41 dB | 2.98 dB |
| Worst S11 over the passed band | at most -8 dB | -15.7 dB | -15.0 dB |
| Least Rollett K, 1 to 6 GHz, every code | above 1 | 41 | 20 |
| Ringing 200 ns after the kick (17 cases) | below 1 mV | 1.0e-8 mV | 5.5e-9 mV |
| Two-tone selectivity (function_typical) | at least 10 dB | 14.2 dB | 17.5 dB |
| Supply power at code 3 | at most 28 mW | 24.0 mW | 24.0 mW |

## Results over the corners

From the whole `signoff run signoff/yucan.toml` (four locked corners, five mismatch samples at tt), on the
schematic. Every row holds at every corner except WLAN rejection and selectivity at ff_cold.

| Figure | Worst | Where |
|---|---|---|
| S21 at the passed centre | 16.4 dB | ss_hot, WLAN |
| Rejection, WLAN | 7.0 dB (missed) | ff_cold |
| Rejection, WiMAX | 12.7 dB | ff_cold |
| NF | 3.89 dB | ss_hot, WiMAX |
| Worst S11 | -11.5 dB | ff_cold, WiMAX |
| Least Rollett K | 17.6 | ss_cold, WiMAX |
| Ringing after the kick | 0.0037 mV | ss_cold, WLAN |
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
