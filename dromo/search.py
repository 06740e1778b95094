"""The steady search on xo_top's slow state, and the regulation loop's damping at its root."""

import math
from dataclasses import dataclass, field

import numpy

from . import newton
from .steady import FAST, STATIC, MEASURED, PERIOD, SETTLE_LEAST, SETTLE_MOST, SETTLE_TIMES, IM_LEAST, IM_MOST, LIMIT

SWING_GUESS = 0.10                   # V across the pins that the first Im aims at
ALTERNATION = 0.05                   # even and odd cycles that differ more than this are a period-2 state
STEP = {"im": 0.15, "node": 3.0}     # finite-difference steps: ln Im, and mV
TOLERANCE = {"im": 0.005, "node": 0.3}
LARGEST = {"im": 0.7, "node": 40.0}
FLOOR = {"im": 0.005, "node": 0.01}  # Rnet over Rm, and pA
INJECTED_MV = 5.0                    # drift that each injection aims at over one evaluation
WARM = 32                            # cycles of the run that the search starts from
RETAINED = 0.5                       # least fraction of its preset that an unknown keeps


@dataclass
class Plan:
    """Which nodes are unknowns at a corner, and how long each evaluation settles."""
    slow: list
    settle: int
    levels: dict
    across: complex
    points: dict
    retained: dict = field(default_factory=dict)

    @property
    def window(self):
        return (self.settle + MEASURED) * PERIOD


def plan(levels, across, points):
    """Unknowns and settling cycles from each node's measured time constant.

    A node that would need more than SETTLE_MOST cycles to settle is a candidate unknown; the
    evaluation settles for SETTLE_TIMES time constants of the slowest node that is not. A negative
    time constant is an inductive admittance, a node inside a loop, and counts by its size. XOUT
    follows XIN and the supply within a cycle, and its admittance shows the loops through them, so
    it does not count.
    """
    cycles = {node: point.tau / PERIOD for node, point in points.items()}
    slow = [node for node, tau in cycles.items()
            if node not in FAST and not STATIC.match(node) and SETTLE_TIMES * abs(tau) > SETTLE_MOST]
    fast = [abs(tau) for node, tau in cycles.items() if node not in slow and not STATIC.match(node) and node not in FAST]
    settle = max(SETTLE_LEAST, math.ceil(SETTLE_TIMES * max(fast, default=0)))
    return Plan(slow, settle, levels, across, points)


@dataclass
class Root:
    point: newton.Point
    jacobian: numpy.ndarray
    presets: dict
    evaluations: int
    figures: object = None


@dataclass
class Outcome:
    root: Root = None
    reason: str = ""
    evaluations: int = 0
    history: list = field(default_factory=list)


class Search:
    """The Newton search on x = (ln(Im / 1 nA), each slow node's mean in mV).

    Every evaluation starts each held node where the point that the search stands on ended, one
    whole cycle of Im later, so only the change of the unknowns has to settle. A slow node starts
    at its new mean plus where its waveform stood against its mean then.
    """

    def __init__(self, bench, plan, log=print):
        self.log = log
        self.bench = bench
        self.plan = plan
        self.base = None

    @property
    def cycles(self):
        return self.plan.settle + MEASURED

    def state(self, x):
        state = dict(self.base.end)
        for node, millivolts in zip(self.plan.slow, x[1:]):
            state[node] = millivolts * 1e-3 + self.base.end[node] - self.base.last[node]
        return state

    def evaluate(self, x, injections=None, phase=0.0):
        im = math.exp(x[0]) * 1e-9
        figures = self.bench.run(im, self.state(x), self.cycles, self.plan.settle, injections, phase)
        residual = [figures.rnet_ratio] + [figures.currents[node] * 1e12 for node in self.plan.slow]
        noise = [figures.rnet_noise] + [figures.noise[node] * 1e12 for node in self.plan.slow]
        if self.log:
            cells = [f"Im {im * 1e9:.4g} nA", f"Rnet/Rm {residual[0]:+.4f} ({noise[0]:.2g})"]
            for index, node in enumerate(self.plan.slow, start=1):
                cells.append(f"{node} {x[index]:.2f} mV {residual[index]:+.4g} pA ({noise[index]:.2g})")
            cells.append(f"swing {figures.swing * 1e3:.1f} mV")
            self.log(", ".join(cells))
        return newton.Point(numpy.array(x, dtype=float), numpy.array(residual), numpy.array(noise),
                            {"figures": figures, "im": im})

    def accept(self, point, evaluate=None):
        """Move the start state to where point's run ended and, given evaluate, measure point again
        from there, so that the point and the runs around it start alike."""
        self.base = point.extra["figures"]
        return evaluate(point.x) if evaluate else point

    def arrays(self, kind):
        return [kind["im"]] + [kind["node"]] * len(self.plan.slow)

    def warm_up(self, cycles=WARM, im=None):
        """From the zero-amplitude point, Im in sine phase for some cycles: the state that the search
        starts from, and its x."""
        im = im or SWING_GUESS / abs(self.plan.across)
        self.base = self.bench.run(im, None, cycles, cycles - MEASURED, phase=-math.pi / 2)
        return numpy.array([math.log(im * 1e9)] + [self.base.means[node] * 1e3 for node in self.plan.slow])

    def sort(self, x, retained=RETAINED):
        """Keep as unknowns only the nodes that hold a preset: each node that the plan marks slow is
        started INJECTED_MV off in turn, and an unknown keeps at least retained of that over the
        measured cycles. Returns x for the nodes kept."""
        base = self.accept(self.evaluate(x), self.evaluate)
        kept = []
        for index, node in enumerate(self.plan.slow, start=1):
            moved = base.x.copy()
            moved[index] += INJECTED_MV
            shifted = self.evaluate(moved).extra["figures"].means[node] - base.extra["figures"].means[node]
            fraction = shifted * 1e3 / INJECTED_MV
            self.plan.retained[node] = fraction
            if fraction >= retained:
                kept.append(index)
        self.plan.slow = [self.plan.slow[index - 1] for index in kept]
        return numpy.concatenate([x[:1], x[kept]]) if kept else x[:1]

    def give_up(self, point):
        im = point.extra["im"]
        figures = point.extra["figures"]
        if figures.alternation > ALTERNATION:
            low, high = min(figures.swings), max(figures.swings)
            return (f"no root: the oscillation alternates from cycle to cycle at Im {im * 1e9:.3g} nA "
                    f"(XOUT swings {low * 1e3:.0f} and {high * 1e3:.0f} mV), a period-2 state")
        if im < IM_LEAST and point.residual[0] > 0:
            return f"no root: the net resistance is still positive ({point.residual[0]:.3g} Rm) at Im {im:.3g} A"
        if im > IM_MOST:
            return f"no root: Im has run past {IM_MOST:.3g} A"
        return None

    def run(self, x0=None, matrix=None, limit=LIMIT):
        warm = 0
        if x0 is None:
            x0 = self.warm_up()
            count = len(self.plan.slow)
            x0 = self.sort(x0)
            warm = 3 + count
            for node, fraction in self.plan.retained.items():
                if self.log:
                    self.log(f"node {node} keeps {fraction:.2f} of a {INJECTED_MV:g} mV preset: "
                             f"{'unknown' if node in self.plan.slow else 'settles'}")
        result = newton.solve(self.evaluate, x0, self.arrays(STEP), self.arrays(TOLERANCE), limit,
                              self.arrays(LARGEST), self.arrays(FLOOR), give_up=self.give_up, matrix=matrix,
                              accept=self.accept, names=["Im"] + self.plan.slow)
        outcome = Outcome(reason=result.reason, evaluations=result.evaluations + warm, history=result.history)
        if result.root is not None:
            point = result.root
            outcome.root = Root(point, result.jacobian, self.state(point.x), result.evaluations,
                                point.extra["figures"])
        return outcome


# DAMPING
def inverse_capacitance(search, point, jacobian):
    """The slow nodes' inverse capacitance matrix, in 1/F, from one run a node with a known current
    injected, each against a run from the same start without it.

    Over a run the injected node and those coupled to it drift as dV/dt = C^-1 (G dV + dI), with
    G the conductance block of the Jacobian; both sides are fitted over every cycle of the runs.
    """
    slow = search.plan.slow
    if not slow:
        return numpy.zeros((0, 0))
    im, state = point.extra["im"], search.state(point.x)
    base = search.bench.run(im, state, search.cycles, search.plan.settle)
    conductance = jacobian[1:, 1:] * 1e-12 / 1e-3
    rows, targets = [], []
    for index, node in enumerate(slow):
        capacitance = search.plan.points[node].capacitance
        capacitance = capacitance if numpy.isfinite(capacitance) and capacitance > 0 else 10e-12
        current = capacitance * INJECTED_MV * 1e-3 / search.plan.window
        injected = search.bench.run(im, state, search.cycles, search.plan.settle, {node: current})
        drift = numpy.array([injected.node_cycles[n] - base.node_cycles[n] for n in slow]).T
        charge = numpy.cumsum(drift, axis=0) * PERIOD - drift * PERIOD / 2
        time = (numpy.arange(len(drift)) + 0.5) * PERIOD
        source = numpy.zeros(len(slow))
        source[index] = current
        rows.append(charge @ conductance.T + numpy.outer(time, source))
        targets.append(drift)
    solution, *_ = numpy.linalg.lstsq(numpy.vstack(rows), numpy.vstack(targets), rcond=None)
    return solution.T


def rate_matrix(jacobian, inverse_c, rm, lm):
    """The small-signal rates of (ln Im, slow nodes in V) at the root, in 1/s.

    The envelope obeys d ln(Im)/dt = -Rnet / (2 Lm) with Rnet = Rm times the first residual; each
    slow node obeys dV/dt = C^-1 I with I in A. The Jacobian is in the search's units: residuals
    of Rnet/Rm and pA against ln Im and mV.
    """
    scale = numpy.ones(jacobian.shape[1])
    scale[1:] = 1e3                      # per mV to per V
    per_unit = jacobian * scale
    rates = numpy.zeros_like(per_unit)
    rates[0] = -rm / (2 * lm) * per_unit[0]
    rates[1:] = inverse_c @ (per_unit[1:] * 1e-12)
    return rates
