import math

import pytest

from dromo import corners, sizing, top
from dromo.netlist import write
from ngspice_run import build_deck, parse_figures, run_ngspice

from conftest import ROOT

BENCH = ROOT / "benches" / "zin.sp"
FIGURES = ("rneg_ratio", "pull_ppm", "c_seen_pf", "gmeq_us", "c_in_pf", "c_out_pf", "c_bridge_pf")


# PIERCE FORMULA
def test_pierce_is_the_simple_form_with_equal_pins():
    gm, c, c0 = 1.6e-6, 12e-12, 1.35e-12
    assert sizing.pierce_rneg(gm, c, c, c0) == pytest.approx(sizing.simple_rneg(gm, c, c0), rel=1e-12)
    # 1 / (w^2 (12 pF + 2.7 pF)^2), by hand
    assert -sizing.pierce_rneg(1.0, c, c, c0) == pytest.approx(1.0926e11, rel=1e-3)


def test_pierce_with_unequal_pins_by_hand():
    # C1 C2 = 48e-24, Cb (C1 + C2) = 21.6e-24, sum 69.6e-24; w^2 = 4.2390e10
    expected = -2e-6 * 48e-24 / (4.2390e10 * 69.6e-24 ** 2)
    found = sizing.pierce_rneg(2e-6, 4e-12, 12e-12, 1.35e-12)
    assert found == pytest.approx(expected, rel=1e-4)
    assert sizing.pierce_rneg(2e-6, 12e-12, 4e-12, 1.35e-12) == pytest.approx(found, rel=1e-12)


@pytest.mark.parametrize("values", [(math.nan, 1e-12, 1e-12, 1e-12), (1e-6, 0.0, 1e-12, 1e-12),
                                    (1e-6, 1e-12, -1e-12, 1e-12), (1e-6, 1e-12, 1e-12, -1e-13)])
def test_pierce_refuses_garbled_values(values):
    with pytest.raises(sizing.SizingError):
        sizing.pierce_rneg(*values)


@pytest.mark.parametrize("measured, expected", [(0.79, False), (0.81, True), (1.0, True), (1.24, True),
                                                (1.26, False), (0.5, False), (2.0, False)])
def test_agreement_limits(measured, expected):
    assert sizing.agrees(measured, 1.0)[0] is expected


@pytest.mark.parametrize("measured, predicted", [(None, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_agreement_refuses_missing_values(measured, predicted):
    with pytest.raises(sizing.SizingError):
        sizing.agrees(measured, predicted)


# ZIN BENCH
@pytest.fixture(scope="module")
def ss_cold(tmp_path_factory):
    corner = corners.CORNERS["ss_cold"]
    deck = build_deck(BENCH.read_text(), {}, corners.header(corner) + write(top.xo_top()))
    return parse_figures(run_ngspice(deck, tmp_path_factory.mktemp("zin")), FIGURES)


def test_rneg_ratio_against_pierce_at_ss_cold(ss_cold):
    """The bench's rneg_ratio against the Pierce formula on the same point's Gm,eq and pin capacitances.

    ss_cold is the corner where Gm,eq is far below the C0-limited optimum, so the linear form holds.
    """
    predicted = -sizing.pierce_rneg(ss_cold["gmeq_us"] * 1e-6, ss_cold["c_in_pf"] * 1e-12,
                                    ss_cold["c_out_pf"] * 1e-12, ss_cold["c_bridge_pf"] * 1e-12)
    predicted /= corners.CORNERS["ss_cold"].params["xtal_rm"]
    ok, ratio = sizing.agrees(ss_cold["rneg_ratio"], predicted)
    assert ok, f"zin bench {ss_cold['rneg_ratio']:.3f} against Pierce {predicted:.3f} (ratio {ratio:.3f})"


def test_pull_follows_the_capacitance_seen(ss_cold):
    cm = corners.CORNERS["ss_cold"].params["xtal_cm"]
    seen = ss_cold["c_seen_pf"] * 1e-12
    assert ss_cold["pull_ppm"] == pytest.approx(cm / (2 * seen ** 2) * 1e-6, rel=1e-3)
    assert 5e-12 < seen < 12e-12
