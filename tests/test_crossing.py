import re
from pathlib import Path

import pytest

from yucan import spice, trim
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
STRAPS = ROOT / next(name for name in trim.UPPER_LEVELS if name.endswith("straps.spice"))


def environment(folder, header=CASES / "standin_header.spice", **parameters):
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(CASES / "standin_leaves.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": "1.8",
    } | {f"SIGNOFF_{name.upper()}": value for name, value in parameters.items()}


def parameter_lines(setting):
    return [line for line in setting.includes[-1].read_text().splitlines() if line.startswith(".param")]


def test_upper_levels_default_the_board_and_coil_parameters():
    names = trim.defaults([ROOT / name for name in trim.UPPER_LEVELS])
    assert {"lvss", "lsup", "kref", "coiltc"} <= set(names)
    assert "qcoil" not in names  # a parameter of the coils subcircuit, not of the top level


def test_run_parameters_come_after_the_board(tmp_path):
    setting = trim.setting_from(environment(tmp_path, lvss="2e-10", coiltc="0.0039", iref="8e-05"))
    names = [path.name for path in setting.includes]
    assert names[-4:] == ["board.spice", "pins.spice", "dut.spice", trim.PARAMETERS]
    assert parameter_lines(setting) == [".param coiltc=0.0039", ".param lvss=2e-10"]


def test_rig_keeps_the_run_parameters(tmp_path):
    setting = trim.rig(trim.setting_from(environment(tmp_path, lvss="2e-10")))
    assert setting.includes[-1].name == trim.PARAMETERS and "dut.spice" not in [path.name for path in setting.includes]


def test_plain_run_repeats_nothing(tmp_path):
    assert parameter_lines(trim.setting_from(environment(tmp_path))) == []


@pytest.mark.parametrize("text", ["0.2n", "nan", ""])
def test_garbled_parameter_fails(tmp_path, text):
    with pytest.raises(YucanError, match="SIGNOFF_LVSS"):
        trim.setting_from(environment(tmp_path, lvss=text))


@pytest.mark.parametrize("repeated", [False, True])
def test_coil_metal_follows_the_run_only_when_repeated(tmp_path, repeated):
    # The header sets coiltc, as signoff sim --at does, and the coils' own default of 0 comes after it.
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param coiltc=0.0039\n")
    setting = trim.setting_from(environment(tmp_path, header, coiltc="0.0039"))
    after = [setting.includes[-1]] if repeated else []

    straps = dict(re.findall(r"^\.param (\w+)=(\S+)", STRAPS.read_text(), re.M))
    lg_ohms = 6.283 * 2.5e9 * 8.5e-9 / 8 + float(straps["strap_lga_ohm"]) + float(straps["strap_gate_ohm"])
    deck = tmp_path / "coil.sp"
    lines = ["xcoils lga 0 0 0 0 0 0 0 0 0 coils", "itest 0 lga dc 1"]
    deck.write_text(spice.deck_text("coil", [header, STRAPS, ROOT / "cells/yucan.spice", *after], lines, ["op", "print v(lga)"]))
    volts = float(spice.run_ngspice(deck).read_text().split("v(lga) =")[1].split()[0])
    assert volts == pytest.approx(lg_ohms * (1 + 0.0039 * (85 - 27)) if repeated else lg_ohms, rel=1e-6)
