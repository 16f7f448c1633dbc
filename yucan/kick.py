import os
import sys

from yucan import board, search, spice, trim, waveform
from yucan.bands import BANDS, CODES
from yucan.errors import YucanError

# The core and its coils are placed here by hand, so that the kick can reach the notch node.
RIG = [
    "vport1 rfsrc 0 dc 0",
    "xcore rfin rfout vdd 0 iref vtune band code1 code0 qen lga gate source tank notch l1a l1b vrf vrn yucan_core",
    "xcoils lga gate source tank notch l1a l1b vrf vrn 0 coils",
    "ikick 0 notch dc 0 pulse(0 1m 2n 10p 10p 100p 1)",
]
TRANSIENT = "tran 10p 220n 200n 10p"
HIGH_TAIL = 1.2


def cases(choices, vdd):
    """(band, code, vtune, reference scale) for every kick.

    Every code at 20% more tail current, at both ends and the middle of VTUNE and at the trimmed VTUNE, so that the
    peak of the negative conductance is crossed wherever the notch node can resonate, and the trimmed point itself.
    """
    found = []
    for band in BANDS:
        choice = choices[band]
        for vtune in (0.0, vdd / 2, vdd, choice.vtune):
            found += [(band, code, vtune, HIGH_TAIL) for code in CODES]
        found.append((band, choice.code, choice.vtune, 1.0))
    return list(dict.fromkeys(found))


def kick_commands(case, iref, vdd, output):
    band, code, vtune, scale = case
    return board.pin_commands(band, code, vtune, vdd) + [f"alter iiref dc={scale * iref:.6g}", TRANSIENT,
                                                         f"wrdata {output} v(rfout)", "destroy all"]


def main():
    try:
        setting = trim.setting_from(os.environ)
        iref = float(os.environ["SIGNOFF_IREF"])
        choices = search.trim(trim.centre_sweep(setting), setting.vdd)

        rig = trim.Setting(setting.folder, tuple(path for path in setting.includes if path.name != "dut.spice"),
                           setting.vdd, setting.corner)
        chosen = cases(choices, setting.vdd)
        commands, outputs = ["save rfout"], []
        for number, case in enumerate(chosen):
            outputs.append(f"kick{number}.txt")
            commands += kick_commands(case, iref, setting.vdd, outputs[-1])
        trim.run_session(rig, "kick", RIG, commands, outputs)

        rings = []
        for case, output in zip(chosen, outputs):
            time, (rfout,) = spice.read_wrdata(setting.folder / output, 1, complex_values=False)
            rings.append((case, 1000 * waveform.ringing(time, rfout)))
    except (YucanError, KeyError, ValueError) as error:
        print(f"yucan.kick failed: {error}", file=sys.stderr)
        return 1

    for (band, code, vtune, scale), ring in rings:
        print(f"kick {band} code {code} vtune {vtune:.3f} V tail x{scale:g}: {ring:.3g} mV")
    for (band, *_), ring in rings:
        print(f"ring_{band}_mv = {ring:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
