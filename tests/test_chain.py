import gdstk
import pytest

from dromo import build, cells, chain, corners, schematics, spice
from dromo.chain import check_chain, triode_chain
from dromo.netlist import write
from dromo.primitives import label_pins
from dromo.tech import LAYERS, RULES, SD_OUTER

EPS = 1e-6
BIAS = cells.CHAIN_BIAS
CUTS = (("licon", ("region", "tap", "poly"), "li"), ("mcon", ("li",), "met1"), ("via1", ("met1",), "met2"))

# RESISTANCE BENCH
# The plan measured 49.5 Mohm for 300 devices of 0.42/20 at tt with the gates at VDD18.
PLAN_OHMS = 49.5e6
STEP = 0.01  # V across the chain
LEVELS = {"low": 0.0, "high": 0.2}  # B's level, V
FIGURES = [f"{end}_{name}" for name in LEVELS for end in "ab"]


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]


def merged(cell, layer):
    return gdstk.boolean(shapes(cell, layer), [], "or")


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


class Traced:
    """Nets of a drawn chain from its conductors and cuts, and its gates as devices."""

    def __init__(self, device):
        cell = device.cell
        diffusion, poly = shapes(cell, "diff"), shapes(cell, "poly")
        self.pieces = {layer: merged(cell, layer) for layer in ("tap", "poly", "li", "met1", "met2")}
        self.pieces["region"] = gdstk.boolean(diffusion, poly, "not")
        self.gates = gdstk.boolean(diffusion, poly, "and")
        self.parent = {}
        self.contacted = set()
        for cut, lowers, upper in CUTS:
            points = [centre(polygon) for polygon in shapes(cell, cut)]
            below = [self.locate(layer, points) for layer in lowers]
            above = self.locate(upper, points)
            for index, point in enumerate(points):
                hits = [found[index] for found in below if found[index] is not None]
                assert len(hits) == 1 and above[index] is not None, (cut, point)
                self.join(hits[0], above[index])
                if hits[0][0] == "region":
                    self.contacted.add(hits[0][1])
        self.names = {}
        for name, (layer, x0, y0, x1, y1) in device.pins.items():
            (key,) = self.locate(layer, [((x0 + x1) / 2, (y0 + y1) / 2)])
            assert self.root(key) not in self.names, name
            self.names[self.root(key)] = name

    def locate(self, layer, points):
        """The piece of layer under each point, or None."""
        found = [None] * len(points)
        if not points:
            return found
        for index, piece in enumerate(self.pieces[layer]):
            for point, inside in enumerate(piece.contain(*points) if len(points) > 1 else [piece.contain(points[0])]):
                if inside:
                    assert found[point] is None, (layer, points[point])
                    found[point] = (layer, index)
        return found

    def root(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, one, other):
        self.parent[self.root(one)] = self.root(other)

    def net(self, key):
        root = self.root(key)
        return self.names.get(root, root)

    def devices(self):
        """(gate net, left region, right region) of every gate, regions as region piece keys."""
        found = []
        for gate in self.gates:
            (x0, y0), (x1, y1) = gate.bounding_box()
            y = (y0 + y1) / 2
            left, right, poly = (self.locate(layer, [point])[0] for layer, point in
                                 (("region", (x0 - EPS, y)), ("region", (x1 + EPS, y)), ("poly", ((x0 + x1) / 2, y))))
            assert left and right and poly
            found.append((self.net(poly), left, right))
        return found

    def walk(self):
        """Devices from A to B as (device index, net before, net after); every net between is met once."""
        devices = self.devices()
        touching = {}
        for index, (_, left, right) in enumerate(devices):
            for region in (left, right):
                touching.setdefault(self.net(region), []).append(index)
        order, net, used = [], "A", set()
        while net != "B":
            step = [index for index in touching[net] if index not in used]
            assert len(step) == 1, (net, step)
            index = step[0]
            used.add(index)
            _, left, right = devices[index]
            after = self.net(right) if self.net(left) == net else self.net(left)
            order.append((index, net, after))
            net = after
        assert len(used) == len(devices)
        return order, touching


@pytest.fixture(scope="module")
def bias():
    return cells.chain_bias()


@pytest.fixture(scope="module")
def traced(bias):
    return Traced(bias)


def small(device="pfet_01v8_lvt", width=1.0, length=0.5, count=6, per_row=2):
    return label_pins(triode_chain("small", device, width, length, count, per_row))


# DEVICES AND ORDER
def test_device_count_and_series_order(traced):
    devices = traced.devices()
    assert len(devices) == BIAS["count"]
    assert {gate for gate, _, _ in devices} == {"G"}
    order, touching = traced.walk()
    assert len(order) == BIAS["count"]
    between = [after for _, _, after in order[:-1]]
    assert len(set(between)) == BIAS["count"] - 1
    assert all(len(touching[net]) == 2 for net in between)
    assert not {"G", "SUB"} & set(between)


def test_schematic_follows_the_chain():
    instances = schematics.triode_chain("chain_bias", BIAS).instances
    assert len(instances) == BIAS["count"]
    for instance, following in zip(instances, instances[1:]):
        assert instance.pins[2] == following.pins[0]
    nets = [instance.pins[0] for instance in instances] + [instances[-1].pins[2]]
    assert nets == ["A"] + [f"MN{index}" for index in range(1, BIAS["count"])] + ["B"]
    assert {instance.pins[1:4:2] for instance in instances} == {("G", "SUB")}
    assert " m=" not in write(schematics.triode_chain("chain_bias", BIAS))


@pytest.mark.parametrize("count, per_row", [(8, 2), (9, 3), (1, 1)])
def test_small_chains_run_from_a_to_b(count, per_row):
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        order, _ = Traced(small(device, 0.42, 0.35, count, per_row)).walk()
        assert len(order) == count


def test_rows_are_stacks_contacted_at_their_ends(bias, traced):
    rows = BIAS["count"] // BIAS["per_row"]
    regions = traced.pieces["region"]
    assert len(regions) == rows * (BIAS["per_row"] + 1)
    widths = sorted(round(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0], 3) for polygon in regions)
    assert widths == [RULES["poly.2"]] * (rows * (BIAS["per_row"] - 1)) + [SD_OUTER] * (2 * rows)
    shared = {index for index, polygon in enumerate(regions)
              if abs(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0] - RULES["poly.2"]) < EPS}
    assert not shared & traced.contacted
    assert len(traced.contacted) == 2 * rows
    for gate in traced.gates:
        assert gate.area() == pytest.approx(BIAS["width"] * BIAS["length"], abs=EPS)


def test_cell_is_near_square(bias):
    x0, y0, x1, y1 = bias.bbox
    assert 0.8 < (x1 - x0) / (y1 - y0) < 1.25


# SCHEMATIC DIFFUSION
def test_regions_as_magic_extracts_them():
    width = BIAS["width"]
    instances = schematics.triode_chain("chain_bias", BIAS).instances
    end = {"area": width * SD_OUTER, "perimeter": 2 * width + 2 * SD_OUTER}
    shared = {"area": width * RULES["poly.2"] / 2, "perimeter": width + RULES["poly.2"]}
    expected = {0: (end, shared), 1: (shared, shared), 3: (shared, end), 4: (end, shared)}
    for index, (drain, source) in expected.items():
        params = instances[index].params
        assert params["ad"] == pytest.approx(drain["area"]) and params["pd"] == pytest.approx(drain["perimeter"])
        assert params["as"] == pytest.approx(source["area"]) and params["ps"] == pytest.approx(source["perimeter"])


def test_single_device_rows_have_two_ends():
    size = dict(BIAS, count=2, per_row=1)
    for instance in schematics.triode_chain("pair", size).instances:
        assert instance.params["ad"] == instance.params["as"] == pytest.approx(BIAS["width"] * SD_OUTER)


# PINS AND WELLS
@pytest.mark.parametrize("make, bulk", [(cells.chain_bias, "SUB"), (lambda: small("pfet_01v8_lvt"), "NW")])
def test_pins_are_labelled_on_their_metal(make, bulk):
    device = make()
    expected = {"A", "B", "G", bulk}
    assert set(device.pins) == expected
    texts = {text.text: text for text in device.cell.labels}
    assert set(texts) == expected
    netlist = Traced(device)
    for pin, (layer, x0, y0, x1, y1) in device.pins.items():
        text = texts[pin]
        assert layer.startswith("met")
        assert (text.layer, text.texttype) == LAYERS[layer + "_label"]
        x, y = text.origin
        assert x0 <= x <= x1 and y0 <= y <= y1
        (key,) = netlist.locate(layer, [(x, y)])
        assert netlist.net(key) == pin


def reach(device, polarity):
    """Diffusion area that lies farther than LU.2.1 (nfet) or LU.3 (pfet) from a tap of the bulk's kind."""
    implant = "psdm" if polarity == "n" else "nsdm"
    taps = gdstk.boolean(shapes(device.cell, "tap"), shapes(device.cell, implant), "and")
    grown = gdstk.offset(taps, RULES["LU.2.1" if polarity == "n" else "LU.3"], join="round", tolerance=0.001)
    return sum(polygon.area() for polygon in gdstk.boolean(shapes(device.cell, "diff"), grown, "not"))


def test_every_diffusion_is_near_its_tap(bias):
    assert reach(bias, "n") < 1e-9
    assert reach(small("pfet_01v8_lvt", 0.42, 20.0, 40, 4), "p") < 1e-9


def test_without_strips_the_middle_rows_are_out_of_reach(monkeypatch):
    monkeypatch.setattr(chain, "_tap_strips", lambda *args: None)
    assert reach(cells.chain_bias(), "n") > 1.0


def test_pfet_chain_sits_in_its_own_nwell():
    device = small("pfet_01v8_lvt")
    (well,) = merged(device.cell, "nwell")
    grown = gdstk.offset(shapes(device.cell, "diff"), RULES["difftap.8"], join="miter")
    assert not gdstk.boolean(grown, [well], "not")
    assert not shapes(cells.chain_bias().cell, "nwell")


# REFUSALS
BAD = [
    ({"width": 0.415}, "finger width 0.415 um is below 0.42 um"),
    ({"length": 0.345}, "gate length 0.345 um is below 0.35 um"),
    ({"length": 20.002}, "length 20.002 um is off the 0.005 um grid"),
    ({"width": 0.422}, "width 0.422 um is off the 0.005 um grid"),
    ({"width": float("nan")}, "width must be a finite number"),
    ({"length": float("inf")}, "length must be a finite number"),
    ({"length": "20"}, "length must be a finite number"),
    ({"count": 0}, "count must be a positive integer"),
    ({"count": 300.0}, "count must be a positive integer"),
    ({"count": True}, "count must be a positive integer"),
    ({"per_row": 0}, "per_row must be a positive integer"),
    ({"per_row": -4}, "per_row must be a positive integer"),
    ({"count": 301, "per_row": 20}, "count 301 is not a multiple of per_row 20"),
    ({"per_row": 600}, "count 300 is not a multiple of per_row 600"),
    ({"device": "nokit"}, "device 'nokit' is not a kit device"),
    ({"device": "cap_mim_m3_1"}, "device 'cap_mim_m3_1' cannot be drawn as a triode chain"),
    ({"device": None}, "device None is not a kit device"),
]


@pytest.fixture
def no_drawing(monkeypatch):
    def refuse(*args):
        raise AssertionError("the chain was drawn")
    monkeypatch.setattr(chain, "rect", refuse)


@pytest.mark.parametrize("change, text", BAD)
def test_bad_chains_are_refused(change, text, no_drawing):
    size = dict(BIAS, **change)
    with pytest.raises(ValueError, match=text):
        triode_chain("bad", size["device"], size["width"], size["length"], size["count"], size["per_row"])
    with pytest.raises(ValueError, match=text):
        schematics.triode_chain("bad", size)


@pytest.mark.parametrize("width, length", [(0.42, 0.35), (0.42, 20.0), (0.425, 0.355)])
def test_sizes_at_the_limits_are_drawn(width, length):
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        drawn = triode_chain("edge", device, width, length, 4, 2)
        assert len(gdstk.boolean(shapes(drawn.cell, "diff"), shapes(drawn.cell, "poly"), "and")) == 4


def test_even_split_is_accepted():
    assert check_chain("nfet_01v8_lvt", 0.42, 20.0, 300, 20) == "n"
    assert check_chain("pfet_01v8_lvt", 0.42, 20.0, 300, 300) == "p"


@pytest.mark.parametrize("key, value, text", [
    ("width", 0.415, "finger width 0.415 um is below 0.42 um"),
    ("count", 301, "count 301 is not a multiple of per_row 4"),
])
def test_refused_size_writes_no_layout(tmp_path, monkeypatch, key, value, text):
    monkeypatch.setitem(cells.CHAIN_BIAS, key, value)
    with pytest.raises(ValueError, match=text):
        build.write_layouts(tmp_path, ["chain_bias"])
    assert not list(tmp_path.iterdir())


def test_refused_size_writes_no_schematic(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.CHAIN_BIAS, "per_row", 0)
    with pytest.raises(ValueError, match="per_row must be a positive integer"):
        build.write_schematics(tmp_path, ["chain_bias"])
    assert not list(tmp_path.iterdir())


# RESISTANCE
def resistance(corner, folder):
    """R = V/I of the built chain_bias for STEP across it, with B at each of LEVELS and the gates at VDD18.

    a_NAME takes the current that A's source delivers and b_NAME the current that reaches B.
    """
    (path,) = build.write_schematics(folder / "spice", ["chain_bias"])
    lines = [f"* chain_bias resistance at {corner}", corners.header(corner), path.read_text(), "vg g 0 {vdd18}"]
    for name, level in LEVELS.items():
        lines += [f"x{name} a{name} b{name} g 0 chain_bias", f"va{name} a{name} 0 {level + STEP:g}",
                  f"vb{name} b{name} 0 {level:g}"]
    lines += [".control", "op"]
    for name in LEVELS:
        lines += [f"let a_{name} = {STEP:g} / (-i(va{name}))", f"let b_{name} = {STEP:g} / i(vb{name})"]
    lines += ["print " + " ".join(FIGURES), ".endc", ".end"]
    return spice.figures(spice.run("\n".join(lines) + "\n", folder), FIGURES)


def within_plan(ohms):
    return 0.5 * PLAN_OHMS <= ohms <= 2 * PLAN_OHMS


def test_resistance_at_tt(tmp_path):
    found = resistance("tt", tmp_path)
    for name in LEVELS:
        assert within_plan(found[f"a_{name}"]), f"B at {LEVELS[name]} V: {found[f'a_{name}']:.4g} ohm"
        # A leak from the chain to the substrate would make V/I depend on the end that is measured.
        assert found[f"a_{name}"] == pytest.approx(found[f"b_{name}"], rel=0.01)


@pytest.mark.parametrize("ohms, inside", [(0.5 * PLAN_OHMS, True), (0.499 * PLAN_OHMS, False),
                                          (2 * PLAN_OHMS, True), (2.001 * PLAN_OHMS, False)])
def test_plan_window(ohms, inside):
    assert within_plan(ohms) is inside


@pytest.mark.parametrize("output, text", [
    ("a_low = 4.9e7\na_high = 5.9e7\nb_low = 4.9e7\n", "figures not printed: b_high"),
    ("a_low = 4.9e7\na_high = nan\nb_low = 4.9e7\nb_high = 5.9e7\n", "a_high is not finite"),
    ("a_low = 4.9e7\na_high = 5,9e7\nb_low = 4.9e7\nb_high = 5.9e7\n", "a_high has no number"),
    ("a_low = 4.9e7\na_low = 4.9e7\na_high = 5.9e7\nb_low = 4.9e7\nb_high = 5.9e7\n", "a_low is printed more"),
])
def test_missing_or_garbled_resistance_fails(output, text):
    with pytest.raises(ValueError, match=text):
        spice.figures(output, FIGURES)
