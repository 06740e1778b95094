import math
import re

import pytest

from dromo import corners, spice
from study import devices

KBOQ = 8.617087e-5    # V/K, the constant of the kit's BSIM4 code
KELVIN = 273.15
FORWARD = 0.2
FREQUENCY = 32768.0
PLAN_POINTS = {"n1": 28e-12, "p1": 3.2e-9}   # A/um at Vgs = Vds = 0.15 V, W/L = 1/0.5, tt


# KIT PARAMETERS
def junction_parameters(device):
    """jss, jsws, njs, xtis, tnom and dwc of a kit device, which must agree across its bins."""
    text = (corners.pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    start = text.index(f".subckt  sky130_fd_pr__{device} ")
    body = text[start:text.index(f".ends sky130_fd_pr__{device}", start)]
    found = {}
    for name in ("jss", "jsws", "njs", "xtis", "tnom", "dwc"):
        values = set(re.findall(rf"\b{name} = ([-+0-9.eE]+)(?=\s)", body))
        assert len(values) == 1, f"{device} {name}: {values}"
        found[name] = float(values.pop())
    return found


def hand_junction_current(device, temp):
    """Source and drain junctions of one finger of the study's geometry, in A, w and l in metres."""
    model = junction_parameters(device)
    geometry = devices.junction_geometry()
    area = geometry["as"] * 1e-12
    sidewall = geometry["ps"] * 1e-6 - (devices.FINGER * 1e-6 - 2 * model["dwc"])
    tnom, temperature = model["tnom"] + KELVIN, temp + KELVIN

    def gap(kelvin):
        return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)

    exponent = (gap(tnom) / (KBOQ * tnom) - gap(temperature) / (KBOQ * temperature)
                + model["xtis"] * math.log(temperature / tnom))
    saturation = (model["jss"] * area + model["jsws"] * sidewall) * math.exp(exponent / model["njs"])
    return 2 * saturation * (math.exp(FORWARD / (model["njs"] * KBOQ * temperature)) - 1)


# ONE RUN AT TT
@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    geometry = " ".join(f"{key}={value:.6g}" for key, value in devices.junction_geometry().items())
    nfet, pfet = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
    deck = f"""* device checks at tt
{corners.header("tt")}
xjn 0 0 0 bn {nfet} w=10 l=0.5 {geometry}
xjp 0 0 0 bp {pfet} w=10 l=0.5 {geometry}
xn1 d g 0 0 {nfet} w=1 l=0.5
xn10 d g 0 0 {nfet} w=10 l=0.5
xp1 vcore gp dp vcore {pfet} w=1 l=0.5
xc dc gc 0 0 {nfet} w=10 l=0.5
vbn bn 0 {FORWARD}
vbp bp 0 {-FORWARD}
vd d 0 0.15
vg g 0 0.15
vcore vcore 0 0.3
vgp gp 0 0.15
vdp dp 0 0.15
vdc dc 0 dc 0.15 ac 0
vgc gc 0 dc 0.15 ac 1
.control
op
let jn = @m.xjn.m{nfet}[ibs] + @m.xjn.m{nfet}[ibd]
let jp = @m.xjp.m{pfet}[ibs] + @m.xjp.m{pfet}[ibd]
let n1 = @m.xn1.m{nfet}[id]
let n10 = @m.xn10.m{nfet}[id] / 10
let p1 = @m.xp1.m{pfet}[id]
let cgg_sum = @m.xc.m{nfet}[cgg] + @m.xc.m{nfet}[cgso] + @m.xc.m{nfet}[cgdo] + @m.xc.m{nfet}[cgbo]
let cgd_sum = -@m.xc.m{nfet}[cgd] + @m.xc.m{nfet}[cgdo]
print jn jp n1 n10 p1 cgg_sum cgd_sum
ac lin 1 {FREQUENCY} {FREQUENCY}
let cgg_ac = -imag(i(vgc)) / (2 * pi * {FREQUENCY})
print cgg_ac
alter vgc ac=0
alter vdc ac=1
ac lin 1 {FREQUENCY} {FREQUENCY}
let cgd_ac = imag(i(vgc)) / (2 * pi * {FREQUENCY})
print cgd_ac
.endc
.end
"""
    output = spice.run(deck, tmp_path_factory.mktemp("devices"))
    return spice.figures(output, ["jn", "jp", "n1", "n10", "p1", "cgg_sum", "cgd_sum", "cgg_ac", "cgd_ac"])


# DIFFUSION UNITS
@pytest.mark.parametrize("device, name", [("nfet_01v8_lvt", "jn"), ("pfet_01v8_lvt", "jp")])
def test_junction_areas_are_scaled(tt_run, device, name):
    # Unscaled as/ps would be read as m2 and m and give about 1e12 times the hand value.
    hand = hand_junction_current(device, corners.CORNERS["tt"].temp)
    assert tt_run[name] == pytest.approx(hand, rel=0.01)


# GATE CAPACITANCES
def test_overlaps_complete_the_gate_capacitances(tt_run):
    assert tt_run["cgg_sum"] == pytest.approx(tt_run["cgg_ac"], rel=0.01)
    assert tt_run["cgd_sum"] == pytest.approx(tt_run["cgd_ac"], rel=0.01)


# PLAN POINTS
@pytest.mark.parametrize("name", sorted(PLAN_POINTS))
def test_plan_points_reproduced(tt_run, name):
    assert tt_run[name] == pytest.approx(PLAN_POINTS[name], rel=0.2)


def test_printed_point(tt_run):
    row = devices.lookup(devices.read_table(devices.DATA / "devices.csv"), corner="tt",
                         device="nfet_01v8_lvt", l_um=0.5, vcore=0.3, vbulk=0.0)
    thermal = KBOQ * (corners.CORNERS["tt"].temp + KELVIN)

    assert row["id_per_um"] == pytest.approx(tt_run["n10"], rel=0.01)
    # The plan's 28 pA/um is for a 1 um finger, and a 10 um finger carries about a quarter more per um.
    assert row["id_per_um"] == pytest.approx(PLAN_POINTS["n1"], rel=0.3)
    assert 1 / (1.5 * thermal) < row["gm_over_id"] < 1 / thermal


# TABLE READER
def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        devices.read_table(tmp_path / "devices.csv")


@pytest.mark.parametrize("line", ["tt,nfet_01v8_lvt,0.1,abc", "tt,nfet_01v8_lvt,0.1", "tt,nfet_01v8_lvt,0.1,nan",
                                  "tt,nfet_01v8_lvt,0.1,1e-12,7"])
def test_reader_fails_on_garbled_line(tmp_path, line):
    path = tmp_path / "junctions.csv"
    path.write_text("# python -m study.devices on 0000000\n" + ",".join(devices.JUNCTION_COLUMNS) + "\n"
                    + "tt,nfet_01v8_lvt,0.05,1.5e-15\n" + line + "\n")
    with pytest.raises(ValueError):
        devices.read_table(path)
