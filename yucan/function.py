import math
import os
import sys

from yucan import board, rf, search, spice, trim, waveform
from yucan.bands import BANDS, CENTRE_HZ, other
from yucan.errors import YucanError

# Two tones of 5 mV emf each (-42 dBm available), at the two band centres. 20 ns holds 49 and 52 whole cycles.
TONE_VOLTS = 5e-3
TONES = [
    f"vtone1 rfsrc tonemid dc 0 sin(0 {TONE_VOLTS} {CENTRE_HZ['wlan']:.6g})",
    f"vtone2 tonemid 0 dc 0 sin(0 {TONE_VOLTS} {CENTRE_HZ['wimax']:.6g})",
]
SETTLE_S = 60e-9
WINDOW_S = 20e-9
STEP_S = 5e-12


def tone_commands(band, choice, vdd, output):
    stop = SETTLE_S + WINDOW_S
    return board.pin_commands(band, choice.code, choice.vtune, vdd) + [
        f"tran {STEP_S:.6g} {stop:.6g} {SETTLE_S:.6g} {STEP_S:.6g}",
        "linearize v(rfout)",
        f"wrdata {output} v(rfout)",
        "destroy all",
    ]


def selectivity_db(time, rfout, band):
    """Passed tone over rejected tone at the output, from the last WINDOW_S of the record."""
    keep = time < time[0] + WINDOW_S - STEP_S / 2
    passed = waveform.tone_amplitude(time[keep], rfout[keep], CENTRE_HZ[band])
    rejected = waveform.tone_amplitude(time[keep], rfout[keep], CENTRE_HZ[other(band)])
    if rejected <= 0:
        raise YucanError(f"no rejected tone at the output in {band} mode")
    return float(rf.db(passed / rejected))


def main():
    try:
        setting = trim.setting_from(os.environ)
        choices = search.trim(trim.centre_sweep(setting), setting.vdd)

        commands, outputs = ["save rfout"], []
        for band in BANDS:
            outputs.append(f"tones_{band}.txt")
            commands += tone_commands(band, choices[band], setting.vdd, outputs[-1])
        trim.run_session(setting, "tones", TONES + [board.FAST_SOLVER], commands, outputs)

        figures = []
        for band, output in zip(BANDS, outputs):
            time, (rfout,) = spice.read_wrdata(setting.folder / output, 1, complex_values=False)
            figures.append((band, selectivity_db(time, rfout, band)))
        if not all(math.isfinite(value) for _, value in figures):
            raise YucanError("a selectivity is not a finite number")
    except YucanError as error:
        print(f"yucan.function failed: {error}", file=sys.stderr)
        return 1

    for band, value in figures:
        print(f"{band}: code {choices[band].code}, VTUNE {choices[band].vtune:.3f} V, selectivity {value:.2f} dB")
    for _, value in figures:
        print(f"selectivity_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
