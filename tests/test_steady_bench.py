import json
import math
import subprocess
import sys

import numpy
import pytest

from dromo import steady

from conftest import ROOT

RUNS = ROOT / "tests" / "steady_runs.py"
STANDIN = ROOT / "tests" / "cases" / "steady_linear_standin.spice"
SLOW = ROOT / "tests" / "cases" / "steady_slow_standin.spice"
RF = ROOT / "tests" / "cases" / "steady_rf_standin.spice"


def run(mode, folder, netlist):
    """One mode of tests/steady_runs.py in a process of its own, since ngspice's library holds one circuit."""
    done = subprocess.run([sys.executable, str(RUNS), mode, str(folder), str(netlist)], capture_output=True,
                          text=True, cwd=ROOT, timeout=1800)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


@pytest.fixture(scope="module")
def xo_top(tmp_path_factory):
    from dromo import top
    from dromo.netlist import write
    path = tmp_path_factory.mktemp("netlist") / "xo_top.spice"
    path.write_text(write(top.xo_top()))
    return path


# LINEAR STAND-IN
def test_figures_of_the_linear_standin_by_hand(tmp_path):
    found = run("standin", tmp_path, STANDIN)

    # Nodal equations with 100 nA into XIN and out of XOUT at 32.768 kHz; the pins add 1 pF each
    # and C0 is 1.35 pF across them, as in the bench.
    w = 2 * math.pi * 32768
    c_in, c_out, c0, across, ground = 11e-12, 21e-12, 1.35e-12, 200e3, 1e9
    bridge = 1 / across + 1j * w * c0
    admittance = numpy.array([[bridge + 1j * w * c_in, -bridge], [-bridge, bridge + 1 / ground + 1j * w * c_out]])
    volts = numpy.linalg.solve(admittance, numpy.array([1.0, -1.0])) * 100e-9
    z1 = (volts[0] - volts[1]) / 100e-9
    crystal = steady.Crystal(35e3, 3.0e-15, 1.35e-12, 6.0e-12)

    # Re(Z1) is 178 kohm, so Rnet is 6.08 Rm; XOUT swings 13.0 mV peak to peak
    assert found["rnet_ratio"] == pytest.approx((35e3 + z1.real) / 35e3, rel=5e-3)
    assert found["swing"] == pytest.approx(2 * abs(volts[1]), rel=5e-3)
    assert found["i_vdd"] == pytest.approx(0.3 / 3e6, rel=1e-6)
    expected = crystal.fs - z1.imag / (4 * math.pi * crystal.lm)
    assert (found["frequency"] - expected) / 32768 == pytest.approx(0, abs=0.05e-6)
    assert abs(found["xin_current"]) < 1e-11


def test_both_rails_count_once_each(tmp_path):
    # 0.3 V over 3 Mohm and 1.8 V over 60 Mohm: 100 nA and 30 nA, so 130 nA in all; VDD alone
    # would read 100, VDD18 alone 30, and either counted twice 230 or 160
    found = run("standin", tmp_path, STANDIN)
    assert found["i_vdd"] == pytest.approx(100e-9, rel=1e-6)
    assert found["i_vdd18"] == pytest.approx(30e-9, rel=1e-6)
    assert found["i_total"] == pytest.approx(130e-9, rel=1e-6)


def test_side_run_against_a_full_run(tmp_path):
    found = run("side", tmp_path, RF)

    # 300 cycles leave XIN settled about 10 mV above XOUT's mean, which the unequal devices of Rf
    # rectify, and the side run puts its rest there
    assert abs(found["drift"]) < 0.02e-3
    assert found["rest"] - found["xout"] > 5e-3
    assert abs(found["side_at_rest"]) < 0.05e-3

    # started 3 mV above and below, XIN is still about that far off during the measured cycles,
    # and its mean plus the side run's offset lands on the rest within a quarter of the offset;
    # one linear step from Rf's exponential law fell 16 to 20 % short on both sides
    for offset, off, predicted in found["predicted"]:
        assert off == pytest.approx(offset, rel=0.3)
        assert predicted == pytest.approx(found["rest"], abs=0.25 * abs(offset))


def test_inverse_capacitance_of_one_slow_node(tmp_path):
    # 100 pF, so 1e10 per farad; the node's own 2 nS to VSS and VDD is given as the Jacobian
    found = run("capacitance", tmp_path, SLOW)["inverse_c"]
    assert found[0][0] == pytest.approx(1e10, rel=0.03)


# XO_TOP
def test_pin_currents_meet_at_every_node(tmp_path, xo_top):
    # At an operating point no capacitor carries current, so the DC paths into each node cancel.
    # The nodes that are never unknowns are left out: at the power-good inverters' outputs, which
    # sit at a rail, ngspice gives the conducting nFET an id of 0.52 pA with 20 nV across it.
    sums = run("kcl", tmp_path, xo_top)
    assert len(sums) > 20
    for node, (total, largest) in sums.items():
        if not steady.STATIC.match(node):
            assert abs(total) <= 1e-3 * largest + 1e-16, node


@pytest.fixture(scope="module")
def phases(tmp_path_factory, xo_top):
    return run("phases", tmp_path_factory.mktemp("phases"), xo_top)


# Run at tt from one state 32 cycles on from the zero-amplitude point, under the bench's reltol of
# 1e-4. On the circuit before the regulator's repair Rnet moved by 0.093 Rm from the cosine to the
# sine start against a scatter of 0.006 Rm, and XIN's current by 0.8 % under reltol 1e-5.
@pytest.mark.parametrize("label, name", [("sine", "xin"), ("tight", "rnet"), ("sine", "rnet"), ("tight", "xin")])
def test_residual_does_not_depend_on_start_phase_or_tolerance(phases, label, name):
    for run in ("cosine", label):
        if "error" in phases[run]:
            pytest.fail(f"the {run} run did not simulate: {phases[run]['error']}")
    reference, noise = phases["cosine"][name]
    value, own = phases[label][name]
    assert abs(value - reference) <= 3 * (noise + own), (value, reference)


@pytest.mark.parametrize("pg, pgs, fails", [(1.8, 0.0, False), (0.0, 1.8, True), (1.8, 1.8, True),
                                            (1.8, 0.89, False), (1.8, 0.91, True), (0.0, 0.0, True)])
def test_a_power_up_state_is_no_operating_point(pg, pgs, fails):
    levels = {"x1.pg": pg, "x1.pgs": pgs}
    if fails:
        with pytest.raises(ValueError, match="power-up state"):
            steady.check_power_good(levels)
    else:
        steady.check_power_good(levels)
