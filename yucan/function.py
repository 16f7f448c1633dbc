import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from yucan import board, rf, spice, trim, waveform
from yucan.bands import BAND_PIN, BANDS, CENTRE_HZ, other
from yucan.errors import YucanError
from yucan.figures import write as write_figures, write_failure

ROOT = Path(__file__).resolve().parent.parent
LOGIC = [ROOT / "rtl/yucan_ctrl_cosim.sv", ROOT / "rtl/yucan_ctrl.sv"]
PINS = "pins.spice"

# Two tones of 5 mV emf each (-42 dBm available), at the two band centres. 20 ns holds 49 and 52 whole cycles.
TONE_VOLTS = 5e-3
TONES = [
    f"vtone1 rfsrc tonemid dc 0 sin(0 {TONE_VOLTS} {CENTRE_HZ['wlan']:.6g})",
    f"vtone2 tonemid 0 dc 0 sin(0 {TONE_VOLTS} {CENTRE_HZ['wimax']:.6g})",
]
# 10 ps steps: the trapezoidal rule moves a resonance by (w h)^2/12, 6 MHz at 2.6 GHz, and 20 ps cost the
# WLAN figure 2 dB at tt
WINDOW_S = 20e-9
STEP_S = 10e-12

# SEQUENCE
# The clock rises at 5 ns and every 10 ns after, so the reset release and the band request sit midway between
# edges, where the logic cannot race them. The tail comes on at the first edge after the release.
CLOCK_HZ = 100e6
RELEASE_S = 10e-9
REQUEST_S = 20e-9
EDGE_S = 100e-12
TAIL_ON_S = RELEASE_S + 5e-9
WAIT_CYCLES = 8  # yucan_ctrl's tail-off cycles on each side of the flip
TAIL_BACK_S = REQUEST_S + 5e-9 + 2 * WAIT_CYCLES / CLOCK_HZ
# The tail settles to 1% of its step in 64 to 85 ns over the locked corners (runs/qen_settling.csv), and the
# deep notch follows it, so each window waits 100 ns
TAIL_SETTLE_S = 100e-9

# Two transients, each from its own operating point. VTF, the varactors' node behind the VTUNE divider and its
# MIM, settles with a time constant of 220 ns at tt and 270 ns at ss_cold, so a VTUNE step inside one run
# would need about 1 us more at 10 ps. The tile therefore sets VTUNE for the new band ahead of its
# request, and the second run starts with VTF settled at that value.
FIRST_WINDOW_S = TAIL_ON_S + TAIL_SETTLE_S
SECOND_WINDOW_S = TAIL_BACK_S + TAIL_SETTLE_S
FIRST_STOP_S = FIRST_WINDOW_S + WINDOW_S
SECOND_STOP_S = SECOND_WINDOW_S + WINDOW_S
SAVED = "rfout band code1 code0 qen"


def logic_lines(vvp, choices, vdd, first, second, vtune):
    """yucan_ctrl through d_cosim on the board's pin resistors, its requests, and the tile's VTUNE."""
    high = f"{vdd:.6g}"

    def request(name, before, after):
        if before == after:
            return f"v{name} {name} 0 dc {after * vdd:.6g}"
        return (f"v{name} {name} 0 pwl(0 {before * vdd:.6g} {REQUEST_S:.6g} {before * vdd:.6g} "
                f"{REQUEST_S + EDGE_S:.6g} {after * vdd:.6g})")

    code_before, code_after = choices[first].code, choices[second].code
    return [
        "aclock 0 clock clock",
        f".model clock d_osc cntl_array=[-1 1] freq_array=[{CLOCK_HZ:.6g} {CLOCK_HZ:.6g}] rise_delay=1e-12 fall_delay=1e-12",
        f"vreset reset 0 pwl(0 0 {RELEASE_S:.6g} 0 {RELEASE_S + EDGE_S:.6g} {high})",
        request("bandrequest", BAND_PIN[first], BAND_PIN[second]),
        request("code1request", code_before // 2, code_after // 2),
        request("code0request", code_before % 2, code_after % 2),
        f"vqenrequest qenrequest 0 dc {high}",
        "arequests [reset bandrequest code1request code0request qenrequest] [reset_d band_d code1_d code0_d qen_d] request",
        f".model request adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12",
        "alogic [clock reset_d band_d code1_d code0_d qen_d] [band_q code1_q code0_q qen_q] control",
        # ngspice lower-cases a .model line, so the logic is named from the run folder, where ngspice starts
        f'.model control d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=1e-12',
        "apins [band_q code1_q code0_q qen_q] [bandpin code1pin code0pin qenpin] pin",
        f".model pin dac_bridge out_low=0 out_high={high} out_undef={vdd / 2:.6g} t_rise={EDGE_S:.6g} t_fall={EDGE_S:.6g}",
        f"vtunepin vtunepin 0 dc {vtune:.6g}",
    ]


def compile_logic(folder):
    target = folder / "yucan_ctrl_cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "yucan_ctrl_cosim", "-o", str(target), *map(str, LOGIC)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise YucanError(f"iverilog did not start: {error}") from None
    if done.returncode != 0 or not target.is_file():
        raise YucanError(f"iverilog could not compile the control logic: {done.stdout[-400:]} {done.stderr[-400:]}")
    return target


def selectivity_db(time, rfout, band):
    """Passed tone over rejected tone at the output, from a record of whole cycles of both."""
    passed = waveform.tone_amplitude(time, rfout, CENTRE_HZ[band])
    rejected = waveform.tone_amplitude(time, rfout, CENTRE_HZ[other(band)])
    if rejected <= 0:
        raise YucanError(f"no rejected tone at the output in {band} mode")
    return float(rf.db(passed / rejected))


def window(time, values, start):
    keep = (time >= start - STEP_S / 2) & (time < start + WINDOW_S - STEP_S / 2)
    if np.count_nonzero(keep) != round(WINDOW_S / STEP_S):
        raise YucanError(f"the record does not cover {WINDOW_S * 1e9:g} ns from {start * 1e9:g} ns on its grid")
    return time[keep], values[keep]


def pins_at(time, pins, vdd, at):
    """BAND, the code and QEN as logic levels at one time of the record."""
    index = int(np.argmin(np.abs(time - at)))
    band, code1, code0, qen = (int(value > vdd / 2) for value in pins[:, index])
    return band, 2 * code1 + code0, qen


def read_points(path):
    """The number of time points that one transient took, as its control block wrote it."""
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: ngspice wrote no count of time points")
    words = path.read_text(errors="replace").split()
    if len(words) != 3 or words[:2] != ["points", "="] or not words[2].isdigit():
        raise YucanError(f"{path}: not a count of time points: {' '.join(words)[:80]!r}")
    return int(words[2])


def transient(setting, name, lines, stop):
    """One two-tone run through the logic: time, RFOUT, the four pins and its number of time points."""
    output, count = f"{name}.txt", f"{name}_points.txt"
    commands = [f"save {SAVED}", f"tran {STEP_S:.6g} {stop:.6g} 0 {STEP_S:.6g}", "let points = length(time)",
                f'echo "points = $&points" > {count}', f"linearize {SAVED}",
                f"wrdata {output} " + " ".join(f"v({node})" for node in SAVED.split()), "destroy all"]
    lines = TONES + lines + [board.FAST_SOLVER]
    trim.run_session(setting, name, lines, commands, [output, count])
    time, values = spice.read_wrdata(setting.folder / output, 5, complex_values=False)
    return time, values[0], values[1:], read_points(setting.folder / count)


def main():
    try:
        setting = trim.setting_from(os.environ)
        choices = trim.choose(setting)
        vvp = compile_logic(setting.folder)
        includes = tuple(path for path in setting.includes if path.name != PINS)
        run = trim.Setting(setting.folder, includes, setting.vdd, setting.corner)

        # RUNS
        # The first band alone, then the band request with VTUNE already at the second band's value
        first, second = BANDS
        plan = [(first, f"{first}_window", FIRST_WINDOW_S, FIRST_STOP_S),
                (second, "band_change", SECOND_WINDOW_S, SECOND_STOP_S)]
        figures, points = [], 0
        for band, name, start, stop in plan:
            lines = logic_lines(vvp, choices, setting.vdd, first, band, choices[band].vtune)
            time, rfout, pins, count = transient(run, name, lines, stop)
            points += count
            found = pins_at(time, pins, setting.vdd, start + WINDOW_S / 2)
            expected = (BAND_PIN[band], choices[band].code, 1)
            if found != expected:
                raise YucanError(f"in the {band} window the pins read BAND, code, QEN = {found}, not {expected}")
            figures.append((band, selectivity_db(*window(time, rfout, start), band)))
        if not all(math.isfinite(value) for _, value in figures):
            raise YucanError("a selectivity is not a finite number")
        write_figures(os.environ, "function", [("selectivity_db", value) for _, value in figures] + [("time_points", points)])
    except YucanError as error:
        print(f"yucan.function failed: {error}", file=sys.stderr)
        write_failure(os.environ, "function", str(error))
        return 1

    for band, value in figures:
        print(f"{band}: code {choices[band].code}, VTUNE {choices[band].vtune:.3f} V, selectivity {value:.2f} dB")
    for _, value in figures:
        print(f"selectivity_db = {value:.6g}")
    print(f"time_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
