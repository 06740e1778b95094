import gdstk
import pytest

from dromo import blocks, design
from dromo.tech import LAYERS


@pytest.fixture(scope="module")
def cells():
    return {plain: blocks.xo_core(plain=plain) for plain in (False, True)}


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in shapes(cell, layer)]


def inside(point, box):
    (x0, y0), (x1, y1) = box
    return x0 <= point[0] <= x1 and y0 <= point[1] <= y1


@pytest.mark.parametrize("plain", [False, True])
def test_every_port_is_labelled_on_metal(cells, plain):
    cell = cells[plain]
    metal = {"met1", "met2", "met3", "met4"}
    found = {}
    for text in cell.labels:
        layer = next(name for name, number in LAYERS.items() if number == (text.layer, text.texttype))
        base = layer.removesuffix("_label")
        assert base in metal, f"{text.text} is labelled on {layer}"
        assert any(inside(text.origin, box) for box in boxes(cell, base)), f"{text.text} is off its metal"
        found[text.text] = found.get(text.text, 0) + 1
    internal = set() if plain else {"FB"}
    assert set(found) == set(design.PORTS) | internal
    assert all(count == 1 for count in found.values())


def test_dnw_encloses_mn(cells):
    cell = cells[False]
    widest = max(boxes(cell, "diff"), key=lambda box: box[1][0] - box[0][0])
    assert widest[1][1] - widest[0][1] == pytest.approx(design.MN["width"])
    (dx0, dy0), (dx1, dy1) = widest
    assert any(x0 < dx0 and y0 < dy0 and x1 > dx1 and y1 > dy1
               for (x0, y0), (x1, y1) in boxes(cell, "dnwell"))
    assert len(shapes(cell, "dnwell")) == 1


@pytest.mark.parametrize("plain", [False, True])
@pytest.mark.parametrize("size", [design.MN, design.MP], ids=["MN", "MP"])
def test_devices_are_drawn_in_their_rows(cells, plain, size):
    cell = cells[plain]
    gates = gdstk.boolean(shapes(cell, "diff"), shapes(cell, "poly"), "and")
    own = [gate for gate in gates if abs(gate.area() - size["width"] * size["length"]) < 1e-6]
    assert len(own) == size["fingers"]
    rows = {round(gate.bounding_box()[0][1], 3) for gate in own}
    assert len(rows) == size["rows"]


def test_core_is_no_strip(cells):
    (x0, y0), (x1, y1) = cells[False].bounding_box()
    assert max(x1 - x0, y1 - y0) < 1.5 * min(x1 - x0, y1 - y0)


def test_mim_only_in_the_full_cell(cells):
    units = len(shapes(cells[False], "capm"))
    assert units >= design.C1["units"] + design.C2["units"]
    assert not shapes(cells[True], "capm")


def test_lvt_gates_only(cells):
    # every gate lies under lvtn, so no standard-threshold device is drawn
    cell = cells[False]
    lvt = gdstk.boolean(shapes(cell, "lvtn"), [], "or")
    gates = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
    assert gates
    assert not gdstk.boolean(gates, lvt, "not")

