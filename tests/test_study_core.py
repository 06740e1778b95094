import math
from pathlib import Path

import pytest

from study import core

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = (CASES / "study_linear_standin.sp").read_text()
OMEGA = 2 * math.pi * 32768
RF = 1e12


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    with core.CoreBench({}, "tt", tmp_path_factory.mktemp("standin"), cells=STANDIN) as running:
        yield running


def test_admittances_match_the_hand_calculation(bench):
    point = bench.point(0.3, 0.3)
    assert point.gmeq == pytest.approx(2.0e-6 - 0.25e-6 - 2 / RF, rel=1e-3)
    assert point.gmeq_plain == pytest.approx(1.5e-6 - 0.4e-6 - 2 / RF, rel=1e-3)
    assert point.boost == pytest.approx((2.0 - 0.25) / (1.5 - 0.4), rel=1e-3)
    assert point.c_xin == pytest.approx(4e-12, rel=1e-3)
    assert point.c_bridge == pytest.approx(1e-12, rel=1e-3)


def test_servo_centres_xout(bench):
    # XOUT = 2 uS (VCORE - BP) / (gm + gds) for the stand-in, so 0.15 V needs BP at 0.103 V
    point = bench.point(0.3, 0.3)
    assert abs(point.trip_error) < 1e-3
    assert point.source_bp == pytest.approx(0.3 - 0.15 * 2.25 / 2.0, abs=2e-3)


def test_servo_reports_what_it_cannot_reach(tmp_path):
    # With 0.5 uS from BP, XOUT is at most 0.22 VCORE even with BP's source at VSS.
    weak = STANDIN.replace("gbp VSS XOUT VCORE BP 2u", "gbp VSS XOUT VCORE BP 0.5u")
    with core.CoreBench({}, "tt", tmp_path, cells=weak) as running:
        point = running.point(0.3, 0.3)
    assert point.source_bp == pytest.approx(0.0, abs=1e-3)
    assert point.trip_error == pytest.approx(0.3 * (0.5 / 2.25 - 0.5), abs=2e-3)


def test_fixed_source_is_kept(bench):
    point = bench.point(0.3, 0.3, 0.2)
    assert point.source_bp == pytest.approx(0.2)
    assert point.xout == pytest.approx(2e-6 * 0.1 / 2.25e-6, rel=5e-3)


# TABLE HELPERS
@pytest.mark.parametrize("ratios", [[2.0, 5.5, 3.0], [5.5, 3.0, 2.0]], ids=["middle", "first"])
def test_feedback_limit_takes_the_largest(ratios):
    from study.tables import feedback_limit
    assert feedback_limit(ratios) == (5.5, pytest.approx(1 / 5.5))


@pytest.mark.parametrize("ratios", [[], [1.0, float("nan")], [0.0]], ids=["empty", "nan", "zero"])
def test_feedback_limit_refuses_garbage(ratios):
    from study.tables import feedback_limit
    with pytest.raises(ValueError):
        feedback_limit(ratios)


@pytest.mark.parametrize("sweep", [[(0.2, 0.69), (0.25, 2.10), (0.3, 5.74)], [(0.3, 5.74), (0.2, 0.69), (0.25, 2.10)]],
                         ids=["rising", "shuffled"])
def test_crossing_interpolates_in_either_order(sweep):
    from study.tables import crossing
    assert crossing(sweep, 5.0) == f"{0.25 + (5.0 - 2.10) * 0.05 / (5.74 - 2.10):.3f} V"
    assert crossing(sweep, 5.75) == "above 0.30 V"
    assert crossing(sweep, 0.68) == "below 0.20 V"


def test_crossing_needs_two_points():
    from study.tables import crossing
    with pytest.raises(ValueError):
        crossing([(0.3, 5.0)], 1.0)
