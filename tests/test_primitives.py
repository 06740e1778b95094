import math

import gdstk
import pytest

from dromo import primitives
from dromo.primitives import (
    Device, inverter, label_pins, mos, nmos_dnw_tile, pmos_tile, pseudo_resistor, tap_ring,
)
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


@pytest.mark.parametrize("size", [(0.42, 0.35, 1), (1.235, 0.355, 2)])
def test_cuts_keep_their_size_and_spacing(size):
    device = nmos_dnw_tile("t", *size)
    for layer, space in (("licon", RULES["licon.2"]), ("mcon", RULES["ct.2"])):
        cuts = shapes(device.cell, layer)
        for cut in cuts:
            (x0, y0), (x1, y1) = cut.bounding_box()
            assert math.isclose(x1 - x0, 0.17, abs_tol=1e-6) and math.isclose(y1 - y0, 0.17, abs_tol=1e-6)
        grown = gdstk.offset(cuts, space / 2 - GRID / 2, join="miter")
        assert len(gdstk.boolean(grown, [], "or")) == len(cuts), layer
