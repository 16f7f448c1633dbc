# WLAN rejection set by round-off

## What failed

With the L1 branch switches on, WLAN rejection at tt moved with the sign of a 1 pA probe current into the branch: 14.86 dB with +1 pA and 14.59 dB with -1 pA at code 2 and VTUNE 1.15 V (0.27 dB), and 10.72 dB against 10.64 dB at ff_cold. Without a probe the sign came from solver round-off.

## Cause

Both ends of the branch were held at VSS through poly, so the on switches sat at exactly zero drain-source voltage, with node voltages of a few picovolts whose sign followed round-off. The sign picks which end BSIM4 treats as the source. The kit's models use xpart = 0, which gives 40% of the channel charge to the drain and 60% to the source, so the AC stamp of each switch changed when the sign flipped. Holding the branch at 0.1 V alone moved the junction capacitance off its zero-bias step but left 0.2 dB, because the mode still flipped.

## Fix

Each series branch is held at 0.1 V (a divider from VDD in the notch cell) at one end and at VSS at the other, so a few microamperes flow through the on switches and set the sign of their drain-source voltage. The same probe run then agrees to better than 1e-6 dB at tt and ff_cold. `make roundoff` keeps the record (runs/roundoff.csv).
