# Model input without its degeneration

The first cut of the Verilog-A model took the input as a series R, L and C fitted to Zin, with the drain
current driven by the voltage across that C. Its rejection agreed with the transistors within 0.25 dB at
the four locked corners (signoff sim of the model bench on the extracted core), so the linear part was
sound. Its large-signal part was not. A single-tone sweep on the model at tt (WLAN, code 3, VTUNE 0.25 V)
showed the gain rising by 2.2 dB up to about -4 dBm and then running away to +55 dB at +5 dBm.

## Cause

The input pair sits near moderate inversion (2.7 mA in 290 um), so its DC transfer has large square and
cube terms of the same sign: a2/a1 = 4.2 /V and a3/a1 = 4.3 /V^2 over +-0.15 V of the gate at tt. In the
circuit the drain current flows back through Ls, which turns part of the square term into a compressive
cube and keeps the swing on Cgs small. The first model had no Ls, so the expansive cube acted alone.

## Fix

The model now holds the textbook stage: the gate path (R, Lg and the blocking capacitor), Cgs, Ls with its
loss, and a drain current gm (v + a2 v^2 + a3 v^3) of the gate-source voltage that returns through Ls. The
block bench reads v(gate) and v(source) of the extracted core, so Cgs, Ls and gm come from the RF drive
(Ls 0.50 nH and gm 37 mS at tt, against the 0.5 nH coil), and a2 and a3 from the DC sweep of the gate.
Rejection still agrees within 0.3 dB at tt, and the same sweep compresses by 1 dB at +0.7 dBm after a
0.9 dB rise. A cubic polynomial still diverges far above that point, so the model is meant for figures up
to about its 1 dB compression point.
