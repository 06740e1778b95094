"""The steady search on xo_top's slow state, and the regulation loop's damping at its root."""

import math
from dataclasses import dataclass, field

import numpy

from . import newton
from .steady import FAST, STATIC, MEASURED, PERIOD, SETTLE_LEAST, SETTLE_MOST, SETTLE_TIMES, IM_LEAST, IM_MOST, LIMIT

SWING_GUESS = 0.18                   # V across the pins that the first Im aims at, near the detector's swing
ALTERNATION = 0.05                   # even and odd cycles that differ more than this are a period-2 state
# Units: ln Im; mV for a node; the residuals are Rnet over Rm, pA of DC-path current, and mV of
# offset for the nodes that the side run solves (XIN and Rf's inner net).
STEP = {"im": 0.15, "node": 3.0, "side": 3.0}
TOLERANCE = {"im": 0.005, "node": 0.3, "side": 0.3}
LARGEST = {"im": 0.7, "node": 40.0, "side": 40.0}
FLOOR = {"im": 0.005, "node": 0.01, "side": 0.01}
INJECTED_MV = 5.0                    # drift that each injection aims at over one evaluation
WARM = 32                            # cycles of the run that the search starts from
RETAINED = 0.5                       # least fraction of its preset that an unknown keeps
BRACKET = 3.0                        # ln Im either side of the start within which Rnet must change sign
SINE = math.pi / 2
# A node with this much capacitance is tested as a candidate whatever its time constant at zero
# amplitude. The detector's output integrates on 4 pF, but at zero amplitude it rails, where it
# read 1.9 cycles at ff_hot.
CANDIDATE_CAPACITANCE = 1e-12


@dataclass
class Plan:
    """Which nodes are unknowns at a corner, and how long each evaluation settles."""
    slow: list
    settle: int
    levels: dict
    across: complex
    points: dict
    retained: dict = field(default_factory=dict)
    gain: float = 1.0                # the inverter's gain from XIN to XOUT at the start-up point
    side: tuple = ()                 # nodes whose residual is the side run's offset
    candidates: list = field(default_factory=list)

    @property
    def window(self):
        return (self.settle + MEASURED) * PERIOD

    def scale(self, node):
        """A step of XIN moves XOUT by the inverter's gain, so XIN's steps are that much shorter."""
        return max(1.0, self.gain) if node == "xin" else 1.0


def plan(levels, across, points, gain=1.0, side=()):
    """Unknowns and settling cycles from each node's measured time constant.

    A node that would need more than SETTLE_MOST cycles to settle is a candidate unknown; the
    evaluation settles for SETTLE_TIMES time constants of the slowest node that is not. A negative
    time constant is an inductive admittance, a node inside a loop, and counts by its size. A node
    with CANDIDATE_CAPACITANCE or more is a candidate too. XOUT follows XIN and the supply within
    a cycle, and its admittance shows the loops through them, so it does not count.
    """
    cycles = {node: point.tau / PERIOD for node, point in points.items()}
    slow = [node for node, tau in cycles.items()
            if node not in FAST and not STATIC.match(node)
            and (SETTLE_TIMES * abs(tau) > SETTLE_MOST or points[node].capacitance >= CANDIDATE_CAPACITANCE)]
    fast = [abs(tau) for node, tau in cycles.items() if node not in slow and not STATIC.match(node) and node not in FAST]
    settle = max(SETTLE_LEAST, math.ceil(SETTLE_TIMES * max(fast, default=0)))
    return Plan(slow, settle, levels, across, points, gain=gain, side=tuple(side), candidates=list(slow))


def start(bench):
    """The plan of a bench from its zero-amplitude point, with its side run's nodes."""
    levels, across, points, gain = bench.start()
    return plan(levels, across, points, gain, bench.side.solved)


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
    last: newton.Point = None        # the point that the search stood on when it stopped
    first: newton.Point = None       # the first point that it stood on


@dataclass
class State:
    """Where a run ended: each held node at the last instant and its mean over the last cycle."""
    end: dict
    last: dict


def bracket_reason(points):
    """Why Rnet brackets no root over points given as (Im, Rnet over Rm, margin), in any order, or
    None where it changes sign or is within its margin of zero at one of them."""
    if any(abs(rnet) <= margin for _, rnet, margin in points):
        return None
    if all(rnet > 0 for _, rnet, _ in points):
        kind = "positive"
    elif all(rnet < 0 for _, rnet, _ in points):
        kind = "negative"
    else:
        return None
    cells = ", ".join(f"{rnet:+.3g} Rm at {im * 1e9:.3g} nA" for im, rnet, _ in sorted(points))
    return f"no root: Rnet stays {kind} ({cells})"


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
        self.error = None
        self.checked = False
        self.standing = None             # the point that the search stands on
        self.first = None                # the first point that it stood on

    @property
    def cycles(self):
        return self.plan.settle + MEASURED

    @property
    def names(self):
        return ["Im"] + self.plan.slow

    @property
    def residuals(self):
        return ["Rnet"] + self.plan.slow

    def state(self, x):
        state = dict(self.base.end)
        for node, millivolts in zip(self.plan.slow, x[1:]):
            state[node] = millivolts * 1e-3 + self.base.end[node] - self.base.last[node]
        return state

    def evaluate(self, x, injections=None, phase=0.0):
        """One run from the state at x. A start at another phase of Im runs the state on by that
        fraction of a cycle first, so the slow nodes stand where they would then."""
        im = math.exp(x[0]) * 1e-9
        state = self.state(x)
        if phase:
            state = self.bench.advance(im, state, phase / (2 * math.pi))
        figures = self.bench.run(im, state, self.cycles, self.plan.settle, injections, phase)
        residual, noise, cycles = [figures.rnet_ratio], [figures.rnet_noise], [numpy.array(figures.rnet_cycles)]
        for node in self.plan.slow:
            if node in self.plan.side:
                residual.append(figures.side[node] * 1e3)
                noise.append(figures.side_noise[node] * 1e3)
                cycles.append(figures.side_cycles[node] * 1e3)
            else:
                residual.append(figures.currents[node] * 1e12)
                noise.append(figures.noise[node] * 1e12)
                cycles.append(figures.current_cycles[node] * 1e12)
        if self.log:
            cells = [f"Im {im * 1e9:.4g} nA", f"Rnet/Rm {residual[0]:+.4f} ({noise[0]:.2g})"]
            for index, node in enumerate(self.plan.slow, start=1):
                unit = "mV off" if node in self.plan.side else "pA"
                cells.append(f"{node} {x[index]:.2f} mV {residual[index]:+.4g} {unit} ({noise[index]:.2g})")
            cells.append(f"swing {figures.swing * 1e3:.1f} mV")
            if phase:
                cells.append(f"phase {phase:.3g}")
            self.log(", ".join(cells))
        return newton.Point(numpy.array(x, dtype=float), numpy.array(residual), numpy.array(noise),
                            {"figures": figures, "im": im}, numpy.array(cycles), self.error)

    def accept(self, point, evaluate=None):
        """Move the start state to where point's run ended and, given evaluate, measure point again
        from there, so that the point and the runs around it start alike. The first point so
        measured also gives the residuals' absolute error and must bracket a root on Rnet."""
        self.base = point.extra["figures"]
        if evaluate is None:
            return point
        again = evaluate(point.x)
        self.standing = again
        self.first = self.first or again
        if not self.checked:
            self.checked = True
            sine = self.evaluate(point.x, phase=SINE)
            self.error = numpy.abs(sine.residual - again.residual)
            again.error = self.error
            if self.log:
                self.log("absolute error from a sine start: " + ", ".join(
                    f"{name} {value:.3g}" for name, value in zip(self.residuals, self.error)))
            reason = self.bracket(again)
            if reason:
                raise newton.SearchError(reason)
        return again

    def bracket(self, point):
        """A run at Im moved by BRACKET, within IM_LEAST and IM_MOST, toward the root that point's
        sign of Rnet implies."""
        rnet, margin = point.residual[0], point.margin()[0]
        if abs(rnet) <= margin:
            return None
        moved = point.x.copy()
        if rnet < 0:
            moved[0] = min(moved[0] + BRACKET, math.log(IM_MOST * 1e9))
        else:
            moved[0] = max(moved[0] - BRACKET, math.log(IM_LEAST * 1e9))
        other = self.evaluate(moved)
        return bracket_reason([(point.extra["im"], rnet, margin),
                               (other.extra["im"], other.residual[0], other.margin()[0])])

    def arrays(self, kind):
        """One value of a table for each unknown; XIN's step and tolerance are over the inverter's gain."""
        values = [kind["im"]]
        for node in self.plan.slow:
            value = kind["side" if node in self.plan.side else "node"]
            values.append(value / self.plan.scale(node) if kind is STEP or kind is TOLERANCE else value)
        return values

    def warm_up(self, cycles=WARM, im=None):
        """From the zero-amplitude point, Im in sine phase for some cycles: the state that the search
        starts from, and its x. The holds start every net at the plan's levels, because a
        transient's own operating point can put a net that only a pseudo-resistor reaches at
        another of its DC solutions (191 V on a stand-in's XIN)."""
        im = im or SWING_GUESS / abs(self.plan.across)
        self.base = self.bench.run(im, self.plan.levels, cycles, cycles - MEASURED, phase=-math.pi / 2)
        return numpy.array([math.log(im * 1e9)] + [self.base.means[node] * 1e3 for node in self.plan.slow])

    def resume(self, kept):
        """The state and x of a kept start; a net that it does not hold starts at its zero-amplitude
        level, and a node without a kept mean at its mean over the kept last cycle."""
        end, last = dict(self.plan.levels), dict(self.plan.levels)
        end.update({node: value for node, value in kept["end"].items() if node in end})
        last.update({node: value for node, value in kept["last"].items() if node in last})
        self.base = State(end, last)
        if kept["candidates"] == self.plan.candidates:
            self.plan.slow = [node for node in kept["unknowns"] if node in self.plan.candidates]
            self.plan.retained = dict(kept["retained"])
        means = kept["x"]
        return numpy.array([math.log(kept["im"] * 1e9)] +
                           [means.get(node, last[node] * 1e3) for node in self.plan.slow])

    def sort(self, x, retained=RETAINED):
        """Keep as unknowns only the nodes that hold a preset: each node that the plan marks slow is
        started INJECTED_MV off in turn (XIN that over the inverter's gain), and an unknown keeps
        at least retained of that over the measured cycles. Returns x for the nodes kept."""
        base = self.accept(self.evaluate(x), None)
        base = self.evaluate(x)
        kept = []
        for index, node in enumerate(self.plan.slow, start=1):
            preset = INJECTED_MV / self.plan.scale(node)
            moved = base.x.copy()
            moved[index] += preset
            shifted = self.evaluate(moved).extra["figures"].means[node] - base.extra["figures"].means[node]
            fraction = shifted * 1e3 / preset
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

    def run(self, start=None, matrix=None, limit=LIMIT):
        """The search from a kept start, or from the zero-amplitude point where none is given."""
        warm = 0
        count = len(self.plan.slow)
        if start is None:
            x0 = self.sort(self.warm_up())
            warm = 3 + count
        else:
            x0 = self.resume(start)
            if self.plan.retained:
                if matrix is None and start.get("jacobian") and start["unknowns"] == self.plan.slow:
                    matrix = numpy.array(start["jacobian"])
            else:
                x0 = self.sort(x0)
                warm = 2 + count
        if self.log:
            for node, fraction in self.plan.retained.items():
                self.log(f"node {node} keeps {fraction:.2f} of its preset: "
                         f"{'unknown' if node in self.plan.slow else 'settles'}")
        result = newton.solve(self.evaluate, x0, self.arrays(STEP), self.arrays(TOLERANCE), limit,
                              self.arrays(LARGEST), self.arrays(FLOOR), give_up=self.give_up, matrix=matrix,
                              accept=self.accept, names=self.names, residuals=self.residuals)
        outcome = Outcome(reason=result.reason, evaluations=result.evaluations + warm, history=result.history)
        outcome.last = self.standing or (result.history[-1] if result.history else None)
        outcome.first = self.first
        if result.root is not None:
            point = result.root
            outcome.root = Root(point, result.jacobian, self.state(point.x), result.evaluations,
                                point.extra["figures"])
        return outcome

    def from_sine(self, root):
        """The root found again from a sine start: one Newton step with the root's Jacobian from the
        residuals of a sine start at the root, and a sine-start run there. Returns that run's point;
        the figures' tolerance is their change from the root to it."""
        self.accept(root.point)
        sine = self.evaluate(root.point.x, phase=SINE)
        step = -numpy.linalg.solve(root.jacobian, sine.residual)
        largest = numpy.array(self.arrays(LARGEST))
        step *= min(1.0, float(numpy.min(largest / numpy.maximum(numpy.abs(step), 1e-300))))
        return self.evaluate(root.point.x + step, phase=SINE)

    def to_current(self, point):
        """Rows that turn the node residuals into pA: one for a DC-path residual, and for the nodes
        that the side run solves, minus their conductance with the other solved nodes at rest."""
        slow = self.plan.slow
        rows = numpy.eye(len(slow))
        solved = [node for node in slow if node in self.plan.side]
        if not solved:
            return rows
        figures = point.extra["figures"]
        order = list(figures.side)
        matrix = figures.side_matrix
        inside = [order.index(node) for node in solved]
        outside = [index for index in range(len(order)) if index not in inside]
        reduced = matrix[numpy.ix_(inside, inside)]
        if outside:
            reduced = reduced - matrix[numpy.ix_(inside, outside)] @ numpy.linalg.solve(
                matrix[numpy.ix_(outside, outside)], matrix[numpy.ix_(outside, inside)])
        at = [slow.index(node) for node in solved]
        rows[numpy.ix_(at, at)] = -reduced * 1e9      # A/V times mV into pA
        return rows

    def currents(self, point, jacobian=None):
        """The residuals, or a Jacobian, with every node row in pA."""
        rows = self.to_current(point)
        if jacobian is None:
            value = numpy.array(point.residual, dtype=float)
            value[1:] = rows @ value[1:]
            return value
        value = numpy.array(jacobian, dtype=float)
        value[1:] = rows @ value[1:]
        return value


# DAMPING
def inverse_capacitance(search, point, jacobian):
    """The slow nodes' inverse capacitance matrix, in 1/F, from one run a node with a known current
    injected, each against a run from the same start without it. The Jacobian's node rows are in pA.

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
    slow node obeys dV/dt = C^-1 I with I in A. The Jacobian is in the search's units with every
    node row in pA: residuals of Rnet/Rm and pA against ln Im and mV.
    """
    scale = numpy.ones(jacobian.shape[1])
    scale[1:] = 1e3                      # per mV to per V
    per_unit = jacobian * scale
    rates = numpy.zeros_like(per_unit)
    rates[0] = -rm / (2 * lm) * per_unit[0]
    rates[1:] = inverse_c @ (per_unit[1:] * 1e-12)
    return rates
