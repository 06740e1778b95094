"""Newton's method on residuals that carry noise, and the damping of the linear system at a root."""

from dataclasses import dataclass, field

import numpy

from .periodic import mean_and_noise


class SearchError(RuntimeError):
    """The search cannot go on: a column of the Jacobian is lost in the noise, or a step failed."""


@dataclass
class Point:
    """One evaluation: the unknowns, the residuals, each residual's noise and whatever else it measured.

    cycles holds each residual's value in every measured cycle, a row each, where the evaluation
    has them. error is each residual's absolute error, which the start phase and the tolerances
    give and which the scatter over the cycles does not show.
    """
    x: numpy.ndarray
    residual: numpy.ndarray
    noise: numpy.ndarray
    extra: dict = field(default_factory=dict)
    cycles: numpy.ndarray = None
    error: numpy.ndarray = None

    def margin(self):
        """How far from zero each residual can be and still count as zero."""
        error = self.error if self.error is not None else 0.0
        return 2 * self.noise + error


@dataclass
class Result:
    root: Point = None          # None when no root was found
    jacobian: numpy.ndarray = None
    evaluations: int = 0
    history: list = field(default_factory=list)
    reason: str = ""


def difference_noise(base, point):
    """The noise of each residual's change from base to point.

    Where both points have their cycles, it is the noise of the cycle-by-cycle difference, in
    which the errors common to two runs from one start (the start phase, the tolerances) cancel;
    otherwise the larger of the two noises.
    """
    if base.cycles is not None and point.cycles is not None:
        difference = numpy.asarray(point.cycles) - numpy.asarray(base.cycles)
        return numpy.array([mean_and_noise(row)[1] for row in difference])
    return numpy.maximum(base.noise, point.noise)


def jacobian(evaluate, base, steps, least=3.0, names=None, residuals=None):
    """Forward-difference Jacobian around base; a column whose largest change is below least times
    the noise of that change fails. names label the unknowns in the failure, and residuals the
    residuals, where they differ."""
    size = len(base.x)
    matrix = numpy.zeros((len(base.residual), size))
    points = []
    for column in range(size):
        x = base.x.copy()
        x[column] += steps[column]
        point = evaluate(x)
        points.append(point)
        change = point.residual - base.residual
        noise = numpy.maximum(difference_noise(base, point), 1e-300)
        ratio = numpy.abs(change) / noise
        if not numpy.max(ratio) >= least:
            label = names[column] if names else f"column {column}"
            row = int(numpy.argmax(ratio))
            labels = residuals or names
            residual = labels[row] if labels else f"residual {row}"
            raise SearchError(f"the Jacobian's column for {label} is below the noise of its change "
                              f"(largest change {ratio[row]:.2f} times the noise, {change[row]:+.3g} against "
                              f"{noise[row]:.3g} in the residual of {residual})")
        matrix[:, column] = change / steps[column]
    return matrix, points


def broyden(matrix, step, change):
    """Broyden's rank-one update of a Jacobian after a step and the change of residuals it gave."""
    return matrix + numpy.outer(change - matrix @ step, step) / (step @ step)


def solve(evaluate, x0, steps, tolerance, limit, largest, floor, give_up=None, matrix=None, accept=None,
          names=None, residuals=None):
    """Newton's method with a finite-difference Jacobian and Broyden updates.

    evaluate(x) returns a Point. tolerance is the step of each unknown below which it counts as
    found, largest the longest step allowed in each, and floor the least residual of each that
    matters, beside its noise. A point converges when every step is within tolerance or every
    residual is within twice its noise. give_up(point) returns a reason to stop without a root, or
    None. limit counts every evaluation, the Jacobian's included. A matrix given is used in place
    of the first finite-difference Jacobian. accept(point, evaluate) is called with each point that
    the search moves to, the first included, and returns the point to go on from; it may evaluate
    again through the counted evaluate that it is given. A residual within twice its noise plus
    its absolute error counts as zero.
    """
    result = Result()
    steps, tolerance, largest, floor = (numpy.asarray(v, dtype=float) for v in (steps, tolerance, largest, floor))

    def counted(x):
        if result.evaluations >= limit:
            raise SearchError(f"no root within {limit} evaluations")
        result.evaluations += 1
        point = evaluate(numpy.asarray(x, dtype=float))
        result.history.append(point)
        return point

    def lower(trial, point):
        """Whether trial's residuals are smaller than point's, both measured on one scale: a point
        whose own run is noisy must not look the better for it."""
        scale = numpy.maximum.reduce([trial.noise, point.noise, floor] +
                                     [p.error for p in (trial, point) if p.error is not None])
        return numpy.linalg.norm(trial.residual / scale) < numpy.linalg.norm(point.residual / scale)

    try:
        point = counted(x0)
        if accept:
            point = accept(point, counted)
        reason = give_up(point) if give_up else None
        if reason:
            result.reason = reason
            return result
        fresh = matrix is None
        if fresh:
            matrix, _ = jacobian(counted, point, steps, names=names, residuals=residuals)
        while True:
            reason = give_up(point) if give_up else None
            if reason:
                result.reason = reason
                return result
            try:
                step = -numpy.linalg.solve(matrix, point.residual)
            except numpy.linalg.LinAlgError:
                raise SearchError("the Jacobian is singular") from None
            if numpy.all(numpy.abs(step) <= tolerance) or numpy.all(numpy.abs(point.residual) <= point.margin()):
                result.root, result.jacobian = point, matrix
                return result
            step *= min(1.0, float(numpy.min(largest / numpy.maximum(numpy.abs(step), 1e-300))))
            trial = counted(point.x + step)
            if not lower(trial, point) and not fresh:
                # A Broyden matrix that led astray: take a fresh one at the better point.
                matrix, _ = jacobian(counted, point, steps, names=names, residuals=residuals)
                fresh = True
                continue
            if not lower(trial, point):
                step /= 4
                trial = counted(point.x + step)
                if not lower(trial, point):
                    raise SearchError("no step along Newton's direction lowers the residuals; "
                                      + standing(point, residuals or names))
            matrix = broyden(matrix, trial.x - point.x, trial.residual - point.residual)
            point, fresh = trial, False
            if accept:
                point = accept(point, counted)
    except SearchError as error:
        result.reason = str(error)
        return result


def standing(point, names=None):
    """The residuals that are not yet zero at a point, each with its noise and absolute error."""
    names = names or [f"residual {index}" for index in range(len(point.residual))]
    error = point.error if point.error is not None else numpy.zeros(len(point.residual))
    cells = [f"{name} {value:+.4g} (noise {noise:.2g}, error {own:.2g})"
             for name, value, noise, own, margin in zip(names, point.residual, point.noise, error, point.margin())
             if abs(value) > margin]
    return "left: " + (", ".join(cells) if cells else "none")


def damping(rates, slowest_rate):
    """The least damping ratio among the eigenvalues of a rate matrix slower than slowest_rate.

    A real negative eigenvalue counts 1, a growing mode below 0, and a mode at zero is no damping
    at all and counts 0.
    """
    values = numpy.linalg.eigvals(numpy.asarray(rates, dtype=float))
    slow = [value for value in values if abs(value) < slowest_rate]
    if not slow:
        raise SearchError("no mode of the loop is slower than the evaluation window")
    ratios = [(-value.real / abs(value)) if abs(value) > 0 else 0.0 for value in slow]
    return min(ratios), slow
