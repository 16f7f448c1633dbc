Written from build/signoff/yucan/spec/table.md of one whole `signoff run signoff/yucan.toml` in `bash .ci/run` on a fresh clone of commit bfb5df0 (extracted core of the placement-table layout with the schematic coils and board, four locked corners and five mismatch samples at tt; the model and the control logic's benches). That run ended SIGNOFF FAIL only because the pending row of the function row no longer had a miss under it; every row below is met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, WLAN mode, after the Vtune and code trim | at least 10 | 14.817 | dB | ss_hot | 14.817 | 21.136 | met |
| S21 at 2.6 GHz, WiMAX mode, after the Vtune and code trim | at least 10 | 21.673 | dB | ss_hot | 21.673 | 26.509 | met |
| S21 at 2.45 GHz minus S21 at 2.6 GHz, WLAN mode | at least 10 | 16.061 | dB | ss_hot | 16.061 | 20.878 | met |
| S21 at 2.6 GHz minus S21 at 2.45 GHz, WiMAX mode | at least 10 | 23.494 | dB | ss_hot | 23.494 | 29.147 | met |
| noise figure at 2.45 GHz from .noise, source at 290 K | at most 5.5 | 3.4243 | dB | ss_hot | 1.7843 | 3.4243 | met |
| noise figure at 2.6 GHz from .noise, source at 290 K | at most 5.5 | 3.8577 | dB | ss_hot | 2.0882 | 3.8577 | met |
| worst S11 from 2.4 to 2.5 GHz | at most -8 | -10.065 | dB | ss_hot | -13.528 | -10.065 | met |
| worst S11 from 2.5 to 2.7 GHz | at most -8 | -10.623 | dB | ss_hot | -11.539 | -10.623 | met |
| least Rollett K from 1 to 6 GHz, one value for each code, WLAN mode; K must exceed 1 | at least 1 | 20.841 |  | ff_cold | 20.841 | 79.966 | met |
| least Rollett K from 1 to 6 GHz, one value for each code, WiMAX mode; K must exceed 1 | at least 1 | 5.8127 |  | ff_cold | 5.8127 | 119.71 | met |
| peak output ringing 200 ns after a 100 ps, 1 mA kick into the notch node, no RF input, tail 20% above code 3, WLAN mode | at most 1 | 5.7866e-09 | mV | ff_cold | 9.4778e-10 | 5.7866e-09 | met |
| as ring_wlan, WiMAX mode | at most 1 | 0.0078844 | mV | ff_cold | 1.024e-09 | 0.0078844 | met |
| supply power at code 3, each band, from a transient | at most 28 | 21.335 | mW | tt | 21.335 | 21.335 | met |
| two equal tones, passed and rejected band centres, through the whole circuit in a transient: passed over rejected output, each band | at least 10 | 13.89 | dB | tt | 13.89 | 22.858 | met |
| as function_typical, at every corner | at least 10 | 12.184 | dB | ss_cold | 12.184 | 22.858 | met |
| rejection_wlan over fixed-seed mismatch samples at typical | at least 10 | 19.215 | dB | tt sample 3 | 19.215 | 20.877 | met |
| rejection_wimax over fixed-seed mismatch samples at typical | at least 10 | 27.974 | dB | tt sample 3 | 27.974 | 29.087 | met |
| ring_wlan over fixed-seed mismatch samples at typical | at most 1 | 7.3769e-10 | mV | tt sample 3 | 3.1124e-10 | 7.3769e-10 | met |
| ring_wimax over fixed-seed mismatch samples at typical | at most 1 | 4.1638e-05 | mV | tt sample 5 | 2.7788e-10 | 4.1638e-05 | met |
| absolute difference of the Verilog-A model's rejection from the transistors', WLAN mode | at most 1.5 | 0.7772 | dB | ss_cold | 0.45868 | 0.7772 | met |
| absolute difference of the Verilog-A model's rejection from the transistors', WiMAX mode | at most 1.5 | 0.49851 | dB | ss_cold | 0.33193 | 0.49851 | met |
| failed checks, any unknown output after reset included | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners | at least 0 | 5.1355 | ns | tt | 5.1355 | 5.1355 | met |
| worst hold slack over the slow and fast corners | at least 0 | 0.2535 | ns | tt | 0.2535 | 0.2535 | met |
| detailed-routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| stretch: rejection at typical, WLAN mode | at least 15 | 20.878 | dB | tt | 20.878 | 20.878 | met (stretch) |
| stretch: rejection at typical, WiMAX mode | at least 15 | 29.147 | dB | tt | 29.147 | 29.147 | met (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.45 GHz, WLAN mode | at least -10 | -0.081583 | dBm | ss_cold | -0.081583 | 1.842 | met (stretch) |
| stretch: IIP3 of the model, tones 1 MHz apart at 2.6 GHz, WiMAX mode | at least -10 | -0.31585 | dBm | ff_cold | -0.31585 | 0.98336 | met (stretch) |
| least net notch-node conductance at resonance, every code with the tail 20% high, VTUNE 0 to VDD, WLAN mode | at least 0.3 | 2.4537 | mS | ff_cold | 2.4537 | 3.0888 | met |
| as margin_wlan, WiMAX mode | at least 0.3 | 0.35734 | mS | ff_cold | 0.35734 | 1.0522 | met |
