import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from dromo import cells, rules
from dromo.build import write_layouts
from dromo.mim import GAP, MARGIN, mim_array
from dromo.primitives import TAP_WIDTH, inverter, tap_ring
from dromo.tech import GRID, LAYERS, RULES, snap

ROOT = Path(__file__).resolve().parent.parent
PLACE = re.compile(r"^\S+: (\w+) at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um: .+")
EPS = 1e-6
XO_PATTERN = ["1221", "2112", "2112", "1221"]
XO_NETS = {"1": "BP", "2": "BN"}
RING_LAYERS = ("tap", "li", "met1", "licon", "mcon")


# HELPERS
def on(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]


def bbox(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def within(inner, outer):
    return (inner[0] >= outer[0] - EPS and inner[1] >= outer[1] - EPS
            and inner[2] <= outer[2] + EPS and inner[3] <= outer[3] + EPS)


def overlaps(one, other):
    return min(one[2], other[2]) > max(one[0], other[0]) + EPS and min(one[3], other[3]) > max(one[1], other[1]) + EPS


def grow(box, margin):
    return box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin


def delete(cell, layers, box):
    """Remove the polygons on the layers that lie wholly inside box; return how many."""
    doomed = [polygon for layer in layers for polygon in on(cell, layer) if within(bbox(polygon), box)]
    cell.remove(*doomed)
    return len(doomed)


def cut(cell, layer, box):
    """Cut box out of every polygon on layer that it overlaps; return how many were cut."""
    number, datatype = LAYERS[layer]
    hit = [polygon for polygon in on(cell, layer) if overlaps(bbox(polygon), box)]
    hole = gdstk.rectangle(box[:2], box[2:])
    cell.remove(*hit)
    for polygon in hit:
        cell.add(*gdstk.boolean(polygon, hole, "not", layer=number, datatype=datatype))
    return len(hit)


def move(cell, layer, box, dx):
    moved = [polygon for polygon in on(cell, layer) if within(bbox(polygon), box)]
    for polygon in moved:
        polygon.translate(dx, 0)
    return len(moved)


def add_rect(cell, layer, box):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    return path


def check(cell, tmp_path):
    return rules.check(write(cell, tmp_path / f"{cell.name}.gds"))


def places(found, rule):
    """The printed places of the violations of one rule, each line checked for its form."""
    points = []
    for violation in found:
        match = PLACE.match(str(violation))
        assert match, f"no place in {violation}"
        if match[1] == rule:
            points.append((float(match[2]), float(match[3])))
    return points


def outermost(cell, layer):
    boxes = [bbox(polygon) for polygon in on(cell, layer)]
    return min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)


def guard_side(cell, side):
    """The tap rectangle of one side of the outermost p-tap ring (the guard ring) of a tile."""
    x0, y0, x1, y1 = outermost(cell, "tap")
    test = {"bottom": lambda b: abs(b[1] - y0) < EPS, "top": lambda b: abs(b[3] - y1) < EPS,
            "left": lambda b: abs(b[0] - x0) < EPS and b[1] > y0 + EPS and b[3] < y1 - EPS,
            "right": lambda b: abs(b[2] - x1) < EPS and b[1] > y0 + EPS and b[3] < y1 - EPS}[side]
    found = [bbox(polygon) for polygon in on(cell, "tap") if test(bbox(polygon))]
    assert len(found) == 1
    return found[0]


def strips(cell):
    """The four dummy strips of a mim_array, by the side of the array they lie on."""
    boxes = [bbox(polygon) for polygon in on(cell, "capm")]
    return {"bottom": min(boxes, key=lambda b: b[3]), "top": max(boxes, key=lambda b: b[1]),
            "left": min(boxes, key=lambda b: b[2]), "right": max(boxes, key=lambda b: b[0])}


def on_outline(point, box):
    x, y = point
    inside = box[0] - EPS <= x <= box[2] + EPS and box[1] - EPS <= y <= box[3] + EPS
    edge = min(abs(x - box[0]), abs(x - box[2]), abs(y - box[1]), abs(y - box[3])) < 0.003
    return inside and edge


@pytest.fixture(scope="module")
def mn_cell():
    return cells.dnw_mn().cell


@pytest.fixture
def mn(mn_cell):
    return mn_cell.copy("dnw_mn", deep_copy=True)


@pytest.fixture(scope="module")
def caps_cell():
    return cells.mim_c12().cell


@pytest.fixture
def caps(caps_cell):
    return caps_cell.copy("mim_c12", deep_copy=True)


# CLEAN CELLS
@pytest.mark.parametrize("name", sorted(set(cells.CELLS) | {"xo_core", "xo_core_plain"}))
def test_built_cells_pass(tmp_path, name):
    (path,) = write_layouts(tmp_path, [name])
    assert rules.check(path) == []


def test_substrate_nmos_needs_no_guard_ring(tmp_path):
    cell = inverter("inv").cell
    assert check(cell, tmp_path) == []
    # The nFET sits on the substrate, so taking its p-tap ring away must not make it fail.
    lowest = min((bbox(polygon) for polygon in on(cell, "tap")), key=lambda b: b[1])
    assert delete(cell, RING_LAYERS, grow(lowest, EPS)) > 0
    assert check(cell, tmp_path) == []


@pytest.mark.parametrize("rows, columns, pattern, nets", [
    (1, 1, ["1"], {"1": "TOP"}),
    (1, 3, ["111"], {"1": "TOP"}),
    (3, 1, ["1", "1", "1"], {"1": "TOP"}),
    (2, 3, ["111", "111"], {"1": "TOP"}),
    (2, 3, ["121", "212"], XO_NETS),
])
def test_mim_arrays_of_any_size_pass(tmp_path, rows, columns, pattern, nets):
    cell = mim_array("caps", rows, columns, pattern, 4, 3, nets, "BOT").cell
    assert check(cell, tmp_path) == []


# DEEP NWELL
def test_nwell_guard_ring_around_a_substrate_nfet_passes(tmp_path):
    # guard_nfet's bulk ring is joined in metal to the p-tap ring outside its nwell guard ring.
    assert check(cells.guard_nfet().cell, tmp_path) == []


def test_nwell_guard_ring_without_its_bridge_is_bulk_driven(tmp_path):
    device = cells.guard_nfet()
    cell = device.cell
    _, x0, y0, x1, _ = device.pins["SUB"]
    bridge = (x0, y0, x1, device.pins["B"][4])
    assert delete(cell, ["met2", "via1"], grow(bridge, EPS)) > 1
    found = check(cell, tmp_path)
    assert [violation.rule for violation in found] == ["dnw"]
    assert "2 bulk-driven NMOS gates" in str(found[0])


def test_mn_without_deep_nwell_fails(tmp_path, mn):
    assert delete(mn, ["dnwell"], outermost(mn, "dnwell")) == 1
    found = check(mn, tmp_path)
    assert len(places(found, "dnw")) == 1
    assert all(violation.rule == "dnw" for violation in found)
    assert "220 bulk-driven NMOS gates" in str(found[0])


def lowest_gate(cell):
    gates = gdstk.boolean(on(cell, "poly"), on(cell, "diff"), "and")
    return min((bbox(gate) for gate in gates), key=lambda b: (b[1], b[0]))


@pytest.mark.parametrize("into, fails", [(0.0, False), (GRID, True)])
def test_gate_at_the_deep_nwell_edge(tmp_path, mn, into, fails):
    # A notch cut into the deep nwell from its left edge ends at a gate, or one grid step into it.
    gate = lowest_gate(mn)
    deep = outermost(mn, "dnwell")
    assert cut(mn, "dnwell", (deep[0] - 1, gate[1], snap(gate[0] + into), gate[3])) == 1
    found = check(mn, tmp_path)
    if fails:
        (point,) = places(found, "dnw")
        assert point[1] == pytest.approx((gate[1] + gate[3]) / 2, abs=0.003)
        assert all(violation.rule == "dnw" for violation in found)
    else:
        assert found == []


# GUARD RING
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_guard_ring_without_a_side_fails(tmp_path, mn, side):
    segment = guard_side(mn, side)
    assert delete(mn, RING_LAYERS, segment) > 0
    found = check(mn, tmp_path)
    (point,) = places(found, "guard_ring")
    assert len(found) == 1
    assert "not inside a closed p-tap ring" in str(found[0])
    # the opening is reported on the side that was taken away
    assert within((point[0], point[1], point[0], point[1]), grow(segment, TAP_WIDTH + 0.003))


@pytest.mark.parametrize("width", [0.1, GRID])
def test_guard_ring_with_a_slot_fails(tmp_path, mn, width):
    x0, y0, x1, y1 = guard_side(mn, "top")
    middle = snap((x0 + x1) / 2)
    assert width < TAP_WIDTH
    assert cut(mn, "tap", (middle, y0 - 0.01, snap(middle + width), y1 + 0.01)) == 1
    found = check(mn, tmp_path)
    (point,) = places(found, "guard_ring")
    assert len(found) == 1
    assert point == pytest.approx((middle + width / 2, y1), abs=0.003)


@pytest.mark.parametrize("inner_open, outer_open", [("top", "bottom"), ("bottom", "top")])
def test_open_guard_ring_is_placed_on_the_nearest_ring(tmp_path, mn, inner_open, outer_open):
    # A second open p-tap ring around the tile must not move the place away from the tile's own ring.
    inner_segment = guard_side(mn, inner_open)
    assert delete(mn, RING_LAYERS, inner_segment) > 0
    outer = tap_ring("outer", "p", *outermost(mn, "psdm"), spacing=2.0).cell
    assert delete(outer, RING_LAYERS, guard_side(outer, outer_open)) > 0
    for polygon in outer.polygons:
        mn.add(polygon.copy())
    found = check(mn, tmp_path)
    (point,) = places(found, "guard_ring")
    assert within((point[0], point[1], point[0], point[1]), grow(inner_segment, TAP_WIDTH + 0.003))


def test_closed_outer_ring_accepts_an_open_tile_ring(tmp_path, mn):
    assert delete(mn, RING_LAYERS, guard_side(mn, "top")) > 0
    outer = tap_ring("outer", "p", *outermost(mn, "psdm"), spacing=2.0).cell
    for polygon in outer.polygons:
        mn.add(polygon.copy())
    assert check(mn, tmp_path) == []


# MIM DUMMY RING
def test_mim_array_without_dummies_fails(tmp_path):
    cell = mim_array("bare", 4, 4, XO_PATTERN, 11, 11, XO_NETS, "FB", dummy=False).cell
    found = check(cell, tmp_path)
    # every outer side of the twelve edge units, two on each corner unit
    assert len(places(found, "mim_dummy")) == 16
    assert all(violation.rule == "mim_dummy" for violation in found)


def test_single_unit_without_dummies_fails(tmp_path):
    cell = mim_array("one", 1, 1, ["1"], 4, 3, {"1": "TOP"}, "BOT", dummy=False).cell
    found = check(cell, tmp_path)
    assert len(places(found, "mim_dummy")) == 1


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_mim_array_without_a_strip_fails(tmp_path, caps, side):
    strip = strips(caps)[side]
    assert delete(caps, ["capm", "via3", "met4"], grow(strip, MARGIN + RULES["m4.3"])) > 0
    found = check(caps, tmp_path)
    points = places(found, "mim_dummy")
    assert len(points) == 4 and len(found) == 4
    for x, y in points:
        # on the array's edge that faced the strip
        if side == "left":
            assert x == pytest.approx(0.0, abs=0.003)
        elif side == "right":
            assert x == pytest.approx(strip[0] - GAP, abs=0.003)
        elif side == "bottom":
            assert y == pytest.approx(0.0, abs=0.003)
        else:
            assert y == pytest.approx(strip[1] - GAP, abs=0.003)


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_untied_strip_fails(tmp_path, caps, side):
    strip = strips(caps)[side]
    capm = [bbox(polygon) for polygon in on(caps, "capm")]
    ties = [polygon for polygon in on(caps, "via3")
            if within(bbox(polygon), grow(strip, MARGIN)) and not any(overlaps(bbox(polygon), c) for c in capm)]
    assert ties
    caps.remove(*ties)
    found = check(caps, tmp_path)
    points = places(found, "mim_dummy")
    assert points and len(points) == len(found)
    assert all(on_outline(point, strip) for point in points)


@pytest.mark.parametrize("dx, words", [(-GRID, "faces no unit or tied dummy"), (GRID, "nearer")])
def test_strip_one_step_off_the_spacing_fails(tmp_path, caps, dx, words):
    # the left strip moved out by one grid step, or in by one
    strip = strips(caps)["left"]
    assert move(caps, "capm", strip, dx) == 1
    found = check(caps, tmp_path)
    points = places(found, "mim_dummy")
    assert len(points) == 4 and len(found) == 4
    assert all(words in str(violation) for violation in found)
    assert all(x == pytest.approx(0.0, abs=0.003) for x, _ in points)


def test_strip_one_step_short_fails(tmp_path, caps):
    x0, y0, x1, y1 = strips(caps)["left"]
    assert cut(caps, "capm", (x0 - 0.01, snap(y1 - GRID), x1 + 0.01, y1 + 0.01)) == 1
    found = check(caps, tmp_path)
    (point,) = places(found, "mim_dummy")
    assert point == pytest.approx((0.0, y1 - GRID / 2), abs=0.003)


@pytest.mark.parametrize("end", ["left", "right"])
def test_wider_gap_between_units_fails_in_either_order(tmp_path, end):
    # One end unit and its strip are moved 0.06 um out, so the units' gaps are 0.84 and 0.9 um in
    # one order or the other. The array's spacing is the least gap, and the wider gap fails.
    cell = mim_array("row", 1, 3, ["121"], 4, 3, XO_NETS, "BOT").cell
    units = sorted((bbox(polygon) for polygon in on(cell, "capm")
                    if bbox(polygon)[1] > -EPS and bbox(polygon)[3] < 3 + EPS), key=lambda b: b[0])
    assert len(units) == 5  # three units and the left and right strips
    if end == "right":
        dx, shifted = 0.06, units[3:]
        wide = [units[2][2], units[3][0] + dx]
    else:
        dx, shifted = -0.06, units[:2]
        wide = [units[1][2] + dx, units[2][0]]
    for box in shifted:
        assert move(cell, "capm", box, dx) == 1
    found = check(cell, tmp_path)
    points = places(found, "mim_dummy")
    assert len(points) == 2 and len(found) == 2
    assert all(f"at {GAP:g} um" in str(violation) for violation in found)
    assert sorted(x for x, _ in points) == pytest.approx(wide, abs=0.003)


def test_capm_off_the_plate_fails(tmp_path, caps):
    x0, y0, x1, y1 = outermost(caps, "met3")
    add_rect(caps, "capm", (x1 + 5, y0, x1 + 7, y0 + 2))
    found = check(caps, tmp_path)
    assert places(found, "mim_plate") == [pytest.approx((x1 + 6, y0 + 1), abs=0.003)]
    assert len(found) == 1


def test_capm_that_is_not_a_rectangle_fails(tmp_path, caps):
    x0, y0, x1, y1 = strips(caps)["left"]
    add_rect(caps, "capm", (x0, y1 - 2, x1 + 0.5, y1))
    assert places(check(caps, tmp_path), "mim_shape")


# FILES AND COMMAND LINE
def test_every_top_cell_is_checked(tmp_path, mn):
    assert delete(mn, RING_LAYERS, guard_side(mn, "bottom")) > 0
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(inverter("inv").cell, mn)
    path = tmp_path / "two.gds"
    library.write_gds(path)
    found = rules.check(path)
    assert [(violation.cell, violation.rule) for violation in found] == [("dnw_mn", "guard_ring")]


def test_missing_gds_fails(tmp_path):
    (violation,) = rules.check(tmp_path / "absent.gds")
    assert violation.rule == "file" and "no such" in violation.reason


def test_junk_gds_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"\x00\x06\x00\x02junk")
    (violation,) = rules.check(path)
    assert violation.rule == "file" and "cannot read" in violation.reason
    path.write_bytes(b"not a layout at all")
    (violation,) = rules.check(path)
    assert violation.rule == "file" and "not a GDS stream" in violation.reason


def test_truncated_gds_fails(tmp_path, mn):
    path = write(mn, tmp_path / "dnw_mn.gds")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    (violation,) = rules.check(path)
    assert violation.rule == "file" and "cannot read" in violation.reason


def test_gds_without_a_top_cell_fails(tmp_path):
    path = tmp_path / "none.gds"
    gdstk.Library(unit=1e-6, precision=5e-9).write_gds(path)
    (violation,) = rules.check(path)
    assert violation.rule == "file" and "no top cell" in violation.reason


def test_empty_top_cell_fails(tmp_path):
    (violation,) = check(gdstk.Cell("blank"), tmp_path)
    assert violation.rule == "empty"


def test_no_file_given_fails(capsys):
    assert rules.main([]) != 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rules: FAIL, 0 files"


def test_missing_file_fails_the_run(tmp_path, capsys):
    assert rules.main([str(tmp_path / "*.gds")]) != 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rules: FAIL, 1 violation in 1 file"


def run(*paths):
    result = subprocess.run([sys.executable, "-m", "dromo.rules", *map(str, paths)], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def test_command_line(tmp_path, mn):
    clean = write(inverter("inv").cell, tmp_path / "inv.gds")
    code, lines = run(clean)
    assert code == 0
    assert lines[-1] == "rules: PASS, 1 file, 0 violations"

    assert delete(mn, RING_LAYERS, guard_side(mn, "left")) > 0
    failing = write(mn, tmp_path / "dnw_mn.gds")
    code, lines = run(clean, failing)
    assert code != 0
    assert lines[-1] == "rules: FAIL, 1 violation in 2 files"
    assert PLACE.match(lines[0]) and lines[0].startswith("dnw_mn: guard_ring at (")
