import math

import gdstk
import pytest

from dromo import primitives
from dromo.primitives import Device, inverter, label_pins, mos, pseudo_resistor, tap_ring
from dromo.tiles import nmos_dnw_tile, pmos_tile
from dromo.tech import GRID, LAYERS, RULES


def shapes(cell, layer):
    number, datatype = LAYERS[layer]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def area(polygons):
    return sum(p.area() for p in gdstk.boolean(polygons, [], "or"))


def uncovered(inner, outer, margin=0.0):
    """Area of inner, grown by margin, that outer does not cover."""
    if margin:
        inner = gdstk.offset(inner, margin, join="miter")
    return area(gdstk.boolean(inner, outer, "not"))


def box(x0, y0, x1, y1):
    return [gdstk.rectangle((x0, y0), (x1, y1))]


@pytest.fixture(scope="module")
def core_tile():
    return nmos_dnw_tile("mn_core", 10, 0.5, 40)


@pytest.fixture(scope="module")
def core_pmos():
    return pmos_tile("mp_core", 5, 0.5, 4)


@pytest.fixture(scope="module")
def row_tile():
    return nmos_dnw_tile("mn_rows", 10, 1.0, 20, rows=4)


def net_pieces(device):
    """Merged met2 of a tile, one polygon per transistor pin, keyed by the pin that it carries."""
    pieces = {}
    for polygon in gdstk.boolean(shapes(device.cell, "met2"), [], "or"):
        names = [name for name, (layer, x0, y0, x1, y1) in device.pins.items()
                 if layer == "met2" and polygon.contain(((x0 + x1) / 2, (y0 + y1) / 2))]
        assert len(names) == 1, names
        pieces[names[0]] = polygon
    return pieces


def region_nets(device):
    """For each diffusion row from the bottom, the pin net that each region's met1 reaches through via1."""
    pieces = net_pieces(device)
    met1 = gdstk.boolean(shapes(device.cell, "met1"), [], "or")
    vias = [polygon.bounding_box() for polygon in shapes(device.cell, "via1")]
    rows = []
    for diffusion in sorted(shapes(device.cell, "diff"), key=lambda polygon: polygon.bounding_box()[0][1]):
        (dx0, dy0), (dx1, dy1) = diffusion.bounding_box()
        columns = sorted({round((x0 + x1) / 2, 3) for (x0, y0), (x1, y1) in
                          (polygon.bounding_box() for polygon in shapes(device.cell, "li"))
                          if dx0 < x0 and x1 < dx1 and y0 < dy1 and y1 > dy0})
        nets = []
        for x in columns:
            stub = next(polygon for polygon in met1 if polygon.contain((x, (dy0 + dy1) / 2)))
            centres = [((x0 + x1) / 2, (y0 + y1) / 2) for (x0, y0), (x1, y1) in vias]
            reached = {name for name, piece in pieces.items()
                       for centre in centres if stub.contain(centre) and piece.contain(centre)}
            assert len(reached) == 1, (x, reached)
            nets.append(reached.pop())
        rows.append(nets)
    return rows


# SIZE CHECKS
def test_sizes_at_the_limits_pass():
    device = mos("edge", "n", 0.42, 0.35)
    assert shapes(device.cell, "diff")


@pytest.mark.parametrize("width, length, text", [
    (0.415, 0.5, "finger width 0.415 um is below 0.42 um"),
    (1.0, 0.345, "gate length 0.345 um is below 0.35 um"),
])
def test_sizes_below_the_limits_raise(width, length, text):
    with pytest.raises(ValueError, match=text):
        mos("small", "p", width, length)
    with pytest.raises(ValueError, match=text):
        pmos_tile("small", width, length, 1)


@pytest.mark.parametrize("polarity, width, length, fingers", [
    ("n", 1.0, 0.5, 0),
    ("n", 1.0, 0.5, 2.5),
    ("n", 1.0, 0.5, True),
    ("n", "abc", 0.5, 1),
    ("n", 1.0, float("nan"), 1),
    ("n", None, 0.5, 1),
    ("x", 1.0, 0.5, 1),
])
def test_garbled_input_raises(polarity, width, length, fingers):
    with pytest.raises(ValueError):
        mos("bad", polarity, width, length, fingers)


def test_off_grid_sizes_raise():
    with pytest.raises(ValueError, match="width 1.003 um is off the 0.005 um grid"):
        mos("off", "n", 1.003, 0.5)
    with pytest.raises(ValueError, match="length 0.502 um is off the 0.005 um grid"):
        nmos_dnw_tile("off", 1.0, 0.502, 2, rows=2)
    with pytest.raises(ValueError, match="finger width 0.4 um is below 0.42 um"):
        nmos_dnw_tile("small", 0.4, 0.5, 2, rows=2)


def test_garbled_tile_input_raises():
    with pytest.raises(ValueError):
        nmos_dnw_tile("bad", 10, 0.5, 0)
    with pytest.raises(ValueError):
        nmos_dnw_tile("bad", 10, 0.5, 4, keepout=-1)
    with pytest.raises(ValueError):
        inverter("bad", n=(4.2, 0.5))
    with pytest.raises(ValueError):
        pseudo_resistor("bad", 0.3, 1.0)
    with pytest.raises(ValueError):
        tap_ring("bad", "x", 0, 0, 2, 2)
    with pytest.raises(ValueError):
        tap_ring("bad", "p", 2, 0, 0, 2)


# TAP RING
@pytest.mark.parametrize("kind", ["p", "n"])
def test_tap_ring_is_closed_on_tap_and_met1(kind):
    spacing = 0.5
    ring = tap_ring("ring", kind, 0, 0, 3, 2, spacing=spacing)
    width = primitives.TAP_WIDTH
    outer = (3 + 2 * (spacing + width)) * (2 + 2 * (spacing + width))
    hole = (3 + 2 * spacing) * (2 + 2 * spacing)
    for layer in ("tap", "li", "met1"):
        merged = gdstk.boolean(shapes(ring.cell, layer), [], "or")
        assert len(merged) == 1
        assert math.isclose(merged[0].area(), outer - hole, abs_tol=1e-6)
        assert not gdstk.inside([(1.5, 1.0)], merged)[0]
    assert shapes(ring.cell, "licon") and shapes(ring.cell, "mcon")
    implant = "psdm" if kind == "p" else "nsdm"
    assert uncovered(shapes(ring.cell, "tap"), shapes(ring.cell, implant), RULES["nsd.5a"]) < 1e-9


def test_n_ring_sits_in_an_nwell_ring():
    ring = tap_ring("ring", "n", 0, 0, 3, 2, spacing=0.6)
    wells = shapes(ring.cell, "nwell")
    assert uncovered(shapes(ring.cell, "tap"), wells, RULES["difftap.10"]) < 1e-9
    assert not gdstk.boolean(wells, box(0, 0, 3, 2), "and")
    assert list(ring.pins) == ["NW"]


def test_ring_pin_is_on_the_met1_ring():
    ring = tap_ring("ring", "p", 0, 0, 3, 2, pin="VSS")
    layer, *rectangle = ring.pins["VSS"]
    assert layer == "met1"
    assert uncovered(box(*rectangle), shapes(ring.cell, "met1")) < 1e-9


# DEEP NWELL TILE
def test_dnw_tile_pins(core_tile):
    assert set(core_tile.pins) == {"D", "G", "S", "B", "NW", "SUB"}
    for name, (layer, *rectangle) in core_tile.pins.items():
        assert layer in ("met1", "met2"), name
        assert uncovered(box(*rectangle), shapes(core_tile.cell, layer)) < 1e-9, name
    for name in ("D", "G", "S"):
        assert core_tile.pins[name][0] == "met2"


def test_dnw_encloses_the_transistor_and_bulk_ring(core_tile):
    deep = shapes(core_tile.cell, "dnwell")
    assert len(deep) == 1
    diffusion = shapes(core_tile.cell, "diff")
    assert uncovered(diffusion, deep) < 1e-9
    _, x0, y0, x1, _ = core_tile.pins["B"]
    assert uncovered(box(x0, y0, x1, y0 + primitives.TAP_WIDTH), deep) < 1e-9
    assert not gdstk.boolean(diffusion, shapes(core_tile.cell, "nwell"), "and")


def test_nwell_ring_overlaps_the_dnw_edge(core_tile):
    deep = shapes(core_tile.cell, "dnwell")
    band = gdstk.boolean(gdstk.offset(deep, RULES["nwell.5a"], join="miter"),
                         gdstk.offset(deep, -RULES["nwell.5b"], join="miter"), "not")
    assert uncovered(band, shapes(core_tile.cell, "nwell")) < 1e-9


def test_guard_ring_keeps_other_nwell_away(core_tile):
    (dx0, dy0), (dx1, dy1) = shapes(core_tile.cell, "dnwell")[0].bounding_box()
    x0, y0, x1, y1 = core_tile.bbox
    assert math.isclose(x0, 0, abs_tol=1e-9) and math.isclose(y0, 0, abs_tol=1e-9)
    clearance = min(dx0 - x0, dy0 - y0, x1 - dx1, y1 - dy1)
    assert clearance >= RULES["nwell.7"] - 1e-9


def test_compact_dnw_tile_is_smaller(core_tile):
    compact = nmos_dnw_tile("mn_compact", 10, 0.5, 40, keepout=0)
    assert compact.bbox[2] < core_tile.bbox[2] - 2 * 3.0


# ROWS
@pytest.mark.parametrize("rows", [0, -2, 1.5, True, "2", None])
def test_bad_rows_raise(rows):
    with pytest.raises(ValueError, match="rows must be a positive integer"):
        nmos_dnw_tile("bad", 10, 1.0, 8, rows=rows)
    with pytest.raises(ValueError, match="rows must be a positive integer"):
        pmos_tile("bad", 10, 1.0, 8, rows=rows)


def test_rows_that_do_not_split_the_fingers_raise():
    with pytest.raises(ValueError, match="rows = 3 does not split fingers = 20 evenly"):
        nmos_dnw_tile("bad", 10, 1.0, 20, rows=3)
    with pytest.raises(ValueError, match="rows = 4 does not split fingers = 18 evenly"):
        pmos_tile("bad", 10, 0.35, 18, rows=4)


def test_rows_are_stacked_in_one_deep_nwell(row_tile):
    cell = row_tile.cell
    diffusion = shapes(cell, "diff")
    assert len(diffusion) == 4
    assert len({round(p.bounding_box()[0][0], 3) for p in diffusion}) == 1
    gates = gdstk.boolean(diffusion, shapes(cell, "poly"), "and")
    assert len(gates) == 20
    assert all(math.isclose(gate.area(), 10 * 1.0, abs_tol=1e-6) for gate in gates)
    assert len(shapes(cell, "dnwell")) == 1
    assert uncovered(diffusion, shapes(cell, "dnwell")) < 1e-9
    assert set(row_tile.pins) == {"D", "G", "S", "B", "NW", "SUB"}


def test_rows_are_joined_on_met2(row_tile):
    pieces = net_pieces(row_tile)
    assert set(pieces) == {"S", "D", "G"}
    assert len(gdstk.boolean(shapes(row_tile.cell, "met2"), [], "or")) == 3
    centres = [((x0 + x1) / 2, (y0 + y1) / 2) for (x0, y0), (x1, y1) in
               (polygon.bounding_box() for polygon in shapes(row_tile.cell, "via1"))]
    assert sum(pieces["G"].contain(centre) for centre in centres) == 4


@pytest.mark.parametrize("fingers, rows", [(20, 4), (12, 3), (8, 2), (5, 1)])
def test_regions_alternate_source_and_drain_in_every_row(fingers, rows):
    tile = nmos_dnw_tile("mn_alternate", 2.0, 0.5, fingers, rows=rows)
    nets = region_nets(tile)
    assert len(nets) == rows
    for row in nets:
        assert row == ["S" if region % 2 == 0 else "D" for region in range(fingers // rows + 1)]


def test_every_diffusion_is_near_a_bulk_tap():
    long_rows = [(nmos_dnw_tile("mn_long", 10, 1.0, 160, rows=4), "LU.2.1"),
                 (pmos_tile("mp_long", 10, 1.0, 120, rows=3), "LU.3")]
    for tile, rule in long_rows:
        reach = gdstk.offset(shapes(tile.cell, "tap"), RULES[rule], join="round", tolerance=0.001)
        assert uncovered(shapes(tile.cell, "diff"), reach) < 1e-9, rule
        near = gdstk.offset(shapes(tile.cell, "tap"), RULES["difftap.3"] - GRID, join="miter")
        assert not gdstk.boolean(near, shapes(tile.cell, "diff"), "and")


def test_one_row_is_the_plain_tile(core_tile):
    again = nmos_dnw_tile("mn_core", 10, 0.5, 40, rows=1)
    assert again.bbox == core_tile.bbox
    assert again.pins == core_tile.pins


# PMOS TILE
def test_nwell_encloses_pfet_and_taps(core_pmos):
    wells = shapes(core_pmos.cell, "nwell")
    assert uncovered(shapes(core_pmos.cell, "diff"), wells, RULES["difftap.8"]) < 1e-9
    taps = shapes(core_pmos.cell, "tap")
    inside = gdstk.boolean(taps, wells, "and")
    outside = gdstk.boolean(taps, wells, "not")
    assert inside and outside
    assert uncovered(inside, wells, RULES["difftap.10"]) < 1e-9
    assert not gdstk.boolean(gdstk.offset(outside, RULES["difftap.11"] - GRID), wells, "and")
    assert set(core_pmos.pins) == {"D", "G", "S", "B", "SUB"}


def test_pmos_tile_without_guard():
    tile = pmos_tile("mp", 0.42, 0.35, 1, guard=False)
    assert set(tile.pins) == {"D", "G", "S", "B"}
    assert not gdstk.boolean(shapes(tile.cell, "tap"), shapes(tile.cell, "nwell"), "not")


# INVERTER AND PSEUDO-RESISTOR
def test_inverter_wells_and_pins():
    device = inverter("inv")
    cell = device.cell
    assert set(device.pins) == {"IN", "OUT", "VCORE", "VSS"}
    wells = shapes(cell, "nwell")
    pdiff = gdstk.boolean(shapes(cell, "diff"), shapes(cell, "psdm"), "and")
    ndiff = gdstk.boolean(shapes(cell, "diff"), shapes(cell, "nsdm"), "and")
    assert math.isclose(area(pdiff), 0.42 * (2 * primitives.SD_OUTER + 0.5), abs_tol=1e-6)
    assert uncovered(pdiff, wells, RULES["difftap.8"]) < 1e-9
    assert not gdstk.boolean(gdstk.offset(ndiff, RULES["difftap.9"] - GRID), wells, "and")


def test_pseudo_resistor_has_two_gates_in_one_well():
    device = pseudo_resistor("rf", 0.42, 1.0)
    assert set(device.pins) == {"A", "B", "MID"}
    diffusion = shapes(device.cell, "diff")
    gates = gdstk.boolean(diffusion, shapes(device.cell, "poly"), "and")
    assert len(gates) == 2
    assert all(math.isclose(g.area(), 0.42 * 1.0, abs_tol=1e-6) for g in gates)
    assert uncovered(diffusion, shapes(device.cell, "nwell"), RULES["difftap.8"]) < 1e-9


# EVERY GENERATOR
GENERATORS = [
    lambda: mos("m", "n", 1.0, 0.5, 3),
    lambda: tap_ring("r", "n", 0, 0, 2, 2),
    lambda: nmos_dnw_tile("t", 0.42, 0.355, 3),
    lambda: pmos_tile("p", 1.235, 0.5, 2),
    lambda: nmos_dnw_tile("t3", 0.42, 0.355, 6, rows=3),
    lambda: pmos_tile("p2", 1.235, 0.5, 4, rows=2),
    lambda: inverter("i", n=(1.0, 0.35, 3), p=(0.5, 0.505, 2)),
    lambda: pseudo_resistor("q", 0.425, 1.235),
]


@pytest.mark.parametrize("make", GENERATORS)
def test_shapes_are_on_grid_and_inside_bbox(make):
    device = make()
    x0, y0, x1, y1 = device.bbox
    for polygon in device.cell.polygons:
        for x, y in polygon.points:
            assert abs(x / GRID - round(x / GRID)) < 1e-6 and abs(y / GRID - round(y / GRID)) < 1e-6
    for _, px0, py0, px1, py1 in device.pins.values():
        assert x0 <= px0 < px1 <= x1 and y0 <= py0 < py1 <= y1


@pytest.mark.parametrize("make", GENERATORS)
def test_labels_land_on_pin_metal(make):
    device = label_pins(make())
    assert isinstance(device, Device)
    texts = {label.text: label for label in device.cell.labels}
    assert set(texts) == set(device.pins)
    for name, (layer, *_) in device.pins.items():
        assert (texts[name].layer, texts[name].texttype) == LAYERS[layer + "_label"]
        assert gdstk.inside([texts[name].origin], shapes(device.cell, layer))[0]


@pytest.mark.parametrize("size, rows", [((0.42, 0.35, 1), 1), ((1.235, 0.355, 2), 1), ((1.0, 0.5, 6), 3)])
def test_cuts_keep_their_size_and_spacing(size, rows):
    device = nmos_dnw_tile("t", *size, rows=rows)
    for layer, space in (("licon", RULES["licon.2"]), ("mcon", RULES["ct.2"])):
        cuts = shapes(device.cell, layer)
        for cut in cuts:
            (x0, y0), (x1, y1) = cut.bounding_box()
            assert math.isclose(x1 - x0, 0.17, abs_tol=1e-6) and math.isclose(y1 - y0, 0.17, abs_tol=1e-6)
        grown = gdstk.offset(cuts, space / 2 - GRID / 2, join="miter")
        assert len(gdstk.boolean(grown, [], "or")) == len(cuts), layer
