import copy

import gdstk
import pytest

from dromo import build, design, regulator, regulator_layout
from dromo.tech import LAYERS
from dromo.tiles import nmos_tile, pmos_tile


@pytest.fixture(scope="module")
def cell():
    return regulator_layout.xo_regulator()


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]


def test_cell_builds_under_its_name(cell):
    assert cell.name == "xo_regulator"
    assert "xo_regulator" in build.layouts()
    assert shapes(cell, "capm")


def test_every_port_is_labelled_on_metal(cell):
    metals = {LAYERS[f"met{level}_label"]: f"met{level}" for level in range(1, 5)}
    found = set()
    for text in cell.labels:
        metal = metals.get((text.layer, text.texttype))
        assert metal, f"{text.text} is not labelled on metal"
        assert any(polygon.contain(text.origin) for polygon in shapes(cell, metal)), f"{text.text} is off its metal"
        found.add(text.text)
    assert found == set(design.REGULATOR_PORTS)


def test_standard_threshold_gates_carry_no_lvtn(cell):
    lvt = gdstk.boolean(shapes(cell, "lvtn"), [], "or")
    gates = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
    standard = gdstk.boolean(gates, lvt, "not")
    expected = [instance for instance in regulator.xo_regulator().instances
                if instance.device in ("nfet_01v8", "pfet_01v8")]
    assert len(standard) == len(expected) == 18


def test_mim_units_match_the_schematic(cell):
    for side in (5.0, 11.0):
        units = [polygon for polygon in shapes(cell, "capm") if abs(polygon.area() - side * side) < 1e-6]
        expected = [instance for instance in regulator.xo_regulator().instances
                    if instance.device == "cap_mim_m3_1" and instance.params == {"w": side, "l": side}]
        assert len(units) == len(expected) > 0


def test_preset_charge_is_two_gates_on_one_diffusion():
    size = design.PRESET["charge"]
    tile = regulator_layout._series("mge", size)
    gates = gdstk.boolean(shapes(tile.cell, "poly"), shapes(tile.cell, "diff"), "and")
    assert len(shapes(tile.cell, "diff")) == 1
    assert [round(gate.area(), 6) for gate in gates] == [size["width"] * size["length"]] * 2
    assert set(tile.pins) == {"S", "D", "G", "B"}


def test_tiles_draw_lvtn_by_device():
    for device, lvtn in (("nfet_01v8", 0), ("nfet_01v8_lvt", 1)):
        tile = nmos_tile("tile", 0.42, 1.0, 1, device=device)
        assert len(shapes(tile.cell, "lvtn")) == lvtn


def test_tile_refuses_a_device_of_the_other_polarity():
    with pytest.raises(ValueError, match="device nfet_01v8 is not of polarity 'p'"):
        pmos_tile("tile", 0.42, 1.0, 1, device="nfet_01v8")


def test_unknown_standard_device_is_refused():
    sizes = copy.deepcopy(design.regulator())
    sizes["switch"]["device"] = "nokit"
    with pytest.raises(ValueError, match="device 'nokit' is not a kit transistor"):
        regulator_layout.xo_regulator(sizes)
