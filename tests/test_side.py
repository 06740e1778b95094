import numpy
import pytest

from dromo import side

PAIR = """\
.subckt xo_top XIN XOUT VDD VDD18 VSS
XCMN XOUT XIN VSS BN sky130_fd_pr__nfet_01v8_lvt w=10 l=1
XCRF_0 CRFMID CRFMID XIN CRFMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.0588 as=0.1197 pd=0.7 ps=1.41
XCRF_1 XOUT CRFMID CRFMID CRFMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
XCIN XIN VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
"""


# FINDING RF
def test_find_the_pair():
    found = side.find(PAIR, "xo_top")
    assert found.solved == ("xin", "x1.crfmid") and found.driven == ("XOUT",)
    assert [device[0] for device in found.devices] == ["XCRF_0", "XCRF_1"]
    assert found.copies == 3

    lines = found.deck()
    assert "bside_xout side_xout_source 0 v=v(xout)" in lines
    assert "rside_xout side_xout_source side_xout 1000" in lines
    assert "bside1_xin side1_xin_source 0 v=v(xin)+0.001" in lines
    assert "bside1_crfmid side1_crfmid_source 0 v=v(x1.crfmid)" in lines
    assert "bside2_xin side2_xin_source 0 v=v(xin)" in lines
    assert "bside2_crfmid side2_crfmid_source 0 v=v(x1.crfmid)+0.001" in lines
    assert ("xside2crf_1 side_xout side2_crfmid side2_crfmid side2_crfmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 "
            "ad=0.1197 as=0.0588 pd=1.41 ps=0.7") in lines

    # copy 0's pins on XIN and on the inner net: the source of the first device, then the drain
    # and body of the first and the source and body of the second
    probes = found.probes()[0]
    first, second = "@m.xside0crf_0.msky130_fd_pr__pfet_01v8_lvt", "@m.xside0crf_1.msky130_fd_pr__pfet_01v8_lvt"
    assert probes[0] == [(first, "s", -1)]
    assert sorted(probes[1]) == sorted([(first, "d", -1), (first, "b", -1), (second, "s", -1), (second, "b", -1)])


@pytest.mark.parametrize("line, message", [
    ("XLEAK CRFMID VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1", "reaches VSS"),
    ("XSHUNT XIN BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1", "reaches VSS"),
])
def test_a_path_to_a_rail_fails(line, message):
    with pytest.raises(ValueError, match=message):
        side.find(PAIR.replace(".ends", line + "\n.ends"), "xo_top")


def test_no_path_or_a_dead_end_fails():
    cut = "\n".join(line for line in PAIR.splitlines() if not line.startswith("XCRF_1"))
    with pytest.raises(ValueError, match="does not reach XOUT"):
        side.find(cut, "xo_top")
    bare = "\n".join(line for line in PAIR.splitlines() if not line.startswith("XCRF"))
    with pytest.raises(ValueError, match="no device carries"):
        side.find(bare, "xo_top")


def test_a_switch_with_its_bulk_on_a_rail_is_part_of_the_path():
    # the XIN preset switch: its channel joins XIN to XOUT and its junctions leak to VSS
    switched = PAIR.replace(".ends", "XXS XIN PGS XOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1\n.ends")
    found = side.find(switched, "xo_top")
    assert sorted(device[0] for device in found.devices) == ["XCRF_0", "XCRF_1", "XXS"]
    assert found.driven == ("XOUT", "PGS")
    assert "xside0xs side0_xin side_pgs side_xout 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1" in found.deck()
    assert ("@m.xside0xs.msky130_fd_pr__nfet_01v8", "d", 1) in found.probes()[0][0]


def test_a_gate_elsewhere_is_followed():
    gated = PAIR.replace("XCRF_1 XOUT CRFMID CRFMID", "XCRF_1 XOUT VG CRFMID")
    found = side.find(gated, "xo_top")
    assert found.driven == ("XOUT", "VG")
    assert "bside_vg side_vg_source 0 v=v(x1.vg)" in found.deck()


def test_resistance():
    assert side.resistance(["200k"]) == pytest.approx(2e5)
    assert side.resistance(["1meg"]) == pytest.approx(1e6)
    assert side.resistance(["r=3.3g"]) == pytest.approx(3.3e9)
    assert side.resistance(["50"]) == 50.0
    for bad in ([], ["1x"], ["k"]):
        with pytest.raises(ValueError, match="cannot read"):
            side.resistance(bad)


# OFFSETS
def linear_copies(rest, matrix, cycles=4):
    """Currents of the copies of a linear pair whose currents vanish at rest: I = M (o - rest)."""
    matrix, rest = numpy.asarray(matrix), numpy.asarray(rest)
    size = len(rest)
    shifts = [numpy.zeros(size)] + [side.DELTA * numpy.eye(size)[index] for index in range(size)]
    return numpy.stack([numpy.repeat((matrix @ (shift - rest))[:, None], cycles, axis=1) for shift in shifts])


@pytest.mark.parametrize("rest", [(0.004, -0.002), (-0.002, 0.004)])
def test_offsets_of_a_linear_pair(rest):
    # -2e-11 A/V into each node from its own offset, 1.5e-11 from the other's
    matrix = [[-2e-11, 1.5e-11], [1.5e-11, -2e-11]]
    found, mean = side.solve(linear_copies(rest, matrix))
    assert numpy.allclose(found, numpy.array(rest)[:, None], rtol=1e-9)
    assert numpy.allclose(mean, matrix, rtol=1e-9)


def test_offsets_refuse_what_they_cannot_solve():
    good = linear_copies((0.001, 0.0), [[-2e-11, 1.5e-11], [1.5e-11, -2e-11]])
    with pytest.raises(ValueError, match="one more than the nodes"):
        side.solve(good[:2])
    holed = good.copy()
    holed[1, 0, 2] = numpy.nan
    with pytest.raises(ValueError, match="not a number"):
        side.solve(holed)
    with pytest.raises(ValueError, match="do not change"):
        side.solve(numpy.ones((3, 2, 4)))
