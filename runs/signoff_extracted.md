Written from build/signoff/yucan/spec/table.md of one whole `signoff run signoff/yucan.toml` on commit 9237879 (extracted core with the schematic coils and board, four locked corners and five mismatch samples at tt).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, WLAN mode, after the Vtune and code trim | at least 10 | 14.771 | dB | ss_hot | 14.771 | 18.834 | met |
| S21 at 2.6 GHz, WiMAX mode, after the Vtune and code trim | at least 10 | 18.771 | dB | tt | 18.771 | 20.643 | met |
| S21 at 2.45 GHz minus S21 at 2.6 GHz, WLAN mode | at least 10 | 6.4186 | dB | ff_cold | 6.4186 | 9.8283 | missed |
| S21 at 2.6 GHz minus S21 at 2.45 GHz, WiMAX mode | at least 10 | 18.026 | dB | ff_cold | 18.026 | 22.331 | met |
| noise figure at 2.45 GHz from .noise, source at 290 K | at most 5.5 | 3.1111 | dB | ss_hot | 1.843 | 3.1111 | met |
| noise figure at 2.6 GHz from .noise, source at 290 K | at most 5.5 | 3.7456 | dB | ss_hot | 2.3285 | 3.7456 | met |
| worst S11 from 2.4 to 2.5 GHz | at most -8 | -12.379 | dB | ss_hot | -17.391 | -12.379 | met |
| worst S11 from 2.5 to 2.7 GHz | at most -8 | -13.644 | dB | ss_hot | -14.864 | -13.644 | met |
| least Rollett K from 1 to 6 GHz, one value for each code, WLAN mode; K must exceed 1 | at least 1 | 30.787 |  | ff_cold | 30.787 | 77.068 | met |
| least Rollett K from 1 to 6 GHz, one value for each code, WiMAX mode; K must exceed 1 | at least 1 | 16.003 |  | ss_cold | 16.003 | 95.73 | met |
| peak output ringing 200 ns after a 100 ps, 1 mA kick into the notch node, no RF input, tail 20% above code 3, WLAN mode | at most 1 | 0.1942 | mV | ss_cold | 5.8714e-10 | 0.1942 | met |
| as ring_wlan, WiMAX mode | at most 1 | 6.7004e-08 | mV | tt | 1.1735e-09 | 6.7004e-08 | met |
| supply power at code 3, each band, from a transient | at most 28 | 21.954 | mW | tt | 21.954 | 21.954 | met |
| two equal tones, passed and rejected band centres, through the whole circuit in a transient: passed over rejected output, each band | at least 10 | 7.3865 | dB | tt | 7.3865 | 19.794 | missed |
| as function_typical, at every corner | at least 10 | 6.2583 | dB | ff_cold | 6.2583 | 20.991 | missed |
| rejection_wlan over fixed-seed mismatch samples at typical | at least 10 | 7.3719 | dB | tt sample 2 | 7.3719 | 7.4537 | missed |
| rejection_wimax over fixed-seed mismatch samples at typical | at least 10 | 20.358 | dB | tt sample 5 | 20.358 | 20.414 | met |
| ring_wlan over fixed-seed mismatch samples at typical | at most 1 | 1.5051e-07 | mV | tt sample 2 | 3.5562e-10 | 1.5051e-07 | met |
| ring_wimax over fixed-seed mismatch samples at typical | at most 1 | 1.3211e-07 | mV | tt sample 2 | 5.5156e-10 | 1.3211e-07 | met |
| absolute difference of the Verilog-A model's rejection from the transistors', WLAN mode | at most 1.5 |  | dB |  |  |  | not measured |
| absolute difference of the Verilog-A model's rejection from the transistors', WiMAX mode | at most 1.5 |  | dB |  |  |  | not measured |
| failed checks, any unknown output after reset included | at most 0 |  |  |  |  |  | not measured |
| worst setup slack over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| detailed-routing violations | at most 0 |  |  |  |  |  | not measured |
| stretch: rejection at typical, WLAN mode | at least 15 | 7.4392 | dB | tt | 7.4392 | 7.4392 | missed (stretch) |
| stretch: rejection at typical, WiMAX mode | at least 15 | 20.38 | dB | tt | 20.38 | 20.38 | met (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.45 GHz, WLAN mode | at least -10 |  | dBm |  |  |  | not measured (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.6 GHz, WiMAX mode | at least -10 |  | dBm |  |  |  | not measured (stretch) |
