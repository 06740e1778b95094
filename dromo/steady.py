"""The steady search of xo_top: the slow state at which the oscillation neither grows nor drifts.

The motional branch is replaced by a current Im at 32.768 kHz in cosine phase. Each evaluation
starts every net from a given state, lets the fast nodes settle, and measures over whole cycles
the net resistance that the branch sees and the current in each slow node's DC paths.
"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import corners, periodic, side as rf_side
from .dcpath import bench_name, devices, pin_current, probe_vectors, probes
from .ngspice import Session

FREQUENCY = 32768.0
PERIOD = 1 / FREQUENCY
STEPS = 64                 # largest time step, a cycle
MEASURED = 6               # measured cycles after the settling ones
SETTLE_LEAST = 16          # settling cycles at least
SETTLE_MOST = 24           # a node that needs more than this to settle is a candidate unknown
SETTLE_TIMES = 4           # settling cycles per time constant of the slowest fast node
PROBE = FREQUENCY / (2 * math.pi * SETTLE_MOST / SETTLE_TIMES)   # Hz, where each node's time constant is read
FAST = ["xout"]           # a node whose mean the core sets within a cycle; never an unknown
# The bias and the power-good run from VDD18 and see nothing of the oscillation, so they stay at
# their operating point and are never unknowns.
STATIC = re.compile(r"^x1\.(rb|rpg|pg|nb$|pb$)")
LIMIT = 24                 # evaluations a search
IM_LEAST = 0.02e-9         # below this the envelope has died: no root
IM_MOST = 5e-6


@dataclass(frozen=True)
class Crystal:
    rm: float
    cm: float
    c0: float
    cl: float

    @property
    def fs(self):
        """Series resonance placed so that the crystal runs at exactly 32768 Hz with its rated load."""
        return FREQUENCY / (1 + self.cm / (2 * (self.c0 + self.cl)))

    @property
    def lm(self):
        return 1 / ((2 * math.pi * self.fs) ** 2 * self.cm)

    def frequency(self, z1):
        """Where the branch's reactance cancels that of Z1: 2 Lm (w - ws) = -Im(Z1)."""
        return self.fs - z1.imag / (4 * math.pi * self.lm)

    @classmethod
    def at_corner(cls, corner):
        values = corners.CORNERS[corner].params
        return cls(values["xtal_rm"], values["xtal_cm"], values["xtal_c0"], values["xtal_cl"])

    @classmethod
    def from_environment(cls, environment=os.environ):
        try:
            return cls(*(float(environment[f"SIGNOFF_XTAL_{name}"]) for name in ("RM", "CM", "C0", "CL")))
        except KeyError as missing:
            raise SystemExit(f"no crystal parameter {missing} in the environment")


# DECK
HOLD = 1e-3              # S, each hold's conductance while it presets its node
# The transients' relative tolerance. At tt, Rnet read 0.50 Rm higher under ngspice's 1e-3 than
# under 1e-5, and 0.018 Rm under 1e-4. At ss_cold 1e-4 and 3e-4 took over 300 s for 16 cycles
# against 5 s under 1e-3, so ss_cold runs under 1e-3 and carries that error.
RELTOL = 1e-4
RELTOL_CORNER = {"ss_cold": 1e-3}
RELEASE = 1e-9           # s, the holds' release time constant
HOLD_SKIP = re.compile(r"^RBMRN\d+$")   # the bias resistor's inner nodes sit at DC and settle with it


def held_nodes(netlist, cell):
    """Every net of the cell that the warm start presets: all but the supplies and HOLD_SKIP."""
    nets = []
    for _, _, pins, _ in devices(netlist, cell):
        for pin in pins:
            if pin.upper() not in ("VSS", "VDD", "VDD18", "0") and not HOLD_SKIP.match(pin.upper()) \
                    and pin.upper() not in (net.upper() for net in nets):
                nets.append(pin)
    return [bench_name(net) for net in nets]


def deck(header, netlist, held, slow_probes, side):
    """The evaluation deck: xo_top with C0 and the pins, the motional current, a hold on every
    held node, a current source on every held node and Rf's side copies.

    Each hold is a conductance to its own source that fades within nanoseconds of the start of a
    transient, so it presets its node for the initial operating point only. Changing a source
    needs no reset, which would read the models again.
    """
    lines = [
        "xo32k steady evaluation",
        f".include {header}",
        f".include {netlist}",
        # Sparse 1.3 finds a singular matrix in the ss_cold operating point with the holds in place.
        # With the XIN preset switch Newton needs more than 1000 iterations in some ss_cold samples,
        # and once gmin and source stepping fail, ngspice's transient fallback lands with PG low.
        ".option num_threads=1 gmin=1e-18 klu itl1=10000",
        "vdd vdd 0 dc {vdd}",
        "vdd18 vdd18 0 dc {vdd18}",
        "x1 xin xout vdd vdd18 0 xo_top",
        "c0 xin xout {xtal_c0}",
        "cpin_in xin 0 {xtal_cpin}",
        "cpin_out xout 0 {xtal_cpin}",
        "",
        "* MOTIONAL CURRENT",
        "vimag imag 0 dc 0",
        "viphase iphase 0 dc 0",
        f"bim xout xin i=v(imag)*cos({2 * math.pi * FREQUENCY:.10g}*time+v(iphase))",
        "iacross xout xin dc 0 ac 0",
        "",
        "* HOLDS",
        "vhold hold 0 dc 0",
    ]
    for index, node in enumerate(held):
        lines.append(f"vp{index} p{index} 0 dc 0")
        lines.append(f"bh{index} {node} 0 i=-{HOLD:g}*v(hold)*(v(p{index})-v({node}))*exp(-time/{RELEASE:g})")
    lines += ["", "* INJECTION"]
    for index, node in enumerate(held):
        lines.append(f"iinj{index} 0 {node} dc 0 ac 0")
    vectors = {f"v({node})" for node in held} | {"i(vdd)", "i(vdd18)"}
    for entries in slow_probes.values():
        vectors |= set(probe_vectors(entries))
    lines += [""] + side.deck()
    vectors |= set(side.vectors())
    lines.append(".save " + " ".join(sorted(vectors)))
    lines.append(".end")
    return "\n".join(lines) + "\n"


@dataclass
class Figures:
    """What one evaluation measured over its last MEASURED cycles, and the state that it ended in.
    Currents are in A and the side offsets in V, each with its noise and its value in each
    measured cycle."""
    rnet_ratio: float
    rnet_noise: float
    currents: dict
    noise: dict
    swing: float
    i_vdd: float
    i_vdd18: float
    z1: complex
    means: dict
    node_cycles: dict = field(default_factory=dict)
    end: dict = field(default_factory=dict)        # each held node at the last instant
    last: dict = field(default_factory=dict)       # each held node's mean over the last cycle
    alternation: float = 0.0                       # swing of even against odd cycles, over the mean
    swings: tuple = ()                             # XOUT's swing in each measured cycle
    rnet_cycles: tuple = ()
    current_cycles: dict = field(default_factory=dict)
    side: dict = field(default_factory=dict)       # XIN and Rf's inner nets: offset at rest
    side_noise: dict = field(default_factory=dict)
    side_cycles: dict = field(default_factory=dict)
    side_matrix: numpy.ndarray = None              # A/V, currents into the solved nodes per offset

    @property
    def i_total(self):
        """The locked row's current: both rails together."""
        return self.i_vdd + self.i_vdd18


def figures(vectors, im, crystal, cycles, settle, slow_probes, nodes, side=None, phase=0.0):
    """Figures of one evaluation from its vectors (time and each saved vector), over the cycles
    after settle; Im is im cos(w t + phase)."""
    time = vectors["time"]

    def last(per_cycle):
        return per_cycle[settle:]

    across = vectors["v(xin)"] - vectors["v(xout)"]
    z_cycles = last(periodic.cycle_phasors(time, across, PERIOD, cycles)) / (im * numpy.exp(1j * phase))
    rnet_cycles = (crystal.rm + z_cycles.real) / crystal.rm
    rnet, rnet_noise = periodic.mean_and_noise(rnet_cycles)
    z1 = complex(z_cycles.mean())
    currents, noise, current_cycles = {}, {}, {}
    for node, entries in slow_probes.items():
        total = numpy.zeros_like(time) + sum(pin_current(vectors, *entry) for entry in entries)
        current_cycles[node] = last(periodic.cycle_means(time, total, PERIOD, cycles))
        currents[node], noise[node] = periodic.mean_and_noise(current_cycles[node])
    means, node_cycles, end, final = {}, {}, {}, {}
    for node in nodes:
        waveform = vectors[f"v({node})"]
        per_cycle = periodic.cycle_means(time, waveform, PERIOD, cycles)
        node_cycles[node] = per_cycle
        means[node] = float(last(per_cycle).mean())
        final[node] = float(per_cycle[-1])
        end[node] = float(numpy.interp(cycles * PERIOD, time, waveform))
    swings = last(periodic.cycle_swings(time, vectors["v(xout)"], PERIOD, cycles))
    swing = float(swings.mean())
    alternation = float(abs(swings[0::2].mean() - swings[1::2].mean()) / swing)
    i_vdd = -float(last(periodic.cycle_means(time, vectors["i(vdd)"], PERIOD, cycles)).mean())
    i_vdd18 = -float(last(periodic.cycle_means(time, vectors["i(vdd18)"], PERIOD, cycles)).mean())
    found = Figures(float(rnet), float(rnet_noise), currents, noise, swing, i_vdd, i_vdd18, z1, means,
                    node_cycles, end, final, alternation, tuple(float(value) for value in swings),
                    tuple(float(value) for value in rnet_cycles), current_cycles)
    if side is not None:
        offsets, found.side_matrix = rf_side.offsets(side, vectors, PERIOD, cycles)
        for node, per_cycle in zip(side.solved, offsets):
            found.side_cycles[node] = last(per_cycle)
            found.side[node], found.side_noise[node] = (float(value) for value in
                                                        periodic.mean_and_noise(found.side_cycles[node]))
    return found


# SESSION
SINGULAR = ("singular matrix",)


def check_power_good(levels):
    """Fail where the zero-amplitude point has PG low or the XIN preset closed, which is where
    ngspice's transient fallback for a failed operating point lands. One of the two sits at
    VDD18, so the higher of them stands for the rail."""
    if "x1.pg" not in levels or "x1.pgs" not in levels:
        return
    pg, pgs = levels["x1.pg"], levels["x1.pgs"]
    rail = max(pg, pgs)
    if not (pg > rail / 2 > pgs):
        raise ValueError(f"the zero-amplitude point has PG at {pg:.3g} V and PGS at {pgs:.3g} V, "
                         "a power-up state and not the operating point")


class Bench:
    """xo_top in one ngspice process, with a hold on every held node."""

    def __init__(self, header, netlist, crystal, folder, reltol=RELTOL):
        self.crystal = crystal
        self.reltol = reltol
        self.tightened = False
        text = Path(netlist).read_text()
        self.held = held_nodes(text, "xo_top")
        self.candidates = [node for node in self.held if node not in FAST]
        self.all_probes = probes(text, "xo_top", self.candidates)
        self.side = rf_side.find(text, "xo_top")
        path = Path(folder).resolve() / "steady.sp"
        path.write_text(deck(str(Path(header).resolve()), str(Path(netlist).resolve()), self.held, self.all_probes,
                             self.side))
        # The models write their parameter warnings to bsim4v5.out in the working folder.
        os.chdir(path.parent)
        self.session = Session(str(path), str(path.parent / "steady_ngspice.log"))
        self.sources = {}
        self.runs = 0

    @classmethod
    def at_corner(cls, corner, netlist, folder):
        """A bench outside signoff: the corner's models, crystal and tolerance, in folder."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.header(corner))
        return cls(str(header), str(netlist), Crystal.at_corner(corner), str(folder),
                   RELTOL_CORNER.get(corner, RELTOL))

    def vector(self, name):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        elif name.startswith("i(") and name.endswith(")"):
            name = name[2:-1] + "#branch"
        return self.session.vector(name)

    def alter(self, **values):
        for name, value in values.items():
            if value != self.sources.get(name):
                self.session.command(f"alter {name} dc={value:.12g}")
                self.sources[name] = value

    def start(self):
        """The zero-amplitude point: levels, the impedance across the pins, each candidate's
        driving-point resistance, capacitance and time constant, and the inverter's gain from XIN
        to XOUT, all at the probing frequency."""
        self.alter(vimag=0.0, vhold=0.0)
        # With the XIN preset switch open, Newton meets a singular matrix at XIN on its way at
        # ff_hot before gmin stepping completes; an op that fails still prints an error line.
        self.session.command("op", allowed=SINGULAR)
        levels = {node: float(self.vector(f"v({node})")[0]) for node in self.held}
        check_power_good(levels)
        self.session.command("alter iacross acmag=1")
        self.session.command(f"ac lin 1 {FREQUENCY} {FREQUENCY}", allowed=SINGULAR)
        self.session.command("alter iacross acmag=0")
        across = complex(self.session.complex_vector("xin")[0] - self.session.complex_vector("xout")[0])
        nodes, gain = {}, None
        for index, node in enumerate(self.held):
            self.session.command(f"alter iinj{index} acmag=1")
            self.session.command(f"ac lin 3 {PROBE / 1.1:.6g} {PROBE * 1.1:.6g}", allowed=SINGULAR)
            self.session.command(f"alter iinj{index} acmag=0")
            frequency = self.session.complex_vector("frequency").real
            nodes[node] = driving_point(frequency, self.session.complex_vector(node), PROBE)
            if node == "xin":
                ratio = self.session.complex_vector("xout") / self.session.complex_vector("xin")
                gain = float(numpy.interp(numpy.log(PROBE), numpy.log(frequency), numpy.abs(ratio)))
        if gain is None:
            raise ValueError("xin is not a held net, so the inverter's gain cannot be read")
        return levels, across, nodes, gain

    def run(self, im, state, cycles, settle, injections=None, phase=0.0):
        """One transient of cycles whole cycles with Im in cosine phase (plus phase), each held node
        starting from state, or from the zero-amplitude point where state is None; the figures
        are taken over the cycles after settle."""
        self.transient(im, state, cycles * PERIOD, injections, phase)
        vectors = {"time": self.session.vector("time")}
        for name in ("i(vdd)", "i(vdd18)") + tuple(f"v({node})" for node in self.held):
            vectors[name] = self.vector(name)
        wanted = [vector for entries in self.all_probes.values() for vector in probe_vectors(entries)]
        for vector in wanted + self.side.vectors():
            if vector not in vectors:
                vectors[vector] = self.vector(vector)
        return figures(vectors, im, self.crystal, cycles, settle, self.all_probes, self.held, self.side, phase)

    def transient(self, im, state, stop, injections=None, phase=0.0):
        if self.reltol and not self.tightened:
            # The zero-amplitude point at ss_cold does not converge under a tight tolerance, so it
            # is set for the transients only.
            self.session.command(f"option reltol={self.reltol:g}")
            self.tightened = True
        values = {"vimag": im, "viphase": phase, "vhold": 0.0 if state is None else 1.0}
        for index, node in enumerate(self.held):
            values[f"vp{index}"] = 0.0 if state is None else state[node]
            values[f"iinj{index}"] = (injections or {}).get(node, 0.0)
        self.alter(**values)
        # Every plot stays in memory until destroyed, about 40 MB a run, and the vectors read from
        # the last one are copies.
        self.session.command("destroy all")
        self.session.command(f"tran {PERIOD / STEPS:.9g} {stop:.9g} 0 {PERIOD / STEPS:.9g}")
        self.runs += 1

    def advance(self, im, state, fraction, phase=0.0):
        """The state of every held node a fraction of a cycle on from state."""
        self.transient(im, state, fraction * PERIOD, phase=phase)
        time = self.session.vector("time")
        return {node: float(numpy.interp(fraction * PERIOD, time, self.vector(f"v({node})"))) for node in self.held}


@dataclass(frozen=True)
class DrivingPoint:
    resistance: float     # 1 / Re(Y) at the probing frequency
    capacitance: float    # Im(Y) / w there
    tau: float            # seconds; inf where Re(Y) is not positive


def driving_point(frequency, impedance, probe):
    """A node's admittance read as a parallel RC at the probing frequency.

    A node inside a loop that encloses a slower node (BP through XIN's bias, say) changes its
    impedance at that node's pole too, so the time constant is read at the frequency whose
    period matters, not from the fall of the impedance from DC.
    """
    frequency, impedance = numpy.asarray(frequency, dtype=float), numpy.asarray(impedance, dtype=complex)
    if not frequency[0] <= probe <= frequency[-1]:
        raise ValueError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not hold {probe:.3g} Hz")
    real = numpy.interp(numpy.log(probe), numpy.log(frequency), impedance.real)
    imaginary = numpy.interp(numpy.log(probe), numpy.log(frequency), impedance.imag)
    admittance = 1 / complex(real, imaginary)
    capacitance = admittance.imag / (2 * math.pi * probe)
    if admittance.real <= 0:
        return DrivingPoint(float("inf"), capacitance, float("inf"))
    return DrivingPoint(1 / admittance.real, capacitance, capacitance / admittance.real)
