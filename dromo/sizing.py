"""Small-signal sizing of xo_core: Gm,eq with the bulk feedback, negative resistance and load."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

FREQUENCY = 32768.0   # Hz; every value here is in SI units
OMEGA = 2 * math.pi * FREQUENCY


class SizingError(ValueError):
    pass


class CaseError(ValueError):
    pass


# CASE FILES
def load_case(path, positive=()):
    """Read a TOML case file; every key in positive must be present, finite and above zero."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CaseError(f"case file {path} does not exist") from None
    try:
        case = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"case file {path} is not valid TOML: {error}") from None
    for key in positive:
        if key not in case:
            raise CaseError(f"case file {path} has no {key}")
        value = case[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CaseError(f"case file {path}: {key} must be a number, got {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise CaseError(f"case file {path}: {key} must be finite and above zero, got {value!r}")
    return case


@dataclass(frozen=True)
class Crystal:
    frequency: float   # oscillation frequency at the rated load
    rm: float
    cm: float
    c0: float
    cl: float          # rated load
    cpin: float        # each pin to ground

    @classmethod
    def from_case(cls, path):
        case = load_case(path, ("frequency", "rm", "cm", "c0", "cl", "cpin"))
        return cls(*(float(case[key]) for key in ("frequency", "rm", "cm", "c0", "cl", "cpin")))

    @property
    def series_frequency(self):
        return self.frequency / (1 + self.cm / (2 * (self.c0 + self.cl)))

    @property
    def lm(self):
        return 1 / ((2 * math.pi * self.series_frequency) ** 2 * self.cm)

    def motional_impedance(self, omega):
        return complex(self.rm, omega * self.lm - 1 / (omega * self.cm))


# GM-CELL
def loop_gain(gmb, gds, feedback_gain):
    return feedback_gain * gmb / gds


def loop_gain_per_bulk(gmbp, gmbn, gds, feedback_p, feedback_n):
    return (feedback_p * gmbp + feedback_n * gmbn) / gds


def inverter_gmeq(gm, gds):
    return gm - gds


def paper_gmeq(gm, gds, loop):
    """Equation (1) of the reference paper, section III.A."""
    if loop >= 1:
        raise SizingError(f"equation (1) needs a loop gain below 1, got {loop:.3g}")
    return gm / (1 - loop) - (1 - loop) * gds


def paper_gm(gmeq, gds, loop):
    """The gm that equation (1) needs for a given Gm,eq."""
    if loop >= 1:
        raise SizingError(f"equation (1) needs a loop gain below 1, got {loop:.3g}")
    return (1 - loop) * (gmeq + (1 - loop) * gds)


def admittance_gmeq(gm, gds, loop):
    return gm - (1 - loop) * gds


def paper_boost(gm, gds, loop):
    return paper_gmeq(gm, gds, loop) / inverter_gmeq(gm, gds)


def admittance_boost(gm, gds, loop):
    return admittance_gmeq(gm, gds, loop) / inverter_gmeq(gm, gds)


# BULK LOOP
@dataclass(frozen=True)
class Bulk:
    gmb: float
    coupling: float     # C1 or C2, from FB
    capacitance: float  # bulk to ground
    pull: float         # DC pull resistance


@dataclass(frozen=True)
class BulkLoop:
    gmf: float          # feedback inverter
    gdsf: float
    cfb: float          # total load at FB
    gds: float          # at XOUT
    cout: float
    bulks: tuple

    def gain(self, frequency):
        s = 2j * math.pi * frequency
        total = 0j
        for bulk in self.bulks:
            coupling = s * bulk.coupling * bulk.pull / (1 + s * (bulk.coupling + bulk.capacitance) * bulk.pull)
            total += self.gmf / (self.gdsf + s * self.cfb) * coupling * bulk.gmb
        return total / (self.gds + s * self.cout)


def series(one, other):
    return one * other / (one + other)


def fb_load(c1, cbp, c2, cbn, own=0.0):
    """C1 and C2 in series with their bulks, plus FB's own capacitance."""
    return series(c1, cbp) + series(c2, cbn) + own


@dataclass(frozen=True)
class LoopResponse:
    peak: float
    peak_frequency: float
    at_oscillation: float


def log_grid(start, stop, per_decade):
    decades = math.log10(stop / start)
    count = round(decades * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def bulk_loop_response(loop, start=0.01, stop=1e7, per_decade=40):
    peak, peak_frequency = 0.0, start
    for frequency in log_grid(start, stop, per_decade):
        magnitude = abs(loop.gain(frequency))
        if magnitude > peak:
            peak, peak_frequency = magnitude, frequency
    return LoopResponse(peak, peak_frequency, abs(loop.gain(FREQUENCY)))


def check_bulk_loop(response):
    if not response.peak < 1:
        raise SizingError(f"bulk loop gain peaks at {response.peak:.3g} near {response.peak_frequency:.3g} Hz, "
                          f"which must stay below 1 (it is {response.at_oscillation:.3g} at {FREQUENCY:g} Hz)")
    return response


# ADMITTANCE MATRIX
# A matrix is (y11, y12, y21, y22) with port 1 at XIN, port 2 at XOUT and port currents taken
# into the cell, so an inverting stage has y21 = +gm.
def model_core(gm, gds, cgs=0.0, cds=0.0, cgd=0.0, omega=OMEGA):
    s = 1j * omega
    return (s * (cgs + cgd), -s * cgd, gm - s * cgd, gds + s * (cds + cgd))


def loaded(core, c_in, c_out, c0, omega=OMEGA):
    """Add the external load at each pin and the crystal's C0 across the pins."""
    y11, y12, y21, y22 = core
    s = 1j * omega
    return (y11 + s * (c_in + c0), y12 - s * c0, y21 - s * c0, y22 + s * (c_out + c0))


def pin_impedance(core, c_in, c_out, c0, omega=OMEGA):
    """Impedance between XIN and XOUT that the motional branch sees."""
    y11, y12, y21, y22 = loaded(core, c_in, c_out, c0, omega)
    determinant = y11 * y22 - y12 * y21
    if determinant == 0:
        raise SizingError("the loaded admittance matrix is singular")
    return (y11 + y22 + y12 + y21) / determinant


def rneg(core, c_in, c_out, c0, omega=OMEGA):
    return pin_impedance(core, c_in, c_out, c0, omega).real


def rneg_ratio(core, c_in, c_out, c0, rm, omega=OMEGA):
    return -rneg(core, c_in, c_out, c0, omega) / rm


def load_seen(core, c_in, c_out, c0, omega=OMEGA):
    """Load capacitance in the datasheet's sense: the series capacitance of Z less C0."""
    reactance = pin_impedance(core, c_in, c_out, c0, omega).imag
    if reactance >= 0:
        raise SizingError(f"the pins look inductive ({reactance:.3g} ohm), so the crystal sees no load capacitance")
    return -1 / (omega * reactance) - c0


def load_per_pin(core, c0, target, omega=OMEGA, highest=200e-12, halvings=60):
    """External capacitance on each pin, equal on both, that makes the crystal see target."""
    def excess(external):
        return load_seen(core, external, external, c0, omega) - target

    # The lower end stays above zero to avoid a singular matrix for a core without capacitance.
    low, high = highest * 1e-6, highest
    if excess(low) > 0:
        raise SizingError(f"the core alone makes the crystal see {excess(low) + target:.3g} F, above {target:.3g} F")
    if excess(high) < 0:
        raise SizingError(f"even {highest:.3g} F a pin leaves the load below {target:.3g} F")
    for _ in range(halvings):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# SIMPLE FORM
# Here c is the total capacitance at each pin, external load and devices together.
def rneg_coefficient(c, c0, omega=OMEGA):
    return 1 / (omega ** 2 * (c + 2 * c0) ** 2)


def simple_rneg(gm, c, c0, omega=OMEGA):
    return -gm * rneg_coefficient(c, c0, omega)


def simple_critical_gm(rm, c, c0, omega=OMEGA):
    return rm / rneg_coefficient(c, c0, omega)


def pierce_rneg(gm, c_in, c_out, c_bridge, omega=OMEGA):
    """The simple form with unequal pins, c_bridge across them in place of 2 c0's share.

    With c_in = c_out = c and c_bridge = c0 it is simple_rneg.
    """
    for what, value in (("gm", gm), ("c_in", c_in), ("c_out", c_out), ("c_bridge", c_bridge)):
        if not math.isfinite(value):
            raise SizingError(f"{what} is not finite: {value!r}")
    if min(c_in, c_out) <= 0 or c_bridge < 0:
        raise SizingError(f"pin capacitances must be positive, got {c_in:.4g}, {c_out:.4g} and {c_bridge:.4g} F")
    series = c_in * c_out
    return -gm * series / (omega ** 2 * (series + c_bridge * (c_in + c_out)) ** 2)


def agrees(measured, predicted, low=0.8, high=1.25):
    """measured over predicted within [low, high]; either missing or not finite fails."""
    for what, value in (("measured", measured), ("predicted", predicted)):
        if value is None or not math.isfinite(value):
            raise SizingError(f"{what} value is not a number: {value!r}")
    if predicted == 0:
        raise SizingError("predicted value is zero")
    ratio = measured / predicted
    return low <= ratio <= high, ratio


def bisect(function, low, high, halvings=60):
    """Root of function between low and high, where it changes sign."""
    low_value = function(low)
    if (low_value > 0) == (function(high) > 0):
        raise SizingError(f"no sign change between {low:.4g} and {high:.4g}")
    for _ in range(halvings):
        middle = (low + high) / 2
        if (function(middle) > 0) == (low_value > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def critical_gm(crystal, c, halvings=60):
    """Critical gm of an ideal transconductor with c at each pin and the crystal's four elements.

    Both conditions of oscillation are solved, so the frequency moves with gm. Returns gm and
    the frequency in Hz.
    """
    start = 2 * math.pi * crystal.series_frequency
    # Any positive load makes the series capacitance exceed C0, so the pulled frequency lies in here.
    stop = start * (1 + crystal.cm / crystal.c0)

    def oscillation_omega(gm):
        def reactance(omega):
            core = model_core(gm, 0.0, omega=omega)
            return crystal.motional_impedance(omega).imag + pin_impedance(core, c, c, crystal.c0, omega).imag

        return bisect(reactance, start, stop, halvings)

    def net_resistance(gm):
        omega = oscillation_omega(gm)
        return crystal.rm + rneg(model_core(gm, 0.0, omega=omega), c, c, crystal.c0, omega)

    # Above this gm the negative resistance of the symmetric cell falls again.
    optimum = OMEGA * c * (c + 2 * crystal.c0) / crystal.c0
    gm = bisect(net_resistance, 0.0, optimum, halvings)
    return gm, oscillation_omega(gm) / (2 * math.pi)


# START-UP WINDOW
def startup_window(c_in, c_out, c0, rm, gm_over_gds, ratio=5.0, cgs=0.0, cds=0.0, cgd=0.0,
                   lowest=1e-9, highest=1e-1, per_decade=20, halvings=60):
    """Interval of Gm = gm - gds over which rneg_ratio reaches ratio, for a model core."""
    if gm_over_gds <= 1:
        raise SizingError(f"gm/gds of {gm_over_gds:g} leaves no Gm")

    def margin(gmeq):
        gm = gmeq * gm_over_gds / (gm_over_gds - 1)
        core = model_core(gm, gm / gm_over_gds, cgs, cds, cgd)
        return rneg_ratio(core, c_in, c_out, c0, rm) - ratio

    grid = log_grid(lowest, highest, per_decade)
    margins = [margin(gmeq) for gmeq in grid]
    best = max(range(len(grid)), key=lambda index: margins[index])
    if margins[best] < 0:
        raise SizingError(f"rneg_ratio peaks at {margins[best] + ratio:.3g} near Gm = {grid[best]:.3g} S, "
                          f"below {ratio:g}")
    first = next(index for index in range(len(grid)) if margins[index] >= 0)
    last = max(index for index in range(len(grid)) if margins[index] >= 0)
    if first == 0 or last == len(grid) - 1:
        raise SizingError(f"the window reaches the end of the search grid ({lowest:g} to {highest:g} S)")
    if any(value < 0 for value in margins[first:last + 1]):
        raise SizingError("rneg_ratio crosses the limit more than twice")
    low = bisect(margin, grid[first - 1], grid[first], halvings)
    high = bisect(margin, grid[last], grid[last + 1], halvings)
    return low, high


# CORNERS
def worst_corner(figures, limit="min"):
    """Corner and value of the least figure for a lower limit, or the greatest for an upper one."""
    if limit not in ("min", "max"):
        raise ValueError(f"limit must be 'min' or 'max', got {limit!r}")
    if not figures:
        raise SizingError("no corner figures given")
    for corner, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"corner {corner} has no finite figure: {value!r}")
    pick = min if limit == "min" else max
    corner = pick(figures, key=figures.get)
    return corner, figures[corner]


# PULLING
def pulling_sensitivity(cm, c0, cl):
    """Fractional frequency change per farad of load."""
    return cm / (2 * (c0 + cl) ** 2)


def allowed_load_change(line_limit, vdd_low, vdd_high, sensitivity):
    """Load change over the supply range that keeps the line sensitivity within its limit (per volt)."""
    return line_limit * (vdd_high - vdd_low) / sensitivity
