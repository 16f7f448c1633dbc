Written from build/signoff/yucan/spec/table.md of one whole `signoff run signoff/yucan.toml` in `bash .ci/run` on a fresh clone of commit 34d617b (extracted core with the schematic coils and board, four locked corners and five mismatch samples at tt; the model and the control logic's benches). That run ended SIGNOFF FAIL on its faults check, because the Cb-step fault was no longer caught and was not yet listed; the rows below are its spec check.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, WLAN mode, after the Vtune and code trim | at least 10 | 15.187 | dB | ss_hot | 15.187 | 19.579 | met |
| S21 at 2.6 GHz, WiMAX mode, after the Vtune and code trim | at least 10 | 20.985 | dB | ss_hot | 20.985 | 26.276 | met |
| S21 at 2.45 GHz minus S21 at 2.6 GHz, WLAN mode | at least 10 | 13.688 | dB | ss_hot | 13.688 | 30.261 | met |
| S21 at 2.6 GHz minus S21 at 2.45 GHz, WiMAX mode | at least 10 | 18.425 | dB | ss_hot | 18.425 | 29.613 | met |
| noise figure at 2.45 GHz from .noise, source at 290 K | at most 5.5 | 3.254 | dB | ss_hot | 1.9341 | 3.254 | met |
| noise figure at 2.6 GHz from .noise, source at 290 K | at most 5.5 | 3.5131 | dB | ss_hot | 2.3215 | 3.5131 | met |
| worst S11 from 2.4 to 2.5 GHz | at most -8 | -12.621 | dB | ss_hot | -16.326 | -12.621 | met |
| worst S11 from 2.5 to 2.7 GHz | at most -8 | -10.401 | dB | ff_cold | -14.63 | -10.401 | met |
| least Rollett K from 1 to 6 GHz, one value for each code, WLAN mode; K must exceed 1 | at least 1 | 27.286 |  | ff_cold | 27.286 | 92.896 | met |
| least Rollett K from 1 to 6 GHz, one value for each code, WiMAX mode; K must exceed 1 | at least 1 | 4.9014 |  | ff_cold | 4.9014 | 101.58 | met |
| peak output ringing 200 ns after a 100 ps, 1 mA kick into the notch node, no RF input, tail 20% above code 3, WLAN mode | at most 1 | 1.6678e-08 | mV | ff_cold | 7.9738e-10 | 1.6678e-08 | met |
| as ring_wlan, WiMAX mode | at most 1 | 0.0039527 | mV | ff_cold | 1.6562e-09 | 0.0039527 | met |
| supply power at code 3, each band, from a transient | at most 28 | 22.218 | mW | tt | 22.218 | 22.218 | met |
| two equal tones, passed and rejected band centres, through the whole circuit in a transient: passed over rejected output, each band | at least 10 | 12.206 | dB | tt | 12.206 | 21.601 | met |
| as function_typical, at every corner | at least 10 | 8.5054 | dB | ss_hot | 8.5054 | 22.446 | missed |
| rejection_wlan over fixed-seed mismatch samples at typical | at least 10 | 19.043 | dB | tt sample 1 | 19.043 | 21.927 | met |
| rejection_wimax over fixed-seed mismatch samples at typical | at least 10 | 28.434 | dB | tt sample 1 | 28.434 | 30.36 | met |
| ring_wlan over fixed-seed mismatch samples at typical | at most 1 | 4.3309e-10 | mV | tt sample 5 | 2.2173e-10 | 4.3309e-10 | met |
| ring_wimax over fixed-seed mismatch samples at typical | at most 1 | 4.9034e-05 | mV | tt sample 5 | 4.3065e-10 | 4.9034e-05 | met |
| absolute difference of the Verilog-A model's rejection from the transistors', WLAN mode | at most 1.5 | 1.4674 | dB | ff_cold | 0.53649 | 1.4674 | met |
| absolute difference of the Verilog-A model's rejection from the transistors', WiMAX mode | at most 1.5 | 0.86052 | dB | tt | 0.33146 | 0.86052 | met |
| failed checks, any unknown output after reset included | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners | at least 0 | 5.1355 | ns | tt | 5.1355 | 5.1355 | met |
| worst hold slack over the slow and fast corners | at least 0 | 0.2558 | ns | tt | 0.2558 | 0.2558 | met |
| detailed-routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| stretch: rejection at typical, WLAN mode | at least 15 | 20.237 | dB | tt | 20.237 | 20.237 | met (stretch) |
| stretch: rejection at typical, WiMAX mode | at least 15 | 29.376 | dB | tt | 29.376 | 29.376 | met (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.45 GHz, WLAN mode | at least -10 | -1.986 | dBm | ff_cold | -1.986 | 5.1809 | met (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.6 GHz, WiMAX mode | at least -10 | -0.68886 | dBm | ff_cold | -0.68886 | 2.0558 | met (stretch) |
| least net notch-node conductance at resonance, every code with the tail 20% high, VTUNE 0 to VDD, WLAN mode | at least 0.3 | 3.1784 | mS | ff_cold | 3.1784 | 4.2347 | met |
| as margin_wlan, WiMAX mode | at least 0.3 | 0.40541 | mS | ff_cold | 0.40541 | 1.2963 | met |
