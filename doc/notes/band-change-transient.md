# Band-change transient

The function bench runs yucan_ctrl through d_cosim on the extracted core. It measures WLAN in one transient
and changes band in the middle of a second one, which starts with VTUNE already at the WiMAX value. Three
things went wrong on the way, each seen in signoff sim of the function bench.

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

The tile steps VTUNE from the WLAN trim to the WiMAX trim, 0.25 V to 1.175 V at tt. VTF, the varactors' node,
sits behind the VTUNE divider and its 9 pF of MIM, and the varactors add to that. We saved
v(xdut.xcore.vtf) in signoff sim of the function bench at faa726f, extended to 1.5 us (760 ns at ff_cold), with the request
and the VTUNE step at 100 ns and the tail back at 265 ns (extracted core). An exponential fitted from 130 ns
after the step on stays within 2 mV of the 20 ns means of VTF.

| Corner | VTUNE (V) | VTF step (mV) | Time constant (ns) | VTF error 275 ns after the step (mV) | Within 6 mV after |
|---|---|---|---|---|---|
| tt | 0.25 to 1.175 | +233 | 221 | 65 | 0.8 us |
| ss_cold | 0.35 to 1.00 | +166 | 273 | 58 | 0.9 us |
| ff_cold | 0.95 to 0.75 | -47 | 116 | 5 | 0.3 us |

The WiMAX selectivity follows VTF. The earlier bench read it from 375 ns, 110 ns after the tail returns,
and gave 18.66 dB at tt and 18.81 dB at ss_cold. In the 1.5 us runs the 20 ns window from 1.47 us gave
19.75 dB and 20.80 dB. At ff_cold the figure stays at 17.2 dB throughout, because VTF moves little there.

Waiting for VTF inside one transient costs about 1 us at 10 ps steps, 2.5 times the earlier run. The tile
may set VTUNE for a new band ahead of its request, so the bench now runs two transients, each from its own
operating point:

- WLAN: the reset is released at 10 ns, the tail comes on at 15 ns, and the window runs from 115 to 135 ns.
- Band change: VTUNE is at the WiMAX value from the start, the request comes at 20 ns with the WLAN tail on,
  the logic drops the tail at 25 ns, flips BAND at 105 ns and brings the tail back at 185 ns, and the
  window runs from 285 to 305 ns.

Each window started 55 ns after the tail came on in the runs below, on the core of commit faa726f. In the WLAN run a window from 65 ns instead of 70 ns
read 0.005 dB lower at ss_cold. After the band change the WiMAX figure wobbles by about 0.02 dB with a
20 ns period and creeps up by 0.03 dB between 240 and 400 ns (tt, band-change run extended to 440 ns), so
the bench reads it 0.07 dB (tt) and 0.12 dB (ss_cold) below the 1.5 us values.

| signoff sim of this bench, extracted core | WLAN (dB) | WiMAX (dB) | Time points | Wall time |
|---|---|---|---|---|
| tt | 7.30 | 19.68 | 35072 | 2.4 min |
| ss_hot | 7.47 | 18.02 | 35083 | 2.4 min |
| ss_cold | 8.39 | 20.68 | 35074 | 3.2 min |
| ff_cold | 6.20 | 17.17 | 35074 | 2.7 min |

Each was run with `-j 1` at a load average of 2 to 4 on the 8-core machine, tt and ss_cold one after the
other and ss_hot beside ff_cold. Side by side at a load average of about 8, tt took 3.9 min and ss_cold
4.3 min. The earlier bench took 39557 points and 2.8 min at tt with the machine nearly idle, and its WiMAX
figure at ss_hot was 17.5 dB in the datasheet run (fresh clone of 3c23b74).

## The deeper notch

On the redesigned core (step 7 of runs/window.csv) the notch is deep and narrow, and the transient reads less
than the trim's AC figure. In the whole `signoff run signoff/yucan.toml` on the working tree of commit 217ecf8
the WLAN selectivity was 11.23 dB at tt, 7.69 dB at ss_hot, 9.99 dB at ss_cold and 12.53 dB at ff_cold, against
a trimmed rejection of 20.24, 13.69, 15.44 and 30.26 dB. Two causes were tried, each with `signoff sim` of this
bench at tt and ss_hot:

| Change | WLAN at tt (dB) | WLAN at ss_hot (dB) | Time points |
|---|---|---|---|
| none (55 ns wait, 10 ps) | 11.23 | 7.69 | 35074 |
| 5 ps steps | 12.66 | 8.63 | 70066 |
| 300 ns wait | 13.05 | 9.22 | 84722 |

The tail settles to 1% in 64 to 85 ns (`make qen`, runs/qen_settling.csv), so a 55 ns wait read the notch
before its cancellation had settled, and the trapezoidal rule at 10 ps moves the notch by about 6 MHz, which a
deep notch feels. The bench now waits 100 ns, past the slowest settling, and keeps 10 ps, since 5 ps doubles the
run. The rest of the gap to the AC figure was not found, and the function row stays short at the ss corners.
