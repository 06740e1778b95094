import re

import gdstk
import pytest

from dromo.mim import GAP, mim_array, unit_capacitance
from dromo.tech import LAYERS, RULES

XO_PATTERN = ["1221", "2112", "2112", "1221"]
XO_NETS = {"1": "BP", "2": "BN"}
EPS = 1e-6


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def encloses(outer, inner, margin):
    return (inner[0] - outer[0] >= margin - EPS and inner[1] - outer[1] >= margin - EPS
            and outer[2] - inner[2] >= margin - EPS and outer[3] - inner[3] >= margin - EPS)


def spacing(one, other):
    dx = max(other[0] - one[2], one[0] - other[2], 0.0)
    dy = max(other[1] - one[3], one[1] - other[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def merged(cell, layer):
    number, datatype = LAYERS[layer]
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]
    return gdstk.boolean(shapes, [], "or")


def owner(pieces, x, y):
    hits = [index for index, piece in enumerate(pieces) if piece.contain((x, y))]
    assert len(hits) == 1
    return hits[0]


@pytest.fixture(scope="module")
def xo_array():
    return mim_array("xo_caps", 4, 4, XO_PATTERN, 11, 11, XO_NETS, "FB")


@pytest.fixture(scope="module")
def small_array():
    return mim_array("small_caps", 2, 3, ["121", "212"], 4, 3, XO_NETS, "FB")


# SIZING
def test_xo_units_make_two_picofarads():
    per_net = 8 * unit_capacitance(11, 11)
    assert per_net == pytest.approx(2000, rel=0.01)


def test_xo_array_fits_area_budget(xo_array):
    x0, y0, x1, y1 = xo_array.bbox
    assert (x1 - x0) * (y1 - y0) < 3000


# PLATES AND CONTACTS
@pytest.mark.parametrize("dummy", [True, False])
def test_capm_inside_one_bottom_plate(small_array, dummy):
    device = small_array if dummy else mim_array("bare", 2, 3, ["121", "212"], 4, 3, XO_NETS, "FB", dummy=False)
    plates = merged(device.cell, "met3")
    assert len(plates) == 1
    (x0, y0), (x1, y1) = plates[0].bounding_box()
    for capm in boxes(device.cell, "capm"):
        assert encloses((x0, y0, x1, y1), capm, RULES["capm.3"])


def test_capm_sizes_and_spacing(small_array):
    capms = boxes(small_array.cell, "capm")
    units = [box for box in capms if (round(box[2] - box[0], 3), round(box[3] - box[1], 3)) == (4, 3)]
    assert len(units) == 6 and len(capms) == 10
    for index, one in enumerate(capms):
        assert min(one[2] - one[0], one[3] - one[1]) >= RULES["capm.1"] - EPS
        for other in capms[index + 1:]:
            assert spacing(one, other) >= RULES["capm.2a"] - EPS


def test_via3_inside_capm_or_clear_of_it(small_array):
    capms = boxes(small_array.cell, "capm")
    met4 = boxes(small_array.cell, "met4")
    on_capm = 0
    for via in boxes(small_array.cell, "via3"):
        inside = [capm for capm in capms if encloses(capm, via, 0)]
        if inside:
            assert encloses(inside[0], via, RULES["capm.4"])
            on_capm += 1
        else:
            assert all(spacing(capm, via) >= RULES["capm.5"] - EPS for capm in capms)
        assert any(encloses(metal, via, RULES["m4.3"]) for metal in met4)
    for capm in capms:
        assert any(encloses(capm, via, 0) for via in boxes(small_array.cell, "via3"))
    assert on_capm > 0


def test_via3_enclosed_by_bottom_plate(small_array):
    (plate,) = boxes(small_array.cell, "met3")
    for via in boxes(small_array.cell, "via3"):
        assert encloses(plate, via, RULES["via3.4"])
        ends = (via[0] - plate[0], plate[2] - via[2]), (via[1] - plate[1], plate[3] - via[3])
        assert any(min(pair) >= RULES["via3.5"] - EPS for pair in ends)


def test_via2_clear_of_capm(small_array):
    capms = boxes(small_array.cell, "capm")
    vias = boxes(small_array.cell, "via2")
    assert vias
    (plate,) = boxes(small_array.cell, "met3")
    (landing,) = boxes(small_array.cell, "met2")
    for via in vias:
        assert all(spacing(capm, via) >= RULES["capm.8"] - EPS for capm in capms)
        assert encloses(plate, via, RULES["m3.4"]) and encloses(landing, via, RULES["via2.4"])


# DUMMY RING
def test_dummy_ring_closed_around_units(xo_array):
    capms = boxes(xo_array.cell, "capm")
    units = [box for box in capms if abs(box[2] - box[0] - 11) < EPS and abs(box[3] - box[1] - 11) < EPS]
    strips = [box for box in capms if box not in units]
    assert len(units) == 16 and len(strips) == 4

    # Grown by half the capm spacing, the strips must leave exactly one hole, and it holds every unit.
    grow = GAP / 2 + 0.005
    ring = gdstk.boolean([gdstk.rectangle((b[0] - grow, b[1] - grow), (b[2] + grow, b[3] + grow)) for b in strips],
                         [], "or")
    (x0, y0), (x1, y1) = gdstk.Polygon([point for piece in ring for point in piece.points]).bounding_box()
    holes = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")
    assert len(holes) == 1
    for unit in units:
        assert holes[0].contain(((unit[0] + unit[2]) / 2, (unit[1] + unit[3]) / 2))
    (hx0, hy0), (hx1, hy1) = holes[0].bounding_box()
    assert hx0 > x0 and hy0 > y0 and hx1 < x1 and hy1 < y1


def test_dummies_shorted_to_bottom_plate(xo_array):
    # A dummy's top plate met4 must reach a via3 that lands on met3 outside every capm.
    capms = boxes(xo_array.cell, "capm")
    strips = [box for box in capms if abs(box[2] - box[0] - 11) > EPS or abs(box[3] - box[1] - 11) > EPS]
    pieces = merged(xo_array.cell, "met4")
    vias = boxes(xo_array.cell, "via3")
    for strip in strips:
        on_strip = [via for via in vias if encloses(strip, via, 0)]
        assert on_strip
        piece = owner(pieces, (on_strip[0][0] + on_strip[0][2]) / 2, (on_strip[0][1] + on_strip[0][3]) / 2)
        ties = [via for via in vias if not any(encloses(capm, via, 0) for capm in capms)
                and pieces[piece].contain(((via[0] + via[2]) / 2, (via[1] + via[3]) / 2))]
        assert ties


def test_no_dummy_ring_when_asked():
    device = mim_array("bare", 1, 2, ["12"], 2, 2, XO_NETS, "FB", dummy=False)
    assert len(boxes(device.cell, "capm")) == 2


# ROUTING AND PINS
def test_units_reach_their_own_bus(xo_array):
    pieces = merged(xo_array.cell, "met4")
    bus = {net: owner(pieces, box[1] + 0.01, (box[2] + box[4]) / 2)
           for net, box in xo_array.pins.items() if box[0] == "met4"}
    assert set(bus) == {"BP", "BN"} and bus["BP"] != bus["BN"]
    for row_index, row in enumerate(XO_PATTERN):
        for column, symbol in enumerate(row):
            x = column * (11 + GAP) + 5.5
            y = (3 - row_index) * (11 + GAP) + 5.5
            assert owner(pieces, x, y) == bus[XO_NETS[symbol]]


def test_pins_on_metal_and_labelled(xo_array):
    assert set(xo_array.pins) == {"BP", "BN", "FB", "FB_met2"}
    assert xo_array.pins["BP"][0] == "met4" and xo_array.pins["BN"][0] == "met4"
    assert xo_array.pins["FB"][0] == "met3" and xo_array.pins["FB_met2"][0] == "met2"
    for name, (layer, x0, y0, x1, y1) in xo_array.pins.items():
        net = name.removesuffix("_met2")
        number, texttype = LAYERS[layer + "_label"]
        labels = [text for text in xo_array.cell.labels
                  if text.text == net and (text.layer, text.texttype) == (number, texttype)]
        assert len(labels) == 1, name
        x, y = labels[0].origin
        assert x0 - EPS <= x <= x1 + EPS and y0 - EPS <= y <= y1 + EPS
        assert any(encloses(box, (x, y, x, y), 0) for box in boxes(xo_array.cell, layer))


def test_bottom_label_clear_of_capm(xo_array):
    number, texttype = LAYERS["met3_label"]
    (text,) = [t for t in xo_array.cell.labels if (t.layer, t.texttype) == (number, texttype)]
    x, y = text.origin
    assert all(spacing(capm, (x, y, x, y)) > 0 for capm in boxes(xo_array.cell, "capm"))


def test_single_net_array():
    device = mim_array("load", 2, 2, ["aa", "aa"], 3, 3, {"a": "XIN"}, "VSS")
    assert set(device.pins) == {"XIN", "VSS", "VSS_met2"}
    pieces = merged(device.cell, "met4")
    _, x0, y0, x1, y1 = device.pins["XIN"]
    assert owner(pieces, 1.5, 1.5) == owner(pieces, x0 + 0.01, (y0 + y1) / 2)


# REFUSED INPUT
def test_unit_below_capm_width_refused():
    with pytest.raises(ValueError, match=r"unit width 0\.995 um is below 1\.0 um \(capm\.1\)"):
        mim_array("thin", 1, 2, ["12"], 0.995, 2, XO_NETS, "FB")
    with pytest.raises(ValueError, match="unit length"):
        mim_array("thin", 1, 2, ["12"], 2, 0.995, XO_NETS, "FB")


def test_unit_at_capm_width_accepted():
    device = mim_array("least", 1, 2, ["12"], RULES["capm.1"], RULES["capm.1"], XO_NETS, "FB")
    units = [box for box in boxes(device.cell, "capm") if abs(box[2] - box[0] - 1) < EPS and abs(box[3] - box[1] - 1) < EPS]
    assert len(units) >= 2


@pytest.mark.parametrize("change, message", [
    ({"pattern": ["1231", "2112"]}, "'3', which nets does not name"),
    ({"pattern": ["122", "2112"]}, "row 0 must have 4 units"),
    ({"pattern": "12212112"}, "list of 2 rows"),
    ({"rows": 0}, "rows must be a positive integer"),
    ({"columns": 2.0}, "columns must be a positive integer"),
    ({"unit_w": "11"}, "unit width must be a finite number"),
    ({"unit_l": float("nan")}, "unit length must be a finite number"),
    ({"unit_w": 11.002}, "off the 0.005 um grid"),
    ({"nets": {"1": "BP", "2": "FB"}}, "must all differ"),
    ({"nets": {"1": "BP", "2": "BN", "3": "BX"}}, "one or two"),
    ({"nets": {"1": "BP", "2": "BN"}, "pattern": ["1111", "1111"]}, "BN has no unit"),
    ({"bottom": ""}, "plain strings"),
    ({"dummy": "yes"}, "dummy must be True or False"),
    ({"dummy_width": 0.9}, "dummy width 0.9 um is below"),
])
def test_garbled_input_refused(change, message):
    arguments = {"rows": 2, "columns": 4, "pattern": ["1221", "2112"], "unit_w": 11, "unit_l": 11,
                 "nets": XO_NETS, "bottom": "FB"}
    arguments.update(change)
    with pytest.raises(ValueError, match=re.escape(message)):
        mim_array("bad", **arguments)
