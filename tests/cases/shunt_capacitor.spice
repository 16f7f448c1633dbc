vline rfin rfout dc 0
cshunt rfin 0 1p
