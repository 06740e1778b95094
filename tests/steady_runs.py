"""Runs of the steady bench's evaluation for tests/test_steady_bench.py, one ngspice library a process."""

import json
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dromo import corners, dcpath, search, steady  # noqa: E402
from dromo.ngspice import SpiceError  # noqa: E402

CRYSTAL = steady.Crystal(35e3, 3.0e-15, 1.35e-12, 6.0e-12)


def bench(folder, netlist, corner="tt"):
    header = Path(folder) / "header.spice"
    header.write_text(corners.header(corner))
    return steady.Bench(str(header), str(netlist), CRYSTAL, folder)


def standin(folder, netlist):
    """Figures of the linear stand-in from its zero-amplitude point."""
    figures = bench(folder, netlist).run(100e-9, None, 8, 4)
    return {"rnet_ratio": figures.rnet_ratio, "swing": figures.swing, "i_vdd": figures.i_vdd,
            "i_vdd18": figures.i_vdd18, "i_total": figures.i_total,
            "frequency": CRYSTAL.frequency(figures.z1), "z1": [figures.z1.real, figures.z1.imag],
            "xin_current": figures.currents["xin"]}


def side(folder, netlist):
    """XIN where a long run leaves it, and where the side run puts its rest from runs that start
    XIN off that level."""
    test = bench(folder, netlist)
    levels, *_ = test.start()
    im, cycles = 100e-9, 300
    full = test.run(im, levels, cycles, cycles - 6)
    trend = full.node_cycles["xin"][-20:]
    found = {"rest": full.means["xin"], "xout": full.means["xout"], "drift": float(trend[-1] - trend[0]) / 19,
             "side_at_rest": full.side["xin"], "predicted": []}
    for offset in (3e-3, -3e-3):
        state = dict(full.end)
        state["xin"] += offset
        moved = test.run(im, state, 8, 2)
        predicted = moved.node_cycles["xin"][2:] + moved.side_cycles["xin"]
        found["predicted"].append([offset, float(moved.means["xin"] - full.means["xin"]), float(predicted.mean())])
    return found


def kcl(folder, netlist):
    """The pin currents into every node that the search reads, summed at the zero-amplitude point."""
    test = bench(folder, netlist)
    test.alter(vimag=0.0, vhold=0.0)
    test.session.command("op")
    sums = {}
    for node, entries in test.all_probes.items():
        vectors = {vector: test.session.vector(vector) for vector in dcpath.probe_vectors(entries)}
        parts = [float(dcpath.pin_current(vectors, *entry)[0]) for entry in entries]
        sums[node] = [sum(parts), max(abs(part) for part in parts)] if parts else [0.0, 0.0]
    return sums


def phases(folder, netlist):
    """One preset's residuals from one state, with Im taken up in cosine phase, a quarter cycle
    later in sine phase, and in cosine phase under tight tolerances."""
    test = bench(folder, netlist)
    im = 100e-9
    warm = test.run(im, None, 32, 26)
    start = dict(warm.end)
    start["xin"] = 0.140 + warm.end["xin"] - warm.last["xin"]
    quarter = test.advance(im, start, 0.25)
    results = {}
    for label, state, phase, options in (("cosine", start, 0.0, None), ("sine", quarter, math.pi / 2, None),
                                         ("tight", start, 0.0, "reltol=1e-5 vntol=1e-7 abstol=1e-14")):
        if options:
            test.session.command(f"option {options}")
        try:
            figures = test.run(im, state, 22, 16, phase=phase)
        except SpiceError as error:
            results[label] = {"error": str(error)[:300]}
            continue
        results[label] = {"rnet": [figures.rnet_ratio, figures.rnet_noise],
                          "xin": [figures.currents["xin"], figures.noise["xin"]]}
    return results


def capacitance(folder, netlist):
    """The inverse capacitance that the damping takes, fitted on the stand-in's slow node."""
    test = bench(folder, netlist)
    node = "x1.slow"
    plan = search.Plan([node], 4, {}, 1e6, {node: steady.DrivingPoint(1e9, 100e-12, 0.1)})
    finder = search.Search(test, plan, log=None)
    finder.base = test.run(100e-9, None, 8, 4)
    x = numpy.array([math.log(100.0), finder.base.means[node] * 1e3])
    point = finder.evaluate(x)
    # conductance of the slow node: -2 nS, that is -2 pA per mV
    jacobian = numpy.array([[0.0, 0.0], [0.0, -2.0]])
    return {"inverse_c": search.inverse_capacitance(finder, point, jacobian).tolist()}


if __name__ == "__main__":
    mode, folder, netlist = sys.argv[1:4]
    modes = {"standin": standin, "kcl": kcl, "phases": phases, "capacitance": capacitance, "side": side}
    print(json.dumps(modes[mode](folder, netlist)))
