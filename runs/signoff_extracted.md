Written from build/signoff/yucan/spec/table.md of one whole `signoff run signoff/yucan.toml` in `bash .ci/run` on a fresh clone of commit 3c23b74 (extracted core with the schematic coils and board, four locked corners and five mismatch samples at tt; the model and the control logic's benches).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, WLAN mode, after the Vtune and code trim | at least 10 | 14.77 | dB | ss_hot | 14.77 | 18.834 | met |
| S21 at 2.6 GHz, WiMAX mode, after the Vtune and code trim | at least 10 | 18.773 | dB | tt | 18.773 | 20.648 | met |
| S21 at 2.45 GHz minus S21 at 2.6 GHz, WLAN mode | at least 10 | 6.4173 | dB | ff_cold | 6.4173 | 9.8283 | missed |
| S21 at 2.6 GHz minus S21 at 2.45 GHz, WiMAX mode | at least 10 | 18.023 | dB | ff_cold | 18.023 | 22.331 | met |
| noise figure at 2.45 GHz from .noise, source at 290 K | at most 5.5 | 3.1112 | dB | ss_hot | 1.843 | 3.1112 | met |
| noise figure at 2.6 GHz from .noise, source at 290 K | at most 5.5 | 3.7453 | dB | ss_hot | 2.3283 | 3.7453 | met |
| worst S11 from 2.4 to 2.5 GHz | at most -8 | -12.378 | dB | ss_hot | -17.391 | -12.378 | met |
| worst S11 from 2.5 to 2.7 GHz | at most -8 | -13.644 | dB | ss_hot | -14.864 | -13.644 | met |
| least Rollett K from 1 to 6 GHz, one value for each code, WLAN mode; K must exceed 1 | at least 1 | 30.788 |  | ff_cold | 30.788 | 77.07 | met |
| least Rollett K from 1 to 6 GHz, one value for each code, WiMAX mode; K must exceed 1 | at least 1 | 16.009 |  | ss_cold | 16.009 | 95.721 | met |
| peak output ringing 200 ns after a 100 ps, 1 mA kick into the notch node, no RF input, tail 20% above code 3, WLAN mode | at most 1 | 0.19255 | mV | ss_cold | 7.4085e-10 | 0.19255 | met |
| as ring_wlan, WiMAX mode | at most 1 | 1.864e-08 | mV | ff_cold | 1.1749e-09 | 1.864e-08 | met |
| supply power at code 3, each band, from a transient | at most 28 | 21.954 | mW | tt | 21.954 | 21.954 | met |
| two equal tones, passed and rejected band centres, through the whole circuit in a transient: passed over rejected output, each band | at least 10 | 7.3022 | dB | tt | 7.3022 | 18.659 | missed |
| as function_typical, at every corner | at least 10 | 6.1969 | dB | ff_cold | 6.1969 | 18.806 | missed |
| rejection_wlan over fixed-seed mismatch samples at typical | at least 10 | 7.372 | dB | tt sample 2 | 7.372 | 7.4537 | missed |
| rejection_wimax over fixed-seed mismatch samples at typical | at least 10 | 20.357 | dB | tt sample 5 | 20.357 | 20.415 | met |
| ring_wlan over fixed-seed mismatch samples at typical | at most 1 | 2.1128e-08 | mV | tt sample 4 | 3.4796e-10 | 2.1128e-08 | met |
| ring_wimax over fixed-seed mismatch samples at typical | at most 1 | 6.8033e-09 | mV | tt sample 4 | 5.5206e-10 | 6.8033e-09 | met |
| absolute difference of the Verilog-A model's rejection from the transistors', WLAN mode | at most 1.5 | 0.40035 | dB | ss_cold | 0.16023 | 0.40035 | met |
| absolute difference of the Verilog-A model's rejection from the transistors', WiMAX mode | at most 1.5 | 0.34133 | dB | ff_cold | 0.22774 | 0.34133 | met |
| failed checks, any unknown output after reset included | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners | at least 0 | 5.1355 | ns | tt | 5.1355 | 5.1355 | met |
| worst hold slack over the slow and fast corners | at least 0 | 0.2558 | ns | tt | 0.2558 | 0.2558 | met |
| detailed-routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| stretch: rejection at typical, WLAN mode | at least 15 | 7.4391 | dB | tt | 7.4391 | 7.4391 | missed (stretch) |
| stretch: rejection at typical, WiMAX mode | at least 15 | 20.38 | dB | tt | 20.38 | 20.38 | met (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.45 GHz, WLAN mode | at least -10 | -2.2567 | dBm | ff_cold | -2.2567 | 4.9477 | met (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.6 GHz, WiMAX mode | at least -10 | -2.1189 | dBm | ff_cold | -2.1189 | 2.8865 | met (stretch) |
