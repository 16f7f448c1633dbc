import math
import re
from pathlib import Path

import pytest

from yucan import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(qen_settle_ns|qen_tail_ma) = (\S+)$", re.M)


def test_qen_deck_measures_a_known_settling(tmp_path):
    # The deck's own control section, on a stand-in whose tail settles at a known time
    text = (ROOT / "benches/qen.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = tmp_path / "qen.sp"
    deck.write_text(f"* qen stand-in\n.include \"{CASES / 'qen_standin.spice'}\"\n{control}\n.end\n")
    figures = {name: float(value) for name, value in FIGURE.findall(spice.run_ngspice(deck).read_text())}

    # within 1% of the 1.8 mA step: the overdrive 1.9 V - 1.8 V exp(-t / 10 ns) squared reaches 1.9^2 - 0.01 (1.9^2 - 0.1^2)
    settle_ns = 10 * math.log(1.8 / (1.9 - math.sqrt(1.9 ** 2 - 0.01 * (1.9 ** 2 - 0.1 ** 2))))
    assert figures["qen_settle_ns"] == pytest.approx(settle_ns, rel=0.01)
    assert figures["qen_tail_ma"] == pytest.approx(1.8, rel=0.01)

    # the same figures in the deck's own table, for the post script
    written = (tmp_path / "deck_figures.csv").read_text().splitlines()
    assert written[0] == "figure,value" and [line.split(",")[0] for line in written[1:]] == ["qen_tail_ma", "qen_settle_ns"]
    assert [float(line.split(",")[1]) for line in written[1:]] == pytest.approx([figures["qen_tail_ma"], figures["qen_settle_ns"]], rel=1e-5)
