import re

import pytest

from dromo import design, schematics
from dromo.build import write_schematics
from dromo.netlist import Subckt, write


def small(device="nfet_01v8_lvt", **params):
    subckt = Subckt("cell", ("A", "B", "C", "D"))
    sizes = {"w": 1.0, "l": 0.5}
    sizes.update(params)
    pins = ("A", "B", "C", "D") if device.endswith("lvt") else ("A", "B")
    subckt.add("M1", device, pins, **sizes)
    if not device.endswith("lvt"):
        subckt.add("M2", "nfet_01v8_lvt", ("C", "D", "C", "D"), w=1.0, l=0.5)
    return subckt


# WRITTEN CELLS
@pytest.mark.parametrize("plain", [False, True])
def test_xo_core_ports_and_devices(plain):
    text = write(schematics.xo_core(plain=plain))
    name = "xo_core_plain" if plain else "xo_core"
    assert text.splitlines()[0] == f".subckt {name} " + " ".join(design.PORTS)
    mims = [line for line in text.splitlines() if "cap_mim_m3_1" in line]
    assert len(mims) == (0 if plain else design.C1["units"] + design.C2["units"])
    nfets = [line for line in text.splitlines() if "nfet_01v8_lvt" in line]
    assert len(nfets) == design.MN["fingers"] + design.MFN["fingers"]


def test_xo_core_mim_plates():
    text = write(schematics.xo_core())
    for line in text.splitlines():
        if "cap_mim_m3_1" in line:
            top, bottom = line.split()[1:3]
            assert bottom == "FB" and top in ("BP", "BN")


def test_written_files_have_no_multiplier(tmp_path):
    for path in write_schematics(tmp_path):
        for line in path.read_text().splitlines():
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


# SIZE LIMITS
@pytest.mark.parametrize("params", [{"w": 0.415}, {"l": 0.345}])
def test_just_below_limit_refused(params):
    with pytest.raises(ValueError, match="below"):
        write(small(**params))


def test_at_limit_accepted():
    assert "w=0.42 l=0.35" in write(small(w=0.42, l=0.35))


def test_mim_below_one_micron_refused():
    with pytest.raises(ValueError, match="below 1 um"):
        write(small("cap_mim_m3_1", w=0.95, l=10))


# BAD INPUT
def test_multiplier_refused():
    with pytest.raises(ValueError, match="m= is not allowed"):
        write(small(m=2))


@pytest.mark.parametrize("params", [{"w": "wide"}, {"l": float("nan")}, {"w": None}])
def test_garbled_size_refused(params):
    with pytest.raises(ValueError, match="finite number"):
        write(small(**params))


def test_missing_size_refused():
    subckt = Subckt("cell", ("A", "B", "C", "D"))
    subckt.add("M1", "nfet_01v8_lvt", ("A", "B", "C", "D"), w=1.0)
    with pytest.raises(ValueError, match="give w and l"):
        write(subckt)


def test_diffusion_written_in_order():
    assert "w=1 l=0.5 ad=0.28 as=0.14 pd=1.56 ps=1.28" in write(small(ps=1.28, pd=1.56, ad=0.28, **{"as": 0.14}))


@pytest.mark.parametrize("params", [{"ad": -0.1}, {"ps": float("inf")}, {"nf": 2}])
def test_bad_diffusion_refused(params):
    with pytest.raises(ValueError, match="negative|finite number|give w and l"):
        write(small(**params))


def test_mim_takes_no_diffusion():
    with pytest.raises(ValueError, match="give w and l, got"):
        write(small("cap_mim_m3_1", w=10, l=10, ad=1.0))


def test_unknown_device_refused():
    with pytest.raises(ValueError, match="not one of"):
        write(small("nokit"))


def test_wrong_pin_count_refused():
    subckt = Subckt("cell", ("A", "B", "C"))
    subckt.add("M1", "nfet_01v8_lvt", ("A", "B", "C"), w=1.0, l=0.5)
    with pytest.raises(ValueError, match="takes 4 net names"):
        write(subckt)


def test_unconnected_port_refused():
    subckt = small()
    subckt.ports = subckt.ports + ("E",)
    with pytest.raises(ValueError, match="connect to nothing"):
        write(subckt)


def test_empty_cell_refused():
    with pytest.raises(ValueError, match="no instances"):
        write(Subckt("cell", ("A",)))


def test_wrong_kit_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        write(small(), kit="nokit")


# FLAT MERGE
def resistor_cell():
    inner = Subckt("inner", ("A", "B"))
    inner.add("M_0", "pfet_01v8_lvt", ("MID", "MID", "A", "MID"), w=0.42, l=1.0)
    inner.add("M_1", "pfet_01v8_lvt", ("B", "MID", "MID", "MID"), w=0.42, l=1.0)
    return inner


def test_merge_prefixes_inner_nets_and_maps_ports():
    outer = Subckt("outer", ("X", "Y"))
    outer.merge(resistor_cell(), "R", {"A": "X", "B": "Y"})
    assert [(instance.name, instance.pins) for instance in outer.instances] == [
        ("RM_0", ("RMID", "RMID", "X", "RMID")), ("RM_1", ("Y", "RMID", "RMID", "RMID"))]


@pytest.mark.parametrize("nets, message", [({"A": "X"}, r"ports \['B'\] of inner are not connected"),
                                           ({"A": "X", "B": "Y", "C": "Z"}, r"\['C'\] are not ports of inner")])
def test_merge_refuses_unmatched_ports(nets, message):
    with pytest.raises(ValueError, match=message):
        Subckt("outer", ("X", "Y", "Z")).merge(resistor_cell(), "R", nets)
