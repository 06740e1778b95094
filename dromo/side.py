"""The side run of Rf: copies of its devices driven by the evaluation's own XIN and XOUT.

Rf measures 9.3e13 ohm at ss_cold, so the DC current into XIN near the steady point is a few
femtoamperes and a step of XIN changes it by less than the run's own error. The copies follow
XIN, XOUT and Rf's inner net in the same transient, one copy as it is and one with each of XIN
and the inner net moved by DELTA. Their DC currents over each measured
cycle give the offsets at which XIN and the inner net would carry no DC current against the
waveforms of that cycle. XIN's offset, in mV, is its residual.
"""

from dataclasses import dataclass

import numpy

from . import dcpath, periodic

DELTA = 1e-3     # V, the offset of each moved copy
LARGEST = 12     # devices; a longer DC path from XIN is not a pseudo-resistor
FOLLOWER = 1e3   # ohm; with a few fF of the copies' charge it lags by picoseconds
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Side:
    solved: tuple     # bench names of XIN and Rf's inner nets, in the order of the offsets
    driven: tuple     # netlist nets that every copy follows as they are (XOUT, a gate elsewhere)
    devices: tuple    # (name, model, pins, parameters) of Rf's devices, as the netlist has them
    nets: tuple       # netlist nets of the solved nodes, in their order

    @property
    def copies(self):
        return 1 + len(self.solved)

    def copy_net(self, net, copy):
        upper = net.upper()
        if upper in (n.upper() for n in self.nets):
            return f"side{copy}_{net.lower()}"
        if upper == "VSS":
            return "0"
        if upper in ("VDD", "VDD18"):
            return net.lower()
        return f"side_{net.lower()}"

    def copy_name(self, name, copy):
        return f"{name[0]}side{copy}{name[1:]}".lower()

    def probes(self):
        """For each copy and solved node, the DC pins of the copy's devices on it. A resistor's pin
        is (its copy's two nets, r+ or r-, its resistance): libngspice 45 crashes in a transient that
        saves the currents of two resistors, so its current is taken from the voltage across it."""
        found = [[[] for _ in self.solved] for _ in range(self.copies)]
        for copy in range(self.copies):
            for name, model, pins, parameters in self.devices:
                mapped = [self.copy_net(pin, copy) for pin in pins]
                for net, path, role, polarity in dcpath.dc_pins(self.copy_name(name, copy), model, mapped, None):
                    if name[0].upper() == "R":
                        path, polarity = tuple(mapped), resistance(parameters)
                    for index, own in enumerate(self.nets):
                        if net == self.copy_net(own, copy):
                            found[copy][index].append((path, role, polarity))
        return found

    def vectors(self):
        found = set()
        for copy in self.probes():
            for entries in copy:
                for entry in entries:
                    if isinstance(entry[0], tuple):
                        found |= {f"v({net})" for net in entry[0] if net != "0"}
                    else:
                        found |= set(dcpath.probe_vectors([entry]))
        return sorted(found)

    def deck(self):
        """Deck lines: a follower of each driven net, and the copies, each on its own followers."""
        lines = ["* RF SIDE RUN"]
        for net in self.driven:
            lines += follower(f"side_{net.lower()}", f"v({dcpath.bench_name(net)})")
        for copy in range(self.copies):
            for index, (node, net) in enumerate(zip(self.solved, self.nets)):
                moved = f"+{DELTA:g}" if copy == index + 1 else ""
                lines += follower(self.copy_net(net, copy), f"v({node}){moved}")
            for name, model, pins, parameters in self.devices:
                mapped = " ".join(self.copy_net(pin, copy) for pin in pins)
                lines.append(" ".join([self.copy_name(name, copy), mapped] + ([model] if model else []) + list(parameters)))
        return lines


def follower(net, expression):
    """A source that drives net with expression through FOLLOWER ohm. Driven straight by an ideal
    source, the copies' charge drew currents that stopped a transient whose holds released a step."""
    return [f"b{net} {net}_source 0 v={expression}", f"r{net} {net}_source {net} {FOLLOWER:g}"]


def find(netlist, cell, start="XIN", stop="XOUT"):
    """Rf: every device that carries DC current from start, through nets of its own, to stop."""
    table = list(dcpath.devices(netlist, cell))
    chosen, inner, frontier = [], [], [start.upper()]
    seen = {start.upper(), stop.upper()}
    reached = False
    while frontier:
        net = frontier.pop()
        for name, model, pins, parameters in table:
            if net not in (pin.upper() for pin in pins) or any(name == own[0] for own in chosen):
                continue
            found = [(pin, role) for pin, _, role, _ in dcpath.dc_pins(name, model, pins)]
            if net not in (pin.upper() for pin, _ in found):
                continue
            chosen.append((name, model, tuple(pins), tuple(parameters)))
            for pin, role in found:
                upper = pin.upper()
                reached |= upper == stop.upper()
                if upper in seen:
                    continue
                # A bulk on a rail is a junction's leak, which the copy carries to the same rail.
                if upper in dcpath.SUPPLIES and role == "b":
                    continue
                if upper in dcpath.SUPPLIES:
                    raise ValueError(f"{start}'s DC path reaches {pin} through {name}, so it is no pseudo-resistor")
                seen.add(upper)
                inner.append(pin)
                frontier.append(upper)
        if len(chosen) > LARGEST:
            raise ValueError(f"{start}'s DC path holds more than {LARGEST} devices")
    if not chosen:
        raise ValueError(f"no device carries DC current from {start}")
    if not reached:
        raise ValueError(f"{start}'s DC path does not reach {stop}")
    own = {net.upper() for net in [start] + inner}
    driven = [stop]
    for _, _, pins, _ in chosen:
        for pin in pins:
            upper = pin.upper()
            if upper not in own and upper not in dcpath.SUPPLIES and upper not in (d.upper() for d in driven):
                driven.append(pin)
    nets = tuple([start] + inner)
    return Side(tuple(dcpath.bench_name(net) for net in nets), tuple(driven), tuple(chosen), nets)


def offsets(side, vectors, period, cycles):
    """Per cycle, the offsets (V) of the solved nodes at which the copies carry no DC current, and
    the mean of their conductance matrix (A/V, rows the currents into the solved nodes, columns
    the offsets)."""
    time = vectors["time"]
    probes = side.probes()
    currents = numpy.zeros((side.copies, len(side.solved), cycles))
    for copy in range(side.copies):
        for index, entries in enumerate(probes[copy]):
            if not entries:
                raise ValueError(f"copy {copy} has no DC pin on {side.solved[index]}")
            total = sum(_current(vectors, *entry) for entry in entries)
            currents[copy, index] = periodic.cycle_means(time, numpy.zeros_like(time) + total, period, cycles)
    return solve(currents)


def _current(vectors, path, role, polarity):
    if isinstance(path, tuple):
        plus, minus = (vectors[f"v({net})"] if net != "0" else 0.0 for net in path)
        flow = (plus - minus) / polarity
        return -flow if role == "r+" else flow
    return dcpath.pin_current(vectors, path, role, polarity)


def resistance(parameters):
    """A resistor's value from its netlist fields: a plain number with an optional SPICE suffix."""
    text = (parameters[0] if parameters else "").lower().removeprefix("r=")
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"a resistor value {text!r} that the side run cannot read") from None


def solve(currents):
    """Offsets from the copies' per-cycle currents, shaped (copy, node, cycle) with copy 0 as it is
    and copy j + 1 with node j moved by DELTA."""
    currents = numpy.asarray(currents, dtype=float)
    copies, size, cycles = currents.shape
    if copies != size + 1:
        raise ValueError(f"{copies} copies for {size} solved nodes; one more than the nodes is needed")
    if not numpy.all(numpy.isfinite(currents)):
        raise ValueError("a side current is not a number")
    found = numpy.zeros((size, cycles))
    matrices = []
    for cycle in range(cycles):
        base = currents[0, :, cycle]
        matrix = (currents[1:, :, cycle] - base).T / DELTA
        try:
            found[:, cycle] = -numpy.linalg.solve(matrix, base)
        except numpy.linalg.LinAlgError:
            raise ValueError("the side currents do not change with the offsets") from None
        matrices.append(matrix)
    return found, numpy.mean(matrices, axis=0)
