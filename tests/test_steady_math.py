import math

import numpy
import pytest

from dromo import dcpath, newton, periodic, search, steady
from dromo.newton import SearchError

PERIOD = steady.PERIOD
SLACK = PERIOD / periodic.POINTS / 2
LINEAR = numpy.array([[2.0, 1.0], [1.0, 3.0]])


def linear(x):
    return LINEAR @ x - [3.0, 5.0]   # root (0.8, 1.4)


def uneven_time(cycles, count=3000):
    even = numpy.linspace(0, cycles * PERIOD, count)
    return even + 0.3 * PERIOD / (2 * math.pi) * numpy.sin(2 * math.pi * even / PERIOD) ** 2


def stand_in(function, noise=1e-6):
    def evaluate(x):
        residual = numpy.atleast_1d(numpy.asarray(function(x), dtype=float))
        return newton.Point(x.copy(), residual, numpy.full(len(residual), noise))
    return evaluate


def solve(function, x0, limit=40, **options):
    size = len(x0)
    return newton.solve(stand_in(function), x0, [1e-3] * size, [1e-6] * size, limit,
                        [10.0] * size, [1e-9] * size, **options)


# CYCLE FIGURES
def test_cycle_figures():
    time = uneven_time(4)
    wave = 0.2 * numpy.cos(2 * math.pi * time / PERIOD + 0.5) + 0.6
    sine = 0.2 * numpy.sin(2 * math.pi * time / PERIOD)

    # 0.2 exp(j 0.5) = 0.17552 + 0.09589j
    assert numpy.allclose(periodic.cycle_phasors(time, wave, PERIOD, 4), 0.17552 + 0.09589j, rtol=1e-3)
    assert numpy.allclose(periodic.cycle_phasors(time, sine, PERIOD, 4), -0.2j, atol=2e-4)
    assert numpy.allclose(periodic.cycle_means(time, wave, PERIOD, 4), 0.6, rtol=1e-3)
    assert numpy.allclose(periodic.cycle_swings(time, wave, PERIOD, 4), 0.4, rtol=1e-3)
    assert numpy.allclose(periodic.cycle_means(time, time / PERIOD, PERIOD, 4), [0.5, 1.5, 2.5, 3.5], atol=1e-3)


def test_resample_limits():
    time = numpy.linspace(0.99 * SLACK, 2 * PERIOD - 0.99 * SLACK, 500)
    assert periodic.resample(time, time, PERIOD, 2).shape == (2, periodic.POINTS)

    for start, stop in [(1.01 * SLACK, 2 * PERIOD), (0.0, 2 * PERIOD - 1.01 * SLACK)]:
        with pytest.raises(periodic.WaveformError, match="covers"):
            periodic.resample(numpy.linspace(start, stop, 500), time, PERIOD, 2)

    stalled, holed = time.copy(), time.copy()
    stalled[100] = stalled[99]
    holed[7] = numpy.nan
    for bad_time, bad_values, message in [(stalled, time, "rise"), (time, holed, "not a number"),
                                          (time, time[:-1], "one length")]:
        with pytest.raises(periodic.WaveformError, match=message):
            periodic.resample(bad_time, bad_values, PERIOD, 2)


def test_mean_and_noise():
    mean, noise = periodic.mean_and_noise([1.0, 1.5, 2.0, 2.5, 3.0])
    assert mean == pytest.approx(2.0) and noise < 1e-12

    # slope -0.4, scatter (0.4, -1.2, 1.2, -0.4), sqrt(3.2 / 2) / sqrt(4) = 0.63246
    mean, noise = periodic.mean_and_noise([1.0, -1.0, 1.0, -1.0])
    assert mean == pytest.approx(0.0) and noise == pytest.approx(0.63246, rel=1e-4)

    assert periodic.mean_and_noise([1.0, -1.0, 1.0])[1] > 0
    with pytest.raises(periodic.WaveformError, match="three"):
        periodic.mean_and_noise([1.0, -1.0])


# NEWTON
def test_roots():
    # base, two columns and one exact Newton step
    result = solve(linear, [0.0, 0.0])
    assert numpy.allclose(result.root.x, [0.8, 1.4], atol=1e-6) and numpy.allclose(result.jacobian, LINEAR)
    assert result.evaluations == 4 and result.reason == ""

    given = solve(linear, [0.0, 0.0], matrix=LINEAR)
    assert numpy.allclose(given.root.x, [0.8, 1.4], atol=1e-6) and given.evaluations == 2

    result = solve(lambda x: (x[0] ** 2 - 4, x[0] * x[1] - 2), [3.0, 2.0], limit=20)
    assert numpy.allclose(result.root.x, [2.0, 1.0], atol=1e-5) and result.evaluations <= 20


def test_failed_searches():
    result = solve(lambda x: x ** 2 + 1, [0.3])
    assert result.root is None and result.jacobian is None and result.reason

    assert solve(linear, [0.0, 0.0], limit=4).root is not None
    for limit in (3, 2):
        result = solve(linear, [0.0, 0.0], limit=limit)
        assert result.root is None and f"{limit} evaluations" in result.reason and result.evaluations == limit

    result = solve(lambda x: x - 1.0, [0.0], give_up=lambda point: "past 0.5" if point.x[0] > 0.5 else None)
    assert result.root is None and result.reason == "past 0.5"


def test_dead_column():
    evaluate = stand_in(lambda x: (x[0] - 1, 1e-9 * x[1]), noise=1e-3)
    with pytest.raises(SearchError, match="x1.bp"):
        newton.jacobian(evaluate, evaluate(numpy.zeros(2)), [0.1, 0.1], names=["ln Im", "x1.bp"])
    result = newton.solve(evaluate, [0.0, 0.0], [0.1] * 2, [1e-6] * 2, 40, [10.0] * 2, [1e-9] * 2)
    assert result.root is None and "column 1" in result.reason

    evaluate = stand_in(lambda x: (x[0], 3.1e-3 * x[1]), noise=1e-3)
    matrix, points = newton.jacobian(evaluate, evaluate(numpy.zeros(2)), [1.0, 1.0])
    assert numpy.allclose(matrix, [[1.0, 0.0], [0.0, 3.1e-3]]) and len(points) == 2
    evaluate = stand_in(lambda x: (x[0], 2.9e-3 * x[1]), noise=1e-3)
    with pytest.raises(SearchError, match="column 1"):
        newton.jacobian(evaluate, evaluate(numpy.zeros(2)), [1.0, 1.0])


def test_broyden():
    # I + outer((2, 1) - (1, 0), (1, 0)) / 1
    updated = newton.broyden(numpy.eye(2), numpy.array([1.0, 0.0]), numpy.array([2.0, 1.0]))
    assert numpy.allclose(updated, [[2.0, 0.0], [1.0, 1.0]])


# DAMPING
def pair(zeta, w0=3.0):
    return numpy.array([[0.0, 1.0], [-w0 ** 2, -2 * zeta * w0]])


@pytest.mark.parametrize("rates, expected", [
    (pair(0.2), 0.2), (pair(-0.2), -0.2),
    (numpy.diag([-1.0, -4.0]), 1.0), (numpy.diag([-4.0, -1.0]), 1.0),
    (numpy.diag([-1.0, 2.0]), -1.0), (numpy.diag([2.0, -1.0]), -1.0), (numpy.diag([0.0, -1.0]), 0.0)])
def test_damping_picks_the_least(rates, expected):
    ratio, slow = newton.damping(rates, 10.0)
    assert ratio == pytest.approx(expected)
    assert sorted(numpy.abs(slow)) == pytest.approx(sorted(numpy.abs(numpy.linalg.eigvals(rates))))


def test_damping_leaves_out_fast_modes():
    assert newton.damping(numpy.diag([-1.0, 100.0]), 10.0) == (1.0, [-1.0])
    assert newton.damping(numpy.diag([-9.99, -10.01]), 10.0)[1] == [-9.99]
    with pytest.raises(SearchError, match="slower"):
        newton.damping(numpy.diag([-100.0, -200.0]), 10.0)


def test_rate_matrix():
    jacobian = numpy.array([[0.5, 0.02], [3.0, -1.5]])
    rates = search.rate_matrix(jacobian, numpy.array([[1 / 20e-12]]), 35e3, 7867)

    # -35e3 / 15734 = -2.22448 per s times 0.5 and 20, 3 pA / 20 pF, -1.5 nA/V / 20 pF
    assert numpy.allclose(rates, [[-1.11224, -44.4896], [0.15, -75.0]], rtol=1e-5)


# CRYSTAL
def test_crystal():
    crystal = steady.Crystal(35e3, 3.0e-15, 1.35e-12, 6.0e-12)
    w = 2 * math.pi * 32768

    # 32768 / (1 + 3 fF / 14.7 pF), 1 / ((2 pi 32761.31)^2 3 fF)
    assert crystal.fs == pytest.approx(32761.31, abs=0.1)
    assert crystal.lm == pytest.approx(7867, abs=2)

    assert crystal.frequency(1 / (1j * w * 7.35e-12)) == pytest.approx(32768.0, abs=0.01)
    assert crystal.frequency(complex(1e3, 0)) == crystal.fs

    # 32761.31 (1 + 3 fF / 16.7 pF) = 32767.199, 24.4 ppm below 32768
    expected = crystal.fs * (1 + 3.0e-15 / (2 * 8.35e-12))
    assert crystal.frequency(1 / (1j * w * 8.35e-12)) == pytest.approx(expected, rel=0.05e-6)


# DC PATHS
NETLIST = """\
.subckt xo_top XIN XOUT VDD VDD18 VSS
XA D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XP D G VDD NW sky130_fd_pr__pfet_01v8
+ w=2 l=1
XC G B sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XR RBMRN3 BP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XQ RBMRN XOUT XIN VSS sky130_fd_pr__nfet_01v8 w=1 l=4
R1 Q1 xout 1k
C1 Q1 0 1p
.ends
"""
NFET = "@m.x1.xa.msky130_fd_pr__nfet_01v8_lvt"
PFET = "@m.x1.xp.msky130_fd_pr__pfet_01v8"


def test_probes_and_held_nodes():
    found = dcpath.probes(NETLIST, "xo_top", ["x1.d", "x1.s", "x1.b", "x1.g", "x1.nw", "x1.q1", "xout"])
    assert found == {"x1.d": [(NFET, "d", 1), (PFET, "d", -1)], "x1.s": [(NFET, "s", 1)],
                     "x1.b": [(NFET, "b", 1)], "x1.g": [], "x1.nw": [(PFET, "b", -1)],
                     "x1.q1": [("@r.x1.r1", "r+", 0)], "xout": [("@r.x1.r1", "r-", 0)]}

    # 1 nA from r+ to r- leaves the r+ node
    vectors = {"@r.x1.r1[i]": numpy.array([1e-9])}
    assert [dcpath.pin_current(vectors, "@r.x1.r1", role, 0)[0] for role in ("r+", "r-")] == [-1e-9, 1e-9]

    for line, message in [("D1 D VSS diode", "D1"), ("XS D G mycell", "not flat"), ("E1 D 0 G 0 2", "E1")]:
        with pytest.raises(ValueError, match=message):
            dcpath.probes(NETLIST.replace(".ends", line + "\n.ends"), "xo_top", ["x1.d"])
    with pytest.raises(ValueError, match="xo_core"):
        dcpath.probes(NETLIST, "xo_core", ["x1.d"])

    assert steady.held_nodes(NETLIST, "xo_top") == [
        "x1.d", "x1.g", "x1.s", "x1.b", "x1.nw", "x1.bp", "x1.rbmrn", "xout", "xin", "x1.q1"]


# Pins D and S are placed on the high node H and the low node L in either order, with the
# junction current jH of 5 pA at H and jL of 7 pA at L. The currents into H, L and the body must
# be -id + p jH, id + p jL and -p (jH + jL) for polarity p.
@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("drain_high", [True, False])
def test_pin_current(polarity, drain_high):
    path = NFET if polarity > 0 else PFET
    ibd, ibs = (5e-12, 7e-12) if drain_high else (7e-12, 5e-12)
    values = dict(id=2e-6, vds=polarity * (0.4 if drain_high else -0.4), ibd=ibd, ibs=ibs)
    vectors = {f"{path}[{name}]": numpy.array([value]) for name, value in values.items()}
    drain, source, body = (dcpath.pin_current(vectors, path, role, polarity)[0] for role in "dsb")
    high, low = (drain, source) if drain_high else (source, drain)

    # nFET -1.999995 uA, 2.000007 uA, -12 pA and pFET -2.000005 uA, 1.999993 uA, 12 pA
    assert high == pytest.approx(-2e-6 + polarity * 5e-12, rel=1e-9)
    assert low == pytest.approx(2e-6 + polarity * 7e-12, rel=1e-9)
    assert body == pytest.approx(-polarity * 12e-12, rel=1e-9)
    assert abs(drain + source + body) < 1e-18


# DRIVING POINT
def test_driving_point():
    frequency = steady.PROBE * numpy.array([1 / 1.1, 1.0, 1.1])
    impedance = 1 / (1e-9 + 2j * math.pi * frequency * 10e-12)
    point = steady.driving_point(frequency, impedance, steady.PROBE)

    # 10 pF / 1 nS = 10 ms
    assert point.resistance == pytest.approx(1e9, rel=0.01)
    assert point.capacitance == pytest.approx(10e-12, rel=0.01)
    assert point.tau == pytest.approx(10e-3, rel=0.01)

    # 10 pF / 1 pS = 10 s
    leaky = steady.driving_point(frequency, 1 / (1e-12 + 2j * math.pi * frequency * 10e-12), steady.PROBE)
    assert leaky.tau == pytest.approx(10.0, rel=0.01)
    growing = steady.driving_point(frequency, 1 / (-1e-12 + 2j * math.pi * frequency * 10e-12), steady.PROBE)
    assert growing.tau == math.inf and growing.resistance == math.inf

    for probe in (frequency[0] * (1 - 1e-6), frequency[-1] * (1 + 1e-6)):
        with pytest.raises(ValueError, match="does not hold"):
            steady.driving_point(frequency, impedance, probe)


# PLAN
def plan(cycles, capacitance=0.1e-12):
    points = {node: steady.DrivingPoint(1e9, capacitance, value * PERIOD) for node, value in cycles.items()}
    return search.plan({}, 0j, points)


@pytest.mark.parametrize("cycles", [{"x1.bp": 10.0, "x1.fb": 5.0, "x1.vc": 3.0},
                                    {"x1.vc": 3.0, "x1.fb": 5.0, "x1.bp": 10.0}])
def test_plan_splits_slow_and_settling_nodes(cycles):
    found = plan(cycles)
    assert found.slow == ["x1.bp"]
    assert found.settle == max(steady.SETTLE_LEAST, math.ceil(steady.SETTLE_TIMES * 5.0))
    assert found.window == pytest.approx((found.settle + steady.MEASURED) * PERIOD)


def test_plan_limits_and_special_nodes():
    limit = steady.SETTLE_MOST / steady.SETTLE_TIMES
    assert plan({"x1.bp": limit * 1.001}).slow == ["x1.bp"]
    assert plan({"x1.bp": limit * 0.999}).slow == []
    assert plan({"x1.bp": limit * 0.999}).settle == steady.SETTLE_MOST
    assert plan({"x1.bp": 1.0}).settle == plan({}).settle == steady.SETTLE_LEAST

    assert plan({"x1.bp": -10.0}).slow == ["x1.bp"]
    assert plan({"x1.bp": -5.0}).settle == plan({"x1.bp": 5.0}).settle


def test_a_node_with_a_capacitor_is_a_candidate_however_fast():
    assert plan({"x1.rda": 1.9}, search.CANDIDATE_CAPACITANCE * 1.01).slow == ["x1.rda"]
    assert plan({"x1.rda": 1.9}, search.CANDIDATE_CAPACITANCE * 0.99).slow == []

    assert plan({"xout": 100.0}).slow == []
    assert plan({"xout": -100.0}).settle == steady.SETTLE_LEAST
    assert plan({"x1.rbrs": 100.0}).slow == [] and plan({"x1.rbrs": 100.0}).settle == steady.SETTLE_LEAST
    assert plan({"x1.nbx": 100.0}).slow == ["x1.nbx"]


# COLUMNS AGAINST THE NOISE OF A DIFFERENCE
def cycled(function, ripple=0.0, noise=0.0, error=None, seed=20261223):
    """A stand-in whose residuals come in six cycles: the function, a ripple common to every run
    (as a start phase gives), and noise of its own for each run from fixed seeds."""
    generator = numpy.random.default_rng(seed)

    def evaluate(x):
        value = numpy.atleast_1d(numpy.asarray(function(x), dtype=float))
        cycles = value[:, None] + ripple * numpy.cos(numpy.arange(6))[None, :] \
            + noise * generator.standard_normal((len(value), 6))
        found = [periodic.mean_and_noise(row) for row in cycles]
        return newton.Point(x.copy(), numpy.array([mean for mean, _ in found]),
                            numpy.array([spread for _, spread in found]), {}, cycles, error)
    return evaluate


def small(x):
    return 1e-3 * (LINEAR @ x - [3.0, 5.0])   # root (0.8, 1.4), columns of 1 to 3e-3 a unit step


def test_a_common_error_larger_than_the_columns_still_converges():
    # a ripple of 0.02 and an offset of 0.01 common to every run, against changes of 1e-3 to 3e-3
    offset = numpy.array([0.01, -0.01])
    error = numpy.abs(offset) + 0.02
    evaluate = cycled(lambda x: small(x) + offset, ripple=0.02, noise=1e-6, error=error)
    result = newton.solve(evaluate, [100.0, -100.0], [1.0, 1.0], [1e-3, 1e-3], 40, [1e3, 1e3], [1e-9, 1e-9])
    assert result.root is not None, result.reason

    # the root lies within the common error's reach of the true one: A^-1 times the error
    reach = numpy.abs(numpy.linalg.inv(1e-3 * LINEAR)) @ error
    assert numpy.all(numpy.abs(result.root.x - [0.8, 1.4]) <= reach)

    # judged against each run's own scatter, which holds the ripple, the same columns fail
    plain = cycled(lambda x: small(x) + offset, ripple=0.02, noise=1e-6)
    base = plain(numpy.zeros(2))
    base.cycles = None
    with pytest.raises(SearchError, match="column 0"):
        newton.jacobian(lambda x: without_cycles(plain(x)), base, [1.0, 1.0])


def without_cycles(point):
    point.cycles = None
    return point


@pytest.mark.parametrize("factor, fails", [(0.99, True), (1.01, False)])
def test_a_column_just_below_the_difference_noise_fails(factor, fails):
    noise = 1e-3
    draws = numpy.random.default_rng(20261223).standard_normal((2, 1, 6)) * noise
    difference = draws[1, 0] - draws[0, 0]
    spread = periodic.mean_and_noise(difference)[1]

    # the change from base to step is the slope plus the mean of the two runs' own noise
    slope = factor * 3.0 * spread - difference.mean()
    evaluate = cycled(lambda x: slope * x, noise=noise)
    base = evaluate(numpy.zeros(1))
    if fails:
        with pytest.raises(SearchError, match="below the noise of its change"):
            newton.jacobian(evaluate, base, [1.0])
    else:
        matrix, _ = newton.jacobian(evaluate, base, [1.0])
        assert matrix[0, 0] == pytest.approx(3.03 * spread)


def test_margin_and_standing():
    point = newton.Point(numpy.zeros(2), numpy.array([0.5, 0.001]), numpy.array([0.01, 0.01]), {},
                         error=numpy.array([0.1, 0.0]))
    assert numpy.allclose(point.margin(), [0.12, 0.02])
    assert newton.standing(point, ["Im", "xin"]) == "left: Im +0.5 (noise 0.01, error 0.1)"
    point.residual = numpy.array([0.05, -0.03])
    assert newton.standing(point, ["Im", "xin"]) == "left: xin -0.03 (noise 0.01, error 0)"
    assert newton.standing(newton.Point(numpy.zeros(1), numpy.zeros(1), numpy.ones(1))) == "left: none"


# BRACKET
@pytest.mark.parametrize("points, kind", [
    ([(100e-9, -2.0, 0.01), (2e-6, -0.3, 0.01)], "negative"),
    ([(2e-6, -0.3, 0.01), (100e-9, -2.0, 0.01)], "negative"),
    ([(100e-9, 0.4, 0.01), (5e-9, 0.2, 0.01)], "positive"),
    ([(5e-9, 0.2, 0.01), (100e-9, 0.4, 0.01)], "positive"),
    ([(100e-9, -2.0, 0.01), (2e-6, 0.3, 0.01)], None),
    ([(2e-6, 0.3, 0.01), (100e-9, -2.0, 0.01)], None),
    ([(100e-9, -0.009, 0.01), (2e-6, -0.3, 0.01)], None),
    ([(100e-9, -0.011, 0.01), (2e-6, -0.3, 0.01)], "negative"),
])
def test_bracket(points, kind):
    reason = search.bracket_reason(points)
    if kind is None:
        assert reason is None
    else:
        assert f"stays {kind}" in reason
        assert reason.index("5 nA" if kind == "positive" else "100 nA") < reason.index(
            "100 nA" if kind == "positive" else "2e+03 nA")


# SIDE NODES AS CURRENTS
class Sided:
    def __init__(self, matrix):
        self.side = {"xin": 0.035, "x1.crfmid": 0.02}
        self.side_matrix = numpy.array(matrix)


SIDE_MATRIX = [[-1.2e-10, 1.16e-10], [1.2e-10, -1.41e-10]]


def test_side_residuals_as_currents():
    plan = search.Plan(["xin", "x1.bp"], 16, {}, 0j, {}, side=("xin", "x1.crfmid"))
    finder = search.Search(None, plan, log=None)
    point = newton.Point(numpy.zeros(3), numpy.array([0.1, 35.0, 7.0]), numpy.ones(3),
                         {"figures": Sided(SIDE_MATRIX)})

    # with the inner net at rest: -1.2e-10 - 1.16e-10 * 1.2e-10 / -1.41e-10 = -2.1277e-11 A/V,
    # so 35 mV off is 0.7447 pA into XIN; BP's row stays in pA
    assert numpy.allclose(finder.currents(point), [0.1, 0.74468, 7.0], rtol=1e-4)
    jacobian = numpy.array([[1.0, 2.0, 3.0], [-11.0, -12.0, 0.5], [4.0, 5.0, 6.0]])
    assert numpy.allclose(finder.currents(point, jacobian)[1], 0.021277 * jacobian[1], rtol=1e-4)

    # both solved nets unknown: the whole conductance block, 1e9 pA per mV per A/V
    plan.slow = ["xin", "x1.crfmid"]
    rows = finder.to_current(point)
    assert numpy.allclose(rows, -numpy.array(SIDE_MATRIX) * 1e9)


def test_steps_of_xin_over_the_gain():
    plan = search.Plan(["xin", "x1.bp"], 16, {}, 0j, {}, gain=12.0, side=("xin",))
    finder = search.Search(None, plan, log=None)
    assert finder.arrays(search.STEP) == [0.15, 0.25, 3.0]
    assert finder.arrays(search.TOLERANCE) == pytest.approx([0.005, 0.025, 0.3])
    assert finder.arrays(search.LARGEST) == [0.7, 40.0, 40.0]
    assert finder.arrays(search.FLOOR) == [0.005, 0.01, 0.01]
    plan.gain = 0.5
    assert finder.arrays(search.STEP)[1] == 3.0


def test_a_noisy_start_does_not_hide_a_better_step():
    # the start's own run is noisy (10) and every later run quiet (1e-3); on the start's scale the
    # step from 99 to 89 is a gain, on each point's own scale it would look a loss of 9000 times
    def evaluate(x):
        return newton.Point(x.copy(), x - 1.0, numpy.array([10.0 if x[0] == 100.0 else 1e-3]))
    result = newton.solve(evaluate, [100.0], [1.0], [1e-6], 40, [10.0], [1e-9], matrix=numpy.eye(1))
    assert result.root is not None and result.root.x[0] == pytest.approx(1.0, abs=1e-6)
