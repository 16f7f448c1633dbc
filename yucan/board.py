import numpy as np

from yucan import rf, spice
from yucan.bands import BAND_PIN, BANDS, CENTRE_HZ
from yucan.errors import YucanError

PORT1_SOURCE = "vport1 rfsrc 0 dc 0 ac 1"

# KLU refuses .noise, and a header may have chosen it. The last choice of solver in a deck wins.
NOISE_SOLVER = ".options sparse"

# KLU for AC and transient runs: three to four times faster on the extracted core, whose fingers are devices
# of their own, and equal to the sparse solver within 1e-5 of the output.
FAST_SOLVER = ".options klu"

SWEEP = "ac lin 501 1e9 6e9"
SWEEP_POINTS = 501

# ngspice 45 gives a single point for "ac lin 2", so the centres take three points and drop the middle one.
CENTRES = "ac lin 3 2.45e9 2.6e9"
CENTRE_COLUMNS = (0, 2)


# CONTROL COMMANDS

def pin_commands(band, code, vtune, vdd):
    return [
        f"alter vbandpin dc={BAND_PIN[band] * vdd:.6g}",
        f"alter vcode1pin dc={(code // 2) * vdd:.6g}",
        f"alter vcode0pin dc={(code % 2) * vdd:.6g}",
        f"alter vtunepin dc={vtune:.6g}",
    ]


def drive_commands(port):
    return [f"alter vport1 acmag={int(port == 1)}", f"alter vport2 acmag={int(port == 2)}"]


def centre_commands(output):
    return [CENTRES, f"wrdata {output} v(rfout)", "destroy all"]


def sparameter_commands(stem):
    commands = []
    for port in (1, 2):
        commands += drive_commands(port) + [SWEEP, f"wrdata {stem}_port{port}.txt v(rfin) v(rfout)", "destroy all"]
    return commands + drive_commands(1)


def noise_commands(hz, output):
    return drive_commands(1) + [f"noise v(rfout) vport1 lin 1 {hz:.6g} {hz:.6g}", f"wrdata {output} inoise_spectrum", "destroy all"]


# READING THE RUNS

def read_centres(path, count):
    """S21 in dB at the two band centres, one row for each of count points, in the order of BANDS."""
    frequency, (rfout,) = spice.read_wrdata(path, 1)
    if len(frequency) != 3 * count:
        raise YucanError(f"{path}: {len(frequency)} rows where {3 * count} were expected")

    frequency = frequency.reshape(count, 3)[:, CENTRE_COLUMNS]
    centres = np.array([CENTRE_HZ[band] for band in BANDS])
    if not np.allclose(frequency, centres, rtol=1e-6, atol=0):
        raise YucanError(f"{path}: the rows are not at the band centres")
    return rf.db(2 * rfout.reshape(count, 3)[:, CENTRE_COLUMNS])


def read_s_parameters(stem):
    frequency, port1_driven = spice.read_wrdata(f"{stem}_port1.txt", 2)
    frequency_2, port2_driven = spice.read_wrdata(f"{stem}_port2.txt", 2)
    if len(frequency) != SWEEP_POINTS or len(frequency_2) != SWEEP_POINTS or np.any(frequency != frequency_2):
        raise YucanError(f"{stem}: the two port drives do not both cover the {SWEEP_POINTS} points of the sweep")
    return frequency, rf.s_parameters(port1_driven, port2_driven)


def read_input_noise(path, hz):
    frequency, (noise,) = spice.read_wrdata(path, 1, complex_values=False)
    if len(frequency) != 1 or abs(frequency[0] - hz) > 1e-6 * hz:
        raise YucanError(f"{path}: expected the noise at {hz:g} Hz alone")
    return float(noise[0])
