import importlib.util
import math
from types import SimpleNamespace
from pathlib import Path

import numpy
import pytest

from dromo import newton

SPEC = importlib.util.spec_from_file_location("envelope", Path(__file__).resolve().parent.parent / "benches" / "envelope.py")
envelope = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(envelope)


def history(times, swings):
    return [(time, swing, 1e-9, 0.0) for time, swing in zip(times, swings)]


# TIME TO 90 %
def test_reached_by_hand():
    # 90 % of 100 mV is 90 mV, a quarter of the way from 80 to 120 mV
    assert envelope.reached(history([0, 0.1, 0.2, 0.3], [0.01, 0.08, 0.12, 0.10])) == pytest.approx(0.125)


def test_reached_at_the_first_step():
    assert envelope.reached(history([0.5, 0.6], [0.095, 0.1])) == 0.5


@pytest.mark.parametrize("times, swings", [
    ([0.0], [0.1]),
    ([0.0, 0.1], [0.05, float("nan")]),
    ([0.0, 0.1], [0.05, 0.0]),
    ([0.0, 0.0], [0.05, 0.1]),
])
def test_a_garbled_envelope_fails(times, swings):
    with pytest.raises(ValueError):
        envelope.reached(history(times, swings))
    with pytest.raises(ValueError):
        envelope.figures(history(times, swings))


# SETTLING, OVERSHOOT AND THE LEAST SWING
def test_figures_by_hand():
    settle, overshoot, least = envelope.figures(history([0, 0.1, 0.2, 0.3, 0.4], [0.01, 0.05, 0.12, 0.11, 0.10]))
    assert settle == pytest.approx(400)
    assert overshoot == pytest.approx(20)
    assert least == pytest.approx(100)


@pytest.mark.parametrize("late, settle", [(0.1021, 400), (0.1019, 300)])
def test_the_settling_band_is_two_percent(late, settle):
    found, _, _ = envelope.figures(history([0, 0.1, 0.2, 0.3, 0.4], [0.01, 0.05, 0.09, late, 0.10]))
    assert found == pytest.approx(settle)


@pytest.mark.parametrize("swings, least", [
    ([0.01, 0.105, 0.101, 0.13, 0.12], 101),
    ([0.01, 0.13, 0.12, 0.101, 0.105], 101),
])
def test_the_least_swing_after_start_in_either_order(swings, least):
    assert envelope.figures(history([0, 0.1, 0.2, 0.3, 0.4], swings))[2] == pytest.approx(least)


def test_the_least_swing_counts_from_the_first_step_past_the_need():
    # 99.9 mV before the swing first passes 100 mV does not count; 100.0 mV does
    assert envelope.figures(history([0, 0.1, 0.2, 0.3], [0.0999, 0.100, 0.15, 0.14]))[2] == pytest.approx(100)
    assert envelope.figures(history([0, 0.1, 0.2], [0.05, 0.0999, 0.099]))[2] is None


# POWER-UP DECK
def test_the_powerup_deck_reads_every_held_net_at_its_end():
    deck = envelope.powerup_deck("header.spice", "xo_top.spice", ["xin", "x1.bp"], stop=0.06)
    assert "meas tran end_1 find v(x1.bp) at=0.06" in deck
    assert "meas tran early_1 find v(x1.bp) at=0.058" in deck
    assert "meas tran t_open when v(x1.pgs)=0.9 fall=1" in deck
    # VDD18 ramps from 0 after two cycles and reaches its value eight cycles later
    assert "vdd18 vdd18 0 pwl(0 0 6.10351562e-05 0 0.000305175781 {vdd18})" in deck


def test_the_crossing_of_the_need_by_hand():
    # 100 mV lies a third of the way from 70 to 160 mV
    assert envelope.crossing(history([0, 0.1, 0.2, 0.3], [0.02, 0.07, 0.16, 0.14]), 0.1) == pytest.approx(0.4 / 3)
    assert envelope.crossing(history([0, 0.1], [0.02, 0.0999]), 0.1) is None


# INTEGRATION ON A STAND-IN
class Swing:
    def __init__(self, swing):
        self.swing = swing


class Relaxing:
    """A stand-in search whose Rnet over Rm is K (ln Im - ln REST), with a swing of 1 mV a nA, so
    ln Im relaxes to ln REST at the rate K Rm / (2 Lm)."""
    K, REST = 0.5, 100.0

    def __init__(self):
        self.plan = SimpleNamespace(slow=[], scale=lambda node: 1.0)
        self.runs = 0

    def arrays(self, kind):
        return [kind["im"]]

    def evaluate(self, x):
        self.runs += 1
        rnet = self.K * (x[0] - math.log(self.REST))
        im = math.exp(x[0]) * 1e-9
        return newton.Point(numpy.array(x, dtype=float), numpy.array([rnet]), numpy.array([1e-9]),
                            {"figures": Swing(im * 1e6), "im": im})

    def accept(self, point):
        return point

    def currents(self, point, jacobian=None):
        return numpy.array(point.residual if jacobian is None else jacobian, dtype=float)


def test_the_envelope_relaxes_as_the_hand_calculation_says():
    crystal = SimpleNamespace(rm=35e3, lm=7867.0)
    rate = Relaxing.K * crystal.rm / (2 * crystal.lm)
    history, stopped = envelope.integrate(Relaxing(), crystal, numpy.array([0.0]), numpy.zeros((0, 0)), log=None)
    assert stopped is None
    # the run stops once Rnet is within 0.01 Rm of zero, so ln Im within 0.02 of ln 100
    assert history[-1][1] == pytest.approx(0.1, rel=0.025)
    # ln Im = ln 100 (1 - exp(-rate t)); 90 % of the final swing is ln Im = ln 100 + ln 0.9
    hand = math.log(math.log(100) / -math.log(0.9)) / rate
    assert envelope.reached(history) == pytest.approx(hand, rel=0.1)
