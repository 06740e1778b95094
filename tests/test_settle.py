import os
from pathlib import Path

import pytest

from dromo import schematics
from dromo.netlist import write
from ngspice_run import parse_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "settle_kick.sp"
FIGURES = ("xout_op", "xout_max", "xout_min")
DRIFT_MV = 10.0  # a 1.7 mV kick that leaves XOUT more than this far from its DC point has not settled
CORNERS = {"tt": 25, "ff": 85}


def drift_mv(cell, corner, workdir):
    netlist = Path(workdir) / f"{cell}.spice"
    netlist.write_text(write(schematics.xo_core(plain=cell.endswith("_plain"))))
    deck = DECK.read_text()
    for key, value in {"PDK_ROOT": os.environ["PDK_ROOT"], "CORNER": corner, "TEMP": CORNERS[corner],
                       "NETLIST": netlist, "CELL": cell}.items():
        deck = deck.replace("{" + key + "}", str(value))
    figures = parse_figures(run_ngspice(deck, workdir), FIGURES)
    return 1000 * max(figures["xout_max"] - figures["xout_op"], figures["xout_op"] - figures["xout_min"])


def test_plain_cell_settles(tmp_path):
    assert drift_mv("xo_core_plain", "tt", tmp_path) < DRIFT_MV


# The bulk loop of xo_core has its full low-frequency gain between the bulk pull's high-pass
# corner and the FB pole, so the cell relaxes instead of settling. The case is listed in
# signoff/pending and must be removed from there when it passes.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed as miss:xo_core_settles in signoff/pending")
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_core_settles(tmp_path, corner):
    assert drift_mv("xo_core", corner, tmp_path) < DRIFT_MV


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="xout_max"):
        parse_figures("xout_op = 0.16\nxout_min = 0.15\n", FIGURES)
