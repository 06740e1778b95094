from pathlib import Path

import pytest

from dromo import corners, schematics
from dromo.netlist import write
from dromo.spice import figures, run
from ngspice_run import balance_servo

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "settle_kick.sp"
FIGURES = ("xout_op", "xout_max", "xout_min")
DRIFT_MV = 10.0  # a 1.5 mV kick that leaves XOUT more than this far from its DC point has not settled


def drift_mv(cell, corner, workdir, pull="100meg"):
    netlist = write(schematics.xo_core(plain=cell.endswith("_plain")))
    body = DECK.read_text().replace("{CELL}", cell).replace("_source 100meg", f"_source {pull}")
    body = body.replace("{SERVO}", balance_servo("xout"))
    deck = "\n".join([f"* {cell} kicked at {corner}", corners.header(corner), netlist, body])
    found = figures(run(deck, workdir), FIGURES)
    return 1000 * max(found["xout_max"] - found["xout_op"], found["xout_op"] - found["xout_min"])


def test_plain_cell_settles(tmp_path):
    assert drift_mv("xo_core_plain", "tt", tmp_path) < DRIFT_MV


@pytest.mark.parametrize("corner", sorted(corners.CORNERS))
def test_core_settles(tmp_path, corner):
    assert drift_mv("xo_core", corner, tmp_path) < DRIFT_MV


# With 1 GOhm pulls the bulk loop keeps a gain above 1 between the pull's corner and the FB
# pole at tt, so the same kick must be seen to relax.
def test_weak_pull_relaxes(tmp_path):
    assert drift_mv("xo_core", "tt", tmp_path, pull="1g") > DRIFT_MV


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="xout_max"):
        figures("xout_op = 0.16\nxout_min = 0.15\n", FIGURES)
