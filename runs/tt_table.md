Written by make tt (signoff sim at tt, schematic with estimated wire loads).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, WLAN mode, after the Vtune and code trim | at least 10 | 18.032 | dB | tt | 18.032 | 18.032 | met on the schematic |
| S21 at 2.6 GHz, WiMAX mode, after the Vtune and code trim | at least 10 | 18.986 | dB | tt | 18.986 | 18.986 | met on the schematic |
| S21 at 2.45 GHz minus S21 at 2.6 GHz, WLAN mode | at least 10 | 14.691 | dB | tt | 14.691 | 14.691 | met on the schematic |
| S21 at 2.6 GHz minus S21 at 2.45 GHz, WiMAX mode | at least 10 | 17.855 | dB | tt | 17.855 | 17.855 | met on the schematic |
| noise figure at 2.45 GHz from .noise, source at 290 K | at most 5.5 | 2.409 | dB | tt | 2.409 | 2.409 | met on the schematic |
| noise figure at 2.6 GHz from .noise, source at 290 K | at most 5.5 | 2.9844 | dB | tt | 2.9844 | 2.9844 | met on the schematic |
| worst S11 from 2.4 to 2.5 GHz | at most -8 | -15.733 | dB | tt | -15.733 | -15.733 | met on the schematic |
| worst S11 from 2.5 to 2.7 GHz | at most -8 | -15.018 | dB | tt | -15.018 | -15.018 | met on the schematic |
| least Rollett K from 1 to 6 GHz, one value for each code, WLAN mode; K must exceed 1 | at least 1 | 41.311 |  | tt | 41.311 | 48.167 | met on the schematic |
| least Rollett K from 1 to 6 GHz, one value for each code, WiMAX mode; K must exceed 1 | at least 1 | 19.773 |  | tt | 19.773 | 29.212 | met on the schematic |
| peak output ringing 200 ns after a 100 ps, 1 mA kick into the notch node, no RF input, tail 20% above code 3, WLAN mode | at most 1 | 9.8895e-09 | mV | tt | 9.539e-09 | 9.8895e-09 | met on the schematic |
| as ring_wlan, WiMAX mode | at most 1 | 5.4929e-09 | mV | tt | 5.307e-09 | 5.4929e-09 | met on the schematic |
| supply power at code 3, each band, from a transient | at most 28 | 24.037 | mW | tt | 24.037 | 24.037 | met on the schematic |
| two equal tones, passed and rejected band centres, through the whole circuit in a transient: passed over rejected output, each band | at least 10 | 14.233 | dB | tt | 14.233 | 17.503 | met on the schematic |
| as function_typical, at every corner | at least 10 | 14.233 | dB | tt | 14.233 | 17.503 | met on the schematic |
| stretch: rejection at typical, WLAN mode | at least 15 | 14.691 | dB | tt | 14.691 | 14.691 | missed on the schematic (stretch) |
| stretch: rejection at typical, WiMAX mode | at least 15 | 17.855 | dB | tt | 17.855 | 17.855 | met on the schematic (stretch) |
