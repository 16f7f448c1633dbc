# Varactor wired drain to gate

## What failed

VTUNE moved neither the notch nor the tank: S21 at both band centres was the same to 0.1 dB from 0 V to 1.8 V.

## Cause

The nfet_01v8 varactor was written with the notch node on its drain and the VTUNE node on its gate. The device then only saw its overlap capacitance change with VTUNE.

## Fix

The gate is on the notch node and both source and drain are on the filtered VTUNE node. Its capacitance now falls from 1.3 pF to 0.4 pF as VTUNE rises from 0.6 V to 1.5 V.
