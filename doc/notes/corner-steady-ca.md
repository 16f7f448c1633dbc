# Ca that follows the MIM corner

## What failed

The Colpitts cell's largest negative conductance is set by Ca and Cb. Ca was a MIM capacitor (18 um), which moves about 12% with the cap corner, while Cb is gate oxide. On the extracted core the cap-low corner (ff_cold) was then limited by the cell's peak and the cap-high corners (ss_hot, ss_cold) had the least stability margin, so one pair could not serve both.

## Fix

Ca is now gate oxide in strong inversion in series with a MIM bank ten times larger (cells/negres.spice, xca, xcam1 to xcam6, xrca). The nfet's gate sits on the notch node, which rests at VDD through L2, and its channel is held at VSS through 28 kohm of poly, so the oxide sees the whole supply and stays on the flat part of its C-V. The series MIM carries only a tenth of the reactance, so its 12% moves Ca by about 1%. The pair was enlarged at the same time (Ca 0.95 pF, the WLAN Cb step 260 um).

## C-V at the locked corners

Capacitance from the notch node to the NR source at 2.5 GHz, with the source 0.45 V below the notch node. From `signoff sim records/yucan_records.toml ca_cv --schematic --corner tt,ss_hot,ss_cold,ff_cold` (benches/ca_cv.sp, kit devices alone, no wiring).

| Notch node (V) | tt (fF) | ss_hot (fF) | ss_cold (fF) | ff_cold (fF) |
|---|---|---|---|---|
| 1.0 | 907 | 902 | 922 | 912 |
| 1.2 | 927 | 926 | 940 | 928 |
| 1.4 | 937 | 938 | 950 | 936 |
| 1.6 | 944 | 945 | 955 | 941 |
| 1.7 | 946 | 949 | 958 | 944 |
| 1.8 | 949 | 951 | 961 | 945 |
| 1.9 | 951 | 953 | 962 | 948 |

At each corner's own supply (1.8, 1.7, 1.7 and 1.9 V) Ca is 948.7, 948.5, 957.9 and 947.7 fF, a spread of 1.1%. A 22 um MIM of the same typical value gives 981, 1104, 1104 and 866 fF in the same run, a spread of 27%. Below about 1.2 V the oxide leaves strong inversion and Ca falls, but the notch node never rests there.
