* SERIES RLC NOTCH ACROSS THE LINE
vline rfin rfout dc 0
lnotch rfin tap 10n
cnotch tap loss 0.3747085p
rnotch loss 0 5
