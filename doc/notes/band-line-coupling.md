# Band lines at RF

## What failed

Every band switch has its gate on BANDB or BANDT: the L1 switches, the Cb, C2 and tank steps on BANDB (about 580 um of gate) and the C1 switch on BANDT. Those lines were driven only by 1 um and 2 um inverters, so at 2.6 GHz they swung with the switch channels. Through the gate capacitance of the on switches, BANDB joined the tank-side nodes (the tank step, la) to the notch-side ones (the C2 step, lb, the Cb step), a path around L1 that lowered the Q of the WLAN zero.

## How it was found

A what-if on the extracted core of commit f451a61 held both band lines at RF ground with ideal capacitors and trimmed again (`signoff sim` of the trim's search at tt). With 10 nF, WLAN rejection went from 15.8 to 20.4 dB and WiMAX from 25.5 to 28.4 dB. With 10.9 pF on BANDB and 3.6 pF on BANDT the gain was the same (20.2 and 29.0 dB).

## Fix

MIM banks of 11 pF on BANDB and 3.6 pF on BANDT (cells/drivers.spice), with the band inverters four times wider for that load. Their edge was not measured on its own; the function bench runs its band change with them at every corner (runs/signoff_extracted.md). Step 7 of runs/window.csv holds the result at the four locked corners. Gate resistors on each switch were not tried: they would leave each gate free to follow its own channel, but the shared line would still need its bank.
