| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, WLAN mode, after the Vtune and code trim | at least 10 | 18.127 | dB | tt | 18.127 | 18.127 | met on the schematic |
| S21 at 2.6 GHz, WiMAX mode, after the Vtune and code trim | at least 10 | 18.868 | dB | tt | 18.868 | 18.868 | met on the schematic |
| S21 at 2.45 GHz minus S21 at 2.6 GHz, WLAN mode | at least 10 | 12.704 | dB | tt | 12.704 | 12.704 | met on the schematic |
| S21 at 2.6 GHz minus S21 at 2.45 GHz, WiMAX mode | at least 10 | 16.81 | dB | tt | 16.81 | 16.81 | met on the schematic |
| noise figure at 2.45 GHz from .noise, source at 290 K | at most 5.5 | 2.4265 | dB | tt | 2.4265 | 2.4265 | met on the schematic |
| noise figure at 2.6 GHz from .noise, source at 290 K | at most 5.5 | 3.0861 | dB | tt | 3.0861 | 3.0861 | met on the schematic |
| worst S11 from 2.4 to 2.5 GHz | at most -8 | -15.64 | dB | tt | -15.64 | -15.64 | met on the schematic |
| worst S11 from 2.5 to 2.7 GHz | at most -8 | -14.756 | dB | tt | -14.756 | -14.756 | met on the schematic |
| least Rollett K from 1 to 6 GHz, one value for each code, WLAN mode; K must exceed 1 | at least 1 | 32.242 |  | tt | 32.242 | 36.086 | met on the schematic |
| least Rollett K from 1 to 6 GHz, one value for each code, WiMAX mode; K must exceed 1 | at least 1 | 15.385 |  | tt | 15.385 | 22.125 | met on the schematic |
| peak output ringing 200 ns after a 100 ps, 1 mA kick into the notch node, no RF input, tail 20% above code 3, WLAN mode | at most 1 | 1.4653e-10 | mV | tt | 1.0072e-10 | 1.4653e-10 | met on the schematic |
| as ring_wlan, WiMAX mode | at most 1 | 1.4301e-10 | mV | tt | 7.8072e-11 | 1.4301e-10 | met on the schematic |
| supply power at code 3, each band, from a transient | at most 28 | 24.168 | mW | tt | 24.168 | 24.168 | met on the schematic |
| two equal tones, passed and rejected band centres, through the whole circuit in a transient: passed over rejected output, each band | at least 10 | 11.447 | dB | tt | 11.447 | 16.535 | met on the schematic |
| as function_typical, at every corner | at least 10 | 11.447 | dB | tt | 11.447 | 16.535 | met on the schematic |
| stretch: rejection at typical, WLAN mode | at least 15 | 12.704 | dB | tt | 12.704 | 12.704 | missed on the schematic (stretch) |
| stretch: rejection at typical, WiMAX mode | at least 15 | 16.81 | dB | tt | 16.81 | 16.81 | met on the schematic (stretch) |
