# Model compression against the extracted core

## What failed

The Verilog-A model compressed 22.5 to 36.8 dB later than the extracted core. `make compression` at the
four locked corners, with the model of commit 99a77e9, put the transistors' 1 dB point of one tone at the
passed centre at -24.9 to -31.8 dBm in WLAN and -42.8 to -46.0 dBm in WiMAX, and the model's between -10.0
and -0.3 dBm (runs/compression.csv as committed in de28359). The model's IIP3, from two -30 dBm tones, was
-0.3 to +1.8 dBm, so it met the stretch row of -10 dBm on a model that did not describe the circuit.

## Cause

The model's notch node carried a fixed conductance, and its only nonlinearities were the cubes of the input
pair and the follower, fitted from DC sweeps. On transistors the NR cell's tail holds its mean current, so
the cell's negative conductance falls as the notch node swings, and the capacitance of the cell and the
varactors rises with it. The deep notch and the WiMAX passband, which rides on the Q-enhanced pole, are the
small difference of conductances about ten times larger, so a few per cent of compression in the cell moves
the gain by a dB. The model bench's swing session at tt (current into the notch node of the extracted core)
finds the node's conductance up by about 0.9 mS and its susceptance by about 1.4 mS at a swing of 150 mV. A
held-out run with current into the tank at tt moved the tank's admittance by under 0.2 mS at 300 mV, so the
tank stays linear in the model.

No bench compared the model with the transistors in large signal. The model bench and `make linearity` ran
compression and IIP3 on the model alone.

## Fix

- The model bench drives the notch node with a tone of current at the passed centre at six levels, four
  aimed at 5 to 200 mV by the node's small-signal impedance and two at 0.3 and 0.45 V by the impedance that
  the fourth found. It takes the node's shunt admittance from the drive and the branch current from the
  tank, and fits Y(A) = Y0 + (gs1 + j w cs1) A^2 + (gs2 + j w cs2) A^4 + (gs3 + j w cs3) A^6.
- model/yucan.va adds that change to the notch node's G and C, with A^2 taken as twice the node's
  mean-square voltage over 2 ns and held at the largest amplitude of the fit.
- gm is now the value for which the model's own input stage gives the transistors' drain current for each
  volt of source emf over the passed band. Drain over the pair's own vgs had left the model's gain from RFIN
  0.7 dB (WLAN) and 1.2 dB (WiMAX) low at tt, because the tuned load feeds back through Cgd.
- The follower's cube b3 comes from its gain at RF against the tank's swing in the same transients, where its
  sink holds the mean current (0.1 dB down at 200 mV of tank at ss_hot in a held-out run). A DC shift of the
  tank had given -0.013 /V^2, and the model's WLAN 1 dB point sat 1.2 to 1.3 dB late at the ss corners in
  `make compression` on the model of commit 066d23a, which was not kept as a record.
- The model's IIP3 comes from two tones 20 dB under its own 1 dB point. At -30 dBm the WiMAX tones were
  13 dB past it.
- A model tone starts 100 ps into the run, because from t = 0 the model's transient stopped at its first step
  at some amplitudes (WLAN at -53 dBm at tt).

`make compression` on the model of commit 752ed4b puts the model's 1 dB point 0.01 to 0.89 dB above the
extracted core's at the four locked corners, most at ss_cold in WLAN, with the small-signal gains within
0.25 dB (runs/compression.csv). Its IIP3 is -22.9 to -15.4 dBm (WLAN) and -40.5 to -35.1 dBm (WiMAX), under the
stretch row of -10 dBm, and stands in signoff/pending. The law leaves the small-signal response as it was,
and the new gm moves the shape of the input match only through the degeneration, so the model's rejection
error moved by under 0.01 dB at tt and by under 0.03 dB at ff_cold (`signoff sim` of the model bench at each:
0.456 and 0.435 dB at tt, 0.515 and 0.408 dB at ff_cold, WLAN and WiMAX).
