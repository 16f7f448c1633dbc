Written from build/signoff/yucan/spec/table.md of one whole `signoff run signoff/yucan.toml` on commit 123cbca (schematic with estimated wire loads, four locked corners and five mismatch samples at tt).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, WLAN mode, after the Vtune and code trim | at least 10 | 17.262 | dB | ss_hot | 17.262 | 20.38 | met on the schematic |
| S21 at 2.6 GHz, WiMAX mode, after the Vtune and code trim | at least 10 | 20.807 | dB | tt | 20.807 | 22.902 | met on the schematic |
| S21 at 2.45 GHz minus S21 at 2.6 GHz, WLAN mode | at least 10 | 15.818 | dB | ff_cold | 15.818 | 34.665 | met on the schematic |
| S21 at 2.6 GHz minus S21 at 2.45 GHz, WiMAX mode | at least 10 | 13.934 | dB | ff_cold | 13.934 | 25.538 | met on the schematic |
| noise figure at 2.45 GHz from .noise, source at 290 K | at most 5.5 | 3.0127 | dB | ss_hot | 1.8296 | 3.0127 | met on the schematic |
| noise figure at 2.6 GHz from .noise, source at 290 K | at most 5.5 | 3.4596 | dB | ss_hot | 2.0305 | 3.4596 | met on the schematic |
| worst S11 from 2.4 to 2.5 GHz | at most -8 | -14.546 | dB | ss_hot | -19.48 | -14.546 | met on the schematic |
| worst S11 from 2.5 to 2.7 GHz | at most -8 | -13.262 | dB | ff_cold | -16.873 | -13.262 | met on the schematic |
| least Rollett K from 1 to 6 GHz, one value for each code, WLAN mode; K must exceed 1 | at least 1 | 30.072 |  | ff_cold | 30.072 | 109.98 | met on the schematic |
| least Rollett K from 1 to 6 GHz, one value for each code, WiMAX mode; K must exceed 1 | at least 1 | 16.363 |  | ss_cold | 16.363 | 78.874 | met on the schematic |
| peak output ringing 200 ns after a 100 ps, 1 mA kick into the notch node, no RF input, tail 20% above code 3, WLAN mode | at most 1 | 1.2131e-09 | mV | ss_cold | 4.0042e-10 | 1.2131e-09 | met on the schematic |
| as ring_wlan, WiMAX mode | at most 1 | 6.8478e-10 | mV | ss_hot | 6.7793e-11 | 6.8478e-10 | met on the schematic |
| supply power at code 3, each band, from a transient | at most 28 | 22.985 | mW | tt | 22.985 | 22.985 | met on the schematic |
| two equal tones, passed and rejected band centres, through the whole circuit in a transient: passed over rejected output, each band | at least 10 | 18.935 | dB | tt | 18.935 | 19.142 | met on the schematic |
| as function_typical, at every corner | at least 10 | 14.017 | dB | ff_cold | 14.017 | 23.251 | met on the schematic |
| rejection_wlan over fixed-seed mismatch samples at typical | at least 10 | 19.418 | dB | tt sample 5 | 19.418 | 20.203 | met on the schematic |
| rejection_wimax over fixed-seed mismatch samples at typical | at least 10 | 18.807 | dB | tt sample 1 | 18.807 | 18.974 | met on the schematic |
| ring_wlan over fixed-seed mismatch samples at typical | at most 1 | 1.2107e-09 | mV | tt sample 1 | 3.0103e-10 | 1.2107e-09 | met on the schematic |
| ring_wimax over fixed-seed mismatch samples at typical | at most 1 | 2.6691e-10 | mV | tt sample 2 | 8.2197e-11 | 2.6691e-10 | met on the schematic |
| absolute difference of the Verilog-A model's rejection from the transistors', WLAN mode | at most 1.5 |  | dB |  |  |  | not measured |
| absolute difference of the Verilog-A model's rejection from the transistors', WiMAX mode | at most 1.5 |  | dB |  |  |  | not measured |
| failed checks, any unknown output after reset included | at most 0 |  |  |  |  |  | not measured |
| worst setup slack over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| detailed-routing violations | at most 0 |  |  |  |  |  | not measured |
| stretch: rejection at typical, WLAN mode | at least 15 | 19.935 | dB | tt | 19.935 | 19.935 | met on the schematic (stretch) |
| stretch: rejection at typical, WiMAX mode | at least 15 | 18.889 | dB | tt | 18.889 | 18.889 | met on the schematic (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.45 GHz, WLAN mode | at least -10 |  | dBm |  |  |  | not measured (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.6 GHz, WiMAX mode | at least -10 |  | dBm |  |  |  | not measured (stretch) |
