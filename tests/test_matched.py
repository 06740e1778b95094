from collections import Counter

import gdstk
import pytest

from dromo import build, cells, matched, schematics
from dromo.matched import mirror, mirror_pattern, pair, pair_pattern
from dromo.netlist import write
from dromo.tech import GRID, LAYERS, RULES, SD_OUTER

EPS = 1e-6
CONDUCTORS = ("region", "tap", "poly", "li", "met1", "met2")
CUTS = (("licon", ("region", "tap", "poly"), "li"), ("mcon", ("li",), "met1"), ("via1", ("met1",), "met2"))


def shapes(cell, layer):
    number, datatype = LAYERS[layer]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def merged(cell, layer):
    return gdstk.boolean(shapes(cell, layer), [], "or")


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


class Netlist:
    """Conductor pieces of a drawn row joined through their cuts, and the pin that names each net."""

    def __init__(self, device):
        cell = device.cell
        diffusion, poly = shapes(cell, "diff"), shapes(cell, "poly")
        self.pieces = {layer: merged(cell, layer) for layer in CONDUCTORS if layer != "region"}
        self.pieces["region"] = sorted(gdstk.boolean(diffusion, poly, "not"), key=lambda p: centre(p)[0])
        self.gates = sorted(gdstk.boolean(diffusion, poly, "and"), key=lambda p: centre(p)[0])
        self.parent = {}
        for cut, lowers, upper in CUTS:
            for polygon in shapes(cell, cut):
                point = centre(polygon)
                below = [found for found in (self.find(layer, point) for layer in lowers) if found]
                above = self.find(upper, point)
                assert len(below) == 1 and above, (cut, point)
                self.join(below[0], above)
        self.names = {}
        for name, (layer, x0, y0, x1, y1) in device.pins.items():
            root = self.root(self.find(layer, ((x0 + x1) / 2, (y0 + y1) / 2)))
            assert root not in self.names, (name, self.names.get(root))
            self.names[root] = name

    def find(self, layer, point):
        hits = [(layer, index) for index, piece in enumerate(self.pieces[layer]) if piece.contain(point)]
        assert len(hits) <= 1
        return hits[0] if hits else None

    def root(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, one, other):
        self.parent[self.root(one)] = self.root(other)

    def net(self, key):
        return self.names.get(self.root(key), "?")

    def regions(self):
        return [self.net(("region", index)) for index in range(len(self.pieces["region"]))]

    def fingers(self):
        """(x, gate net, left region net, right region net) of every gate from the left."""
        regions = self.regions()
        assert len(regions) == len(self.gates) + 1
        found = []
        for index, gate in enumerate(self.gates):
            x, y = centre(gate)
            found.append((x, self.net(self.find("poly", (x, y))), regions[index], regions[index + 1]))
        return found


def devices(fingers):
    """Each finger's device, named by its gate and drain nets; a dummy's regions are both on S."""
    named = []
    for x, gate, left, right in fingers:
        drains = {left, right} - {"S"}
        assert len(drains) <= 1 and "S" in (left, right)
        named.append((x, gate, drains.pop() if drains else "S"))
    return named


def row_centre(device):
    (x0, _), (x1, _) = shapes(device.cell, "diff")[0].bounding_box()
    return (x0 + x1) / 2


SERVO = cells.SERVO_PAIR
PAIR_NETS = {"A": ("GA", "DA"), "B": ("GB", "DB")}
MIRROR_NETS = {"R": ("IN", "IN"), "O": ("IN", "OUT")}
DUMMY = ("B", "S")


@pytest.fixture(scope="module")
def servo():
    return cells.pair_servo()


@pytest.fixture(scope="module")
def bias_n():
    return cells.mirror_bias("mirror_bias_n", cells.BIAS_N)


# PATTERNS
@pytest.mark.parametrize("units, pattern", [(1, "AB"), (2, "ABBA"), (3, "ABABAB"), (4, "ABBAABBA")])
def test_default_pair_pattern(units, pattern):
    assert pair_pattern(units) == pattern


@pytest.mark.parametrize("units, ratio, pattern", [(1, 4, "OOROO"), (2, 1, "ORRO"), (1, 2, "ORO"), (1, 1, "RO"),
                                                   (3, 1, "ORRROO")])
def test_default_mirror_pattern(units, ratio, pattern):
    assert mirror_pattern(units, ratio) == pattern


@pytest.mark.parametrize("units", [2, 4])
def test_even_pair_is_common_centroid(units):
    device = pair("cc", "nfet_01v8_lvt", 1.0, 0.5, units)
    named = devices(Netlist(device).fingers())
    for gate, drain in PAIR_NETS.values():
        xs = [x for x, *signature in named if tuple(signature) == (gate, drain)]
        assert len(xs) == 2 * units
        assert sum(xs) / len(xs) == pytest.approx(row_centre(device), abs=EPS)


@pytest.mark.parametrize("units", [1, 3])
def test_odd_pair_is_interdigitated(units):
    named = devices(Netlist(pair("id", "pfet_01v8_lvt", 1.0, 0.5, units)).fingers())
    expected = [DUMMY] + [PAIR_NETS[symbol] for symbol in "AB" * units for _ in range(2)] + [DUMMY]
    assert [tuple(signature) for _, *signature in named] == expected


def test_mirror_reference_is_centred(bias_n):
    named = devices(Netlist(bias_n).fingers())
    for gate, drain in MIRROR_NETS.values():
        xs = [x for x, *signature in named if tuple(signature) == (gate, drain)]
        assert sum(xs) / len(xs) == pytest.approx(row_centre(bias_n), abs=EPS)
    assert [drain for _, _, drain in named][5:7] == ["IN", "IN"]


# FINGERS AND NETS
def test_fingers_per_device(servo, bias_n):
    count = Counter(tuple(signature) for _, *signature in devices(Netlist(servo).fingers()))
    assert count == {("GA", "DA"): 4, ("GB", "DB"): 4, DUMMY: 2}
    count = Counter(tuple(signature) for _, *signature in devices(Netlist(bias_n).fingers()))
    assert count == {("IN", "IN"): 2, ("IN", "OUT"): 8, DUMMY: 2}


def test_servo_devices_have_their_gate_area(servo):
    netlist = Netlist(servo)
    area = Counter()
    for gate, (_, net, _, _) in zip(netlist.gates, netlist.fingers()):
        area[net] += gate.area()
    assert area["GA"] == pytest.approx(140, abs=EPS) and area["GB"] == pytest.approx(140, abs=EPS)
    assert area["B"] == pytest.approx(2 * SERVO["width"] * SERVO["length"], abs=EPS)


@pytest.mark.parametrize("make, expected", [
    (lambda: pair("p", "pfet_01v8_lvt", 2.0, 0.5, 2, "AABB"), "S S DA S DA S DB S DB S S"),
    (lambda: pair("p", "nfet_01v8_lvt", 2.0, 0.5, 2, "BBAA"), "S S DB S DB S DA S DA S S"),
    (lambda: mirror("m", "nfet_01v8_lvt", 0.42, 0.35, 1, 3, "ROOO"), "S S IN S OUT S OUT S OUT S S"),
    (lambda: mirror("m", "pfet_01v8_lvt", 0.42, 0.35, 1, 3, "OOOR"), "S S OUT S OUT S OUT S IN S S"),
    (lambda: mirror("m", "pfet_01v8_lvt", 2.0, 4.0, 1, 1), "S S IN S OUT S S"),
])
def test_every_region_reaches_exactly_its_bus(make, expected):
    assert Netlist(make()).regions() == expected.split()


def test_dummies_are_tied_to_the_bulk_ring(servo, bias_n):
    for device in (servo, bias_n):
        netlist = Netlist(device)
        fingers = netlist.fingers()
        for _, gate, left, right in (fingers[0], fingers[-1]):
            assert (gate, left, right) == ("B", "S", "S")
        assert all(gate != "B" for _, gate, _, _ in fingers[1:-1])
        ring = netlist.find("tap", (device.pins["B"][1] + 0.1, device.pins["B"][2] + 0.1))
        assert netlist.net(ring) == "B"


# WELLS AND SPACING
def test_pfet_row_sits_in_its_nwell_and_nfet_row_in_none(servo, bias_n):
    wells = shapes(servo.cell, "nwell")
    for layer, rule in (("diff", "difftap.8"), ("tap", "difftap.10")):
        grown = gdstk.offset(shapes(servo.cell, layer), RULES[rule], join="miter")
        assert not gdstk.boolean(grown, wells, "not"), layer
    assert not shapes(bias_n.cell, "nwell")


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_smallest_row_keeps_its_spacings(device):
    row = mirror("small", device, 0.42, 0.35, 1, 2)
    for layer, space in (("poly", RULES["poly.2"]), ("li", RULES["li.3"]), ("met1", RULES["m1.2"]),
                         ("met2", RULES["m2.2"])):
        pieces = merged(row.cell, layer)
        grown = gdstk.offset(pieces, space / 2 - GRID / 2, join="miter")
        assert len(gdstk.boolean(grown, [], "or")) == len(pieces), layer


def test_shapes_are_on_the_grid(servo):
    for polygon in servo.cell.polygons:
        for x, y in polygon.points:
            assert abs(x / GRID - round(x / GRID)) < 1e-6 and abs(y / GRID - round(y / GRID)) < 1e-6


# PINS
@pytest.mark.parametrize("name", ["pair_servo", "mirror_bias_n", "mirror_bias_p"])
def test_pins_are_labelled_on_their_metal(name):
    device = cells.CELLS[name][0]()
    assert device.cell.name == name
    expected = {"pair_servo": {"DA", "DB", "GA", "GB", "S", "B"}}.get(name, {"IN", "OUT", "S", "B"})
    assert set(device.pins) == expected
    texts = {text.text: text for text in device.cell.labels}
    assert set(texts) == expected
    netlist = Netlist(device)
    for pin, (layer, x0, y0, x1, y1) in device.pins.items():
        text = texts[pin]
        assert (text.layer, text.texttype) == LAYERS[layer + "_label"]
        x, y = text.origin
        assert x0 <= x <= x1 and y0 <= y <= y1
        assert netlist.net(netlist.find(layer, (x, y))) == pin


# SCHEMATICS
@pytest.mark.parametrize("name", ["pair_servo", "mirror_bias_n", "mirror_bias_p"])
def test_schematic_fingers_follow_the_drawn_row(name):
    layout, schematic = cells.CELLS[name]
    fingers = Netlist(layout()).fingers()
    instances = schematic().instances
    assert len(instances) == len(fingers)
    for instance, (_, gate, left, right) in zip(instances, fingers):
        assert instance.pins == (right, gate, left, "B")
        assert "m" not in instance.params


def test_schematic_diffusion_of_the_dummies():
    instances = schematics.pair("p", SERVO, 2).instances
    width = SERVO["width"]
    assert instances[0].params["as"] == pytest.approx(width * SD_OUTER)
    assert instances[-1].params["ad"] == pytest.approx(width * SD_OUTER)
    assert instances[1].params["as"] == pytest.approx(instances[1].params["ad"])
    assert [instance.name for instance in instances[:3]] == ["DUMMY_0", "MA_0", "MA_1"]
    assert write(schematics.mirror("m", cells.BIAS_N, 1, 4)).count("\nXMOUT_") == 8


# REFUSALS
@pytest.mark.parametrize("width, length", [(0.42, 0.35), (0.42, 1.0), (1.0, 0.35)])
def test_sizes_at_the_limits_are_drawn(width, length):
    assert shapes(pair("edge", "nfet_01v8_lvt", width, length, 1).cell, "diff")
    assert shapes(mirror("edge", "pfet_01v8_lvt", width, length, 1, 1).cell, "diff")


BAD = [
    ({"width": 0.415}, "finger width 0.415 um is below 0.42 um"),
    ({"length": 0.345}, "gate length 0.345 um is below 0.35 um"),
    ({"width": 1.002}, "width 1.002 um is off the 0.005 um grid"),
    ({"length": 1.002}, "length 1.002 um is off the 0.005 um grid"),
    ({"width": float("nan")}, "width must be a finite number"),
    ({"length": float("inf")}, "length must be a finite number"),
    ({"width": "2"}, "width must be a finite number"),
    ({"width": None}, "width must be a finite number"),
    ({"units": 0}, "units must be a positive integer"),
    ({"units": -1}, "units must be a positive integer"),
    ({"units": 1.5}, "units must be a positive integer"),
    ({"units": True}, "units must be a positive integer"),
    ({"device": "nokit"}, "device 'nokit' is not a kit device"),
    ({"device": "cap_mim_m3_1"}, "device 'cap_mim_m3_1' cannot be drawn"),
    ({"device": None}, "device None is not a kit device"),
]


@pytest.fixture
def no_drawing(monkeypatch):
    def refuse(*args):
        raise AssertionError("the row was drawn")
    monkeypatch.setattr(matched, "_row", refuse)


@pytest.mark.parametrize("change, text", BAD)
def test_pair_refuses_bad_input(change, text, no_drawing):
    arguments = dict({"device": "pfet_01v8_lvt", "width": 1.0, "length": 0.5, "units": 2}, **change)
    with pytest.raises(ValueError, match=text):
        pair("bad", **arguments)


@pytest.mark.parametrize("change, text", BAD + [
    ({"ratio": 0}, "ratio must be a positive integer"),
    ({"ratio": 2.0}, "ratio must be a positive integer"),
])
def test_mirror_refuses_bad_input(change, text, no_drawing):
    arguments = dict({"device": "nfet_01v8_lvt", "width": 1.0, "length": 0.5, "units": 1, "ratio": 4}, **change)
    with pytest.raises(ValueError, match=text):
        mirror("bad", **arguments)


@pytest.mark.parametrize("pattern, text", [
    ("ABBC", r"holds C, use only A, B"),
    ("abba", r"holds a, b"),
    ("ABB", "has 1 units of A, not 2"),
    ("ABBAB", "has 3 units of B, not 2"),
    ("", "has 0 units of A"),
    (["A", "B", "B", "A"], "pattern must be a string"),
])
def test_bad_pair_patterns_are_refused(pattern, text, no_drawing):
    with pytest.raises(ValueError, match=text):
        pair("bad", "nfet_01v8_lvt", 1.0, 0.5, 2, pattern)
    with pytest.raises(ValueError, match=text):
        schematics.pair("bad", SERVO, 2, pattern)


@pytest.mark.parametrize("pattern, text", [
    ("OOROOO", "has 5 units of O, not 4"),
    ("OORRO", "has 2 units of R, not 1"),
    ("OOAOO", "holds A, use only R, O"),
])
def test_bad_mirror_patterns_are_refused(pattern, text, no_drawing):
    with pytest.raises(ValueError, match=text):
        mirror("bad", "nfet_01v8_lvt", 1.0, 0.5, 1, 4, pattern)
    with pytest.raises(ValueError, match=text):
        schematics.mirror("bad", cells.BIAS_N, 1, 4, pattern)


def test_refused_size_writes_no_layout(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.SERVO_PAIR, "width", 0.415)
    with pytest.raises(ValueError, match="finger width 0.415 um is below 0.42 um"):
        build.write_layouts(tmp_path, ["pair_servo"])
    assert not list(tmp_path.iterdir())


def test_refused_size_writes_no_schematic(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.SERVO_PAIR, "width", 0.415)
    with pytest.raises(ValueError, match="w = 0.415 um is below 0.42 um"):
        build.write_schematics(tmp_path, ["pair_servo"])
    assert not list(tmp_path.iterdir())



@pytest.mark.parametrize("device, lvtn", [("pfet_01v8", 0), ("pfet_01v8_lvt", 1), ("nfet_01v8", 0), ("nfet_01v8_lvt", 1)])
def test_row_draws_lvtn_by_device(device, lvtn):
    assert len(shapes(pair("row", device, 1.0, 1.0, 1).cell, "lvtn")) == lvtn
