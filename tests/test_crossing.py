import re
from pathlib import Path

import pytest

from yucan import crossing, spice
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# Lg's loss, 2*pi*2.5 GHz*8.5 nH/8 and its two drawn straps, as the coils subcircuit writes it
STRAPS = dict(re.findall(r"^\.param (\w+)=(\S+)", (ROOT / "build/layout/straps.spice").read_text(), re.M))
LG_OHMS = 6.283 * 2.5e9 * 8.5e-9 / 8 + float(STRAPS["strap_lga_ohm"]) + float(STRAPS["strap_gate_ohm"])


def environment(folder, **parameters):
    return {
        "SIGNOFF_HEADER": str(CASES / "standin_header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "standin_leaves.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": "1.8",
        "YUCAN_DUT": str(CASES / "standin_yucan.spice"),
    } | {f"SIGNOFF_{name.upper()}": value for name, value in parameters.items()}


def test_parameters_are_repeated_after_the_board(tmp_path):
    setting = crossing.setting_from(environment(tmp_path, lvss="2e-10", coiltc="0.0039"))
    names = [path.name for path in setting.includes]
    assert names[-4:] == ["board.spice", "pins.spice", "dut.spice", "board_parameters.spice"]
    lines = setting.includes[-1].read_text().splitlines()
    assert ".param lvss=2e-10" in lines and ".param coiltc=0.0039" in lines


def test_no_parameters_given_repeats_none(tmp_path):
    setting = crossing.setting_from(environment(tmp_path))
    assert not [line for line in setting.includes[-1].read_text().splitlines() if line.startswith(".param")]


@pytest.mark.parametrize("text", ["0.2n", "-1e-10", "nan"])
def test_garbled_parameter_fails(tmp_path, text):
    with pytest.raises(YucanError, match="SIGNOFF_LVSS"):
        crossing.setting_from(environment(tmp_path, lvss=text))


@pytest.mark.parametrize("repeated, ohms", [(False, LG_OHMS), (True, LG_OHMS * (1 + 0.0039 * (85 - 27)))])
def test_coil_metal_follows_only_a_repeated_parameter(tmp_path, repeated, ohms):
    # The header sets coiltc, as signoff sim --at does, and the coils' own default comes after it.
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param coiltc=0.0039\n")
    after = tmp_path / "after.spice"
    after.write_text("\n".join(crossing.parameter_lines({"SIGNOFF_COILTC": "0.0039"}) if repeated else []) + "\n")
    deck = tmp_path / "coil.sp"
    lines = ["xcoils lga 0 0 0 0 0 0 0 0 0 coils", "itest 0 lga dc 1"]
    deck.write_text(spice.deck_text("coil", [header, ROOT / "build/layout/straps.spice", ROOT / "cells/yucan.spice", after], lines, ["op", "print v(lga)"]))
    log = spice.run_ngspice(deck)
    volts = float(log.read_text().split("v(lga) =")[1].split()[0])
    assert volts == pytest.approx(ohms, rel=1e-6)
