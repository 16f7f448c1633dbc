import pytest

from yucan import roundoff, spice
from yucan.search import Choice


@pytest.mark.parametrize("picoamps", [1.0, -1.0])
def test_probe_pushes_its_sign_into_the_branch(tmp_path, picoamps):
    deck = tmp_path / "probe.sp"
    lines = [roundoff.probe_line(picoamps), f"rtest {roundoff.NODE} 0 1e9"]
    deck.write_text(spice.deck_text("probe", [], lines, ["op", f"print v({roundoff.NODE})"]))
    log = spice.run_ngspice(deck).read_text()
    volts = float(log.split(f"v({roundoff.NODE}) =")[1].split()[0])
    assert volts == pytest.approx(picoamps * 1e-3, rel=1e-6)


def test_rows_hold_each_probe_and_plus_less_minus():
    choice = Choice(2, 0.95, 20.0, 15.0, True)
    found = {"none": (20.0, 5.0), "plus": (20.1, 4.0), "minus": (19.9, 6.5)}
    table = roundoff.rows(choice, found)
    assert [row["probe"] for row in table] == ["none", "plus", "minus", "plus less minus"]
    assert [row["rejection_db"] for row in table[:3]] == pytest.approx([15.0, 16.1, 13.4])
    assert table[-1]["rejection_db"] == pytest.approx(16.1 - 13.4)
    assert table[-1]["s21_2g6_db"] == pytest.approx(4.0 - 6.5)
    assert all(row["code"] == 2 and row["vtune_v"] == 0.95 for row in table)
