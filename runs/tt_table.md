| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, WLAN mode, after the Vtune and code trim | at least 10 | 21.906 | dB | tt | 21.906 | 21.906 | met on the schematic |
| S21 at 2.6 GHz, WiMAX mode, after the Vtune and code trim | at least 10 | 21.416 | dB | tt | 21.416 | 21.416 | met on the schematic |
| S21 at 2.45 GHz minus S21 at 2.6 GHz, WLAN mode | at least 10 | 13.822 | dB | tt | 13.822 | 13.822 | met on the schematic |
| S21 at 2.6 GHz minus S21 at 2.45 GHz, WiMAX mode | at least 10 | 14.295 | dB | tt | 14.295 | 14.295 | met on the schematic |
| noise figure at 2.45 GHz from .noise, source at 290 K | at most 5.5 | 2.3735 | dB | tt | 2.3735 | 2.3735 | met on the schematic |
| noise figure at 2.6 GHz from .noise, source at 290 K | at most 5.5 | 2.878 | dB | tt | 2.878 | 2.878 | met on the schematic |
| worst S11 from 2.4 to 2.5 GHz | at most -8 | -14.664 | dB | tt | -14.664 | -14.664 | met on the schematic |
| worst S11 from 2.5 to 2.7 GHz | at most -8 | -8.8033 | dB | tt | -8.8033 | -8.8033 | met on the schematic |
| least Rollett K from 1 to 6 GHz, one value for each code, WLAN mode; K must exceed 1 | at least 1 | 11.08 |  | tt | 11.08 | 11.987 | met on the schematic |
| least Rollett K from 1 to 6 GHz, one value for each code, WiMAX mode; K must exceed 1 | at least 1 | 5.9273 |  | tt | 5.9273 | 9.3472 | met on the schematic |
| peak output ringing 200 ns after a 100 ps, 1 mA kick into the notch node, no RF input, tail 20% above code 3, WLAN mode | at most 1 | 1.6705e-10 | mV | tt | 1.2091e-10 | 1.6705e-10 | met on the schematic |
| as ring_wlan, WiMAX mode | at most 1 | 1.4704e-10 | mV | tt | 1.1174e-10 | 1.4704e-10 | met on the schematic |
| supply power at code 3, each band, from a transient | at most 28 | 24.569 | mW | tt | 24.569 | 24.569 | met on the schematic |
| two equal tones, passed and rejected band centres, through the whole circuit in a transient: passed over rejected output, each band | at least 10 | 13.741 | dB | tt | 13.741 | 14.027 | met on the schematic |
| as function_typical, at every corner | at least 10 | 13.741 | dB | tt | 13.741 | 14.027 | met on the schematic |
| stretch: rejection at typical, WLAN mode | at least 15 | 13.822 | dB | tt | 13.822 | 13.822 | missed on the schematic (stretch) |
| stretch: rejection at typical, WiMAX mode | at least 15 | 14.295 | dB | tt | 14.295 | 14.295 | missed on the schematic (stretch) |
