# Model transient stopped at its first step

## What failed

On the redesigned core the model bench stopped at ss_hot and ss_cold in the whole `signoff run` of commit
217ecf8: the two-tone transient of WiMAX ended with a time step too small at 0.125 ps, on one of OpenVAF's
implicit equations, so neither the model's rejection nor its IIP3 was measured there.

## Cause

The fit of the series branch (fit.series_rlc) takes an inductance whose reactance is under 2% of the
capacitor's as none, and at those corners the WiMAX branch came out as 7 ohm and 0.82 pF with no inductance.
The model keeps the branch current as an unknown of its own for its ddt term, and with a zero coefficient that
unknown had nothing to hold its derivative. The same deck ran with 0.2 nH in the branch.

## Fix

The model bench holds the branch's L/R at 25 ps or more and moves its capacitance so that the reactance at the
middle of the block sweep is unchanged (yucan/model.py, held_branch). The model bench then ran at all four
locked corners (`signoff sim signoff/yucan.toml model --corner tt,ss_hot,ss_cold,ff_cold`), with the worst
rejection error 1.47 dB (WLAN, ff_cold, where the notch is 30 dB deep) against the specification's 1.5 dB.
