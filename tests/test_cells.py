import gdstk
import pytest

from dromo import build, cells, design
from dromo.guard import guard_rings
from dromo.mim import unit_capacitance
from dromo.netlist import write
from dromo.tech import GRID, LAYERS, RULES
from dromo.tiles import nmos_tile


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]


def merged(cell, layer):
    return gdstk.boolean(shapes(cell, layer), [], "or")


def encircles(polygon, point):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if not (x0 < point[0] < x1 and y0 < point[1] < y1):
        return False
    filled = gdstk.rectangle((x0, y0), (x1, y1))
    outside = gdstk.boolean(filled, polygon, "not")
    # the point sits in a part of the bounding box that the polygon walls off from its edges
    pieces = [piece for piece in outside if piece.contain(point)]
    if not pieces:
        return False
    (px0, py0), (px1, py1) = pieces[0].bounding_box()
    return x0 < px0 and y0 < py0 and px1 < x1 and py1 < y1


@pytest.fixture(scope="module")
def built():
    return {name: layout() for name, (layout, _) in cells.CELLS.items()}


# EVERY CELL
@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_cell_is_named_and_every_port_labelled_on_metal(built, name):
    device = built[name]
    assert device.cell.name == name
    subckt = cells.CELLS[name][1]()
    metals = {LAYERS[f"met{level}_label"] for level in range(1, 5)}
    labels = {text.text for text in device.cell.labels if (text.layer, text.texttype) in metals}
    assert set(subckt.ports) <= labels
    assert labels <= set(subckt.ports)


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_cell_shapes_on_grid(built, name):
    for polygon in built[name].cell.polygons:
        for x, y in polygon.points:
            assert abs(round(x / GRID) * GRID - x) < 1e-6 and abs(round(y / GRID) * GRID - y) < 1e-6


def test_build_writes_every_cell(tmp_path):
    names = [path.stem for path in build.write_layouts(tmp_path / "gds", list(cells.CELLS))]
    assert names == list(cells.CELLS)
    spice = build.write_schematics(tmp_path / "spice", list(cells.CELLS))
    assert all(path.read_text().count(".subckt") == 1 for path in spice)


# SIZES
def test_load_array_makes_cout_at_tt():
    capacitance = cells.LOAD["units"] * unit_capacitance(cells.LOAD["width"], cells.LOAD["length"])
    assert capacitance == pytest.approx(10870, rel=0.01)


def test_load_array_units_counted_in_the_schematic():
    text = write(cells.CELLS["mim_load"][1]())
    assert sum("cap_mim_m3_1" in line for line in text.splitlines()) == 44


def test_dnw_tile_schematic_has_mn_fingers():
    text = write(cells.CELLS["dnw_mn"][1]())
    assert sum("nfet_01v8_lvt" in line for line in text.splitlines()) == design.MN["fingers"]


# REFUSED INPUT
def test_wrong_device_refused(monkeypatch):
    monkeypatch.setitem(design.MN, "device", "pfet_01v8_lvt")
    with pytest.raises(ValueError, match="device 'pfet_01v8_lvt' cannot be drawn"):
        cells.dnw_mn()


@pytest.mark.parametrize("key, value, message", [
    ("width", 10.002, "width 10.002 um is off the 0.005 um grid"),
    ("width", 0.415, "finger width 0.415 um is below 0.42 um"),
    ("length", 0.345, "gate length 0.345 um is below 0.35 um"),
])
def test_refused_size_writes_no_layout(tmp_path, monkeypatch, key, value, message):
    monkeypatch.setitem(design.MN, key, value)
    with pytest.raises(ValueError, match=message):
        build.write_layouts(tmp_path, ["dnw_mn"])
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("key, value, message", [
    ("width", 4.203, "w = 4.203 um is off the 0.005 um grid"),
    ("width", 0.415, "w = 0.415 um is below 0.42 um"),
    ("device", "nokit", "device 'nokit' is not one of"),
])
def test_refused_size_writes_no_schematic(tmp_path, monkeypatch, key, value, message):
    monkeypatch.setitem(design.MFN, key, value)
    with pytest.raises(ValueError, match=message):
        build.write_schematics(tmp_path, ["guard_nfet"])
    assert not list(tmp_path.iterdir())


def test_unknown_cell_refused(tmp_path):
    with pytest.raises(ValueError, match="no layout generator for 'xo_top'"):
        build.write_layouts(tmp_path, ["xo_top"])
    assert not list(tmp_path.iterdir())


def test_load_array_that_does_not_split_refused(monkeypatch):
    monkeypatch.setitem(cells.LOAD, "units", 45)
    with pytest.raises(ValueError, match="4 x 11 units do not make 45"):
        cells.mim_load()


# GUARD RINGS
@pytest.fixture(scope="module")
def guarded():
    tile = nmos_tile("inner", 4.2, 0.5, 2)
    return tile, guard_rings("guarded", tile, [("n", "NWG"), ("p", "SUB")], bridge=("B", "SUB"))


def test_rings_close_around_the_tile(guarded):
    _, device = guarded
    (gx0, gy0), (gx1, gy1) = device.cell.bounding_box()
    centre = ((gx0 + gx1) / 2, (gy0 + gy1) / 2)
    tap_rings = [polygon for polygon in merged(device.cell, "tap") if encircles(polygon, centre)]
    assert len(tap_rings) == 3          # bulk ring, nwell guard ring's tap, p-tap guard ring
    assert [polygon for polygon in merged(device.cell, "nwell") if encircles(polygon, centre)]
    assert [polygon for polygon in merged(device.cell, "met1") if encircles(polygon, centre)]


def test_nwell_guard_ring_keeps_its_spacings(guarded):
    _, device = guarded
    (well,) = merged(device.cell, "nwell")
    gap = gdstk.boolean(gdstk.offset(merged(device.cell, "diff"), RULES["difftap.9"]), well, "and")
    assert not gap
    assert not gdstk.boolean(shapes(device.cell, "nsdm"), shapes(device.cell, "psdm"), "and")


def test_bridge_joins_bulk_and_outer_ring(guarded):
    _, device = guarded
    pieces = merged(device.cell, "met2")
    _, bx0, by0, bx1, by1 = device.pins["B"]
    _, sx0, sy0, sx1, sy1 = device.pins["SUB"]
    joined = [piece for piece in pieces if piece.contain(((bx0 + bx1) / 2, (by0 + by1) / 2))
              and piece.contain(((sx0 + sx1) / 2, (sy0 + sy1) / 2))]
    assert joined and shapes(device.cell, "via1")


@pytest.mark.parametrize("rings, bridge, message", [
    ([], None, "rings must list"),
    ([("x", "G1")], None, "ring kind must be 'n' or 'p'"),
    ([("n", "B")], None, "ring pin B is already a pin"),
    ([("n",)], None, "each ring is a"),
    ([("p", "SUB")], ("B", "NONE"), "bridge pin 'NONE'"),
    ([("p", "SUB")], ("G", "SUB"), "bridge pin 'G'"),
])
def test_bad_rings_refused(rings, bridge, message):
    tile = nmos_tile("inner", 4.2, 0.5, 2)
    with pytest.raises(ValueError, match=message):
        guard_rings("bad", tile, rings, bridge=bridge)
