import dataclasses
import math
import os
import sys

from yucan import kick, trim
from yucan.errors import YucanError

# Parameters that the board (lvss) and the coils (coiltc) hold at 0 by default
BOARD_PARAMETERS = ("lvss", "coiltc")

# The setting of the plain benches, kept before main() points trim.setting_from here
plain_setting = trim.setting_from


def parameter_lines(environment):
    lines = []
    for name in BOARD_PARAMETERS:
        text = environment.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            continue
        try:
            value = float(text)
        except ValueError:
            raise YucanError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None
        if not math.isfinite(value) or value < 0:
            raise YucanError(f"SIGNOFF_{name.upper()} must be a finite number of at least 0, not {text!r}")
        lines.append(f".param {name}={value:.6g}")
    return lines


def setting_from(environment):
    """The setting of a command bench, with the run's own board parameters included after the board.

    A command bench includes $SIGNOFF_HEADER ahead of the board and the coils, so their defaults would win over a
    parameter that `signoff sim --at` sets in the header. A deck needs none of this: signoff puts the parameters last.
    """
    setting = plain_setting(environment)
    path = setting.folder / "board_parameters.spice"
    path.write_text("\n".join(["* board parameters of this run", *parameter_lines(environment)]) + "\n")
    return dataclasses.replace(setting, includes=setting.includes + (path,))


BENCHES = {"trim": trim.main, "kick": kick.main}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m yucan.crossing {' | '.join(BENCHES)}", file=sys.stderr)
        return 2

    # Both benches take their setting through trim.setting_from, so this runs them as they are.
    trim.setting_from = setting_from
    return BENCHES[arguments[0]]()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
