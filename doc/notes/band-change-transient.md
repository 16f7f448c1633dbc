# Band-change transient

The function bench runs yucan_ctrl through d_cosim on the extracted core and changes band in the middle of
one transient. Three things went wrong on the way, each seen in signoff sim of the function bench at tt.

## Time reversal in the Icarus shim

With the wrapper at 1 ps ticks, ngspice stepped back by up to 3 ps after the logic had advanced to a clock
edge, and the shim printed "time reversal" errors, which the bench takes as a failed run. The wrapper now
runs on 100 ps ticks, longer than any analog step (10 ps), so a step back stays inside one tick. The pins
then move within one tick of the clock edge, which is of no consequence at 100 MHz.

## Integration step

A first cut used 20 ps steps to pay for the longer run. WLAN selectivity fell from 7.30 dB to 5.28 dB and
WiMAX from 19.68 dB to 18.65 dB. The trapezoidal rule moves a resonance by about (w h)^2/12, which is 23 MHz
at 2.6 GHz for h = 20 ps and 6 MHz for h = 10 ps, and the Q-enhanced notch is narrow enough to feel it. The
bench keeps 10 ps, which agrees with the trim's AC figure within 0.14 dB (7.30 dB against 7.44 dB).

## VTUNE settling

The tile steps VTUNE with the band request, from 0.25 V to 1.175 V at tt. VTF, the varactors' node, sits
behind the VTUNE divider (about 16 kohm) and its 9 pF of MIM, so it settles with about 150 ns. A run to
920 ns, with the request at 125 ns and the tail back at 290 ns, showed WiMAX selectivity of 18.45 dB at
350 ns, 18.68 dB at 400 ns, 19.12 dB at 500 ns and 19.69 dB at 850 ns. That run cost 9 minutes at tt, so the
bench now measures 110 ns after the tail returns (from 375 ns, 18.66 dB at tt in make datasheet) and reports a WiMAX figure
about 1 dB below its settled value. The filter is left as it is, because a band
change is a rare event for the tile and the notch is stable at every VTUNE while VTF moves.
