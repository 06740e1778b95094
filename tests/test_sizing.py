import math
from pathlib import Path

import pytest

from dromo import corners, design, schematics, sizing, spice
from dromo.mim import unit_capacitance
from dromo.netlist import write
from dromo.tech import DEVICES
from ngspice_run import balance_servo

CASES = Path(__file__).resolve().parent / "cases"
CRYSTAL = sizing.Crystal.from_case(CASES / "crystal_ecs2x6x.toml")
PAPER = sizing.load_case(CASES / "paper_operating_point.toml",
                         ("gds", "gmbp", "gmbn", "feedback_gain", "loop_gain", "gmeq", "enhancement"))
PIN = 12e-12   # total at each pin at tt
RATIO = 5.0


# CASE FILES
def test_crystal_case_matches_locked_limits():
    params = corners.CORNERS["tt"].params
    assert CRYSTAL.rm == params["xtal_rm"]
    assert CRYSTAL.cm == params["xtal_cm"]
    assert CRYSTAL.c0 == params["xtal_c0"]
    assert CRYSTAL.cl == params["xtal_cl"]
    assert CRYSTAL.cpin == params["xtal_cpin"]
    assert CRYSTAL.series_frequency == pytest.approx(32761.3, abs=0.05)
    assert CRYSTAL.lm == pytest.approx(7867, rel=1e-3)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(sizing.CaseError, match="does not exist"):
        sizing.load_case(tmp_path / "absent.toml")


def test_garbled_case_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("rm = 35e3\ncm = = 3e-15\n")
    with pytest.raises(sizing.CaseError, match="not valid TOML"):
        sizing.load_case(path, ("rm",))


@pytest.mark.parametrize("text, message", [
    ("cm = 3e-15\n", "has no rm"),
    ("rm = nan\n", "finite and above zero"),
    ("rm = 0.0\n", "finite and above zero"),
    ("rm = -35e3\n", "finite and above zero"),
    ("rm = \"35k\"\n", "must be a number"),
], ids=["missing", "nan", "zero", "negative", "text"])
def test_bad_case_value_fails(tmp_path, text, message):
    path = tmp_path / "case.toml"
    path.write_text(text)
    with pytest.raises(sizing.CaseError, match=message):
        sizing.load_case(path, ("rm",))


# PAPER OPERATING POINT
def test_paper_loop_gain():
    loop = sizing.loop_gain(PAPER["gmbp"] + PAPER["gmbn"], PAPER["gds"], PAPER["feedback_gain"])
    per_bulk = sizing.loop_gain_per_bulk(PAPER["gmbp"], PAPER["gmbn"], PAPER["gds"],
                                         PAPER["feedback_gain"], PAPER["feedback_gain"])

    assert loop == pytest.approx(0.25 * 84 / 137, rel=1e-9)
    assert per_bulk == pytest.approx(loop, rel=1e-12)
    assert loop == pytest.approx(PAPER["loop_gain"], abs=0.005)


def test_paper_boost_follows_equation_1():
    # The paper gives no gm, so it is taken from equation (1) at the paper's Gm,eq.
    loop = sizing.loop_gain(PAPER["gmbp"] + PAPER["gmbn"], PAPER["gds"], PAPER["feedback_gain"])
    gm = sizing.paper_gm(PAPER["gmeq"], PAPER["gds"], loop)

    assert sizing.paper_gmeq(gm, PAPER["gds"], loop) == pytest.approx(PAPER["gmeq"], rel=1e-12)
    assert sizing.paper_boost(gm, PAPER["gds"], loop) == pytest.approx(1 + PAPER["enhancement"], rel=0.01)
    assert sizing.admittance_boost(gm, PAPER["gds"], loop) == pytest.approx(1.05, abs=0.01)


def test_equation_1_refuses_loop_gain_of_one():
    with pytest.raises(sizing.SizingError):
        sizing.paper_gmeq(1e-6, 0.2e-6, 1.0)


# BULK LOOP
def plateau_loop(plateau):
    """Poles far apart, so the band gain is (gmf/gdsf) (Cc/(Cc + Cb)) (2 gmb/gds) = 3.2 gmb/gds."""
    gds = 0.2e-6
    bulk = sizing.Bulk(gmb=gds * plateau / 3.2, coupling=2e-12, capacitance=0.5e-12, pull=1e13)
    cfb = sizing.fb_load(2e-12, 0.5e-12, 2e-12, 0.5e-12)
    return sizing.BulkLoop(gmf=20e-9, gdsf=10e-9, cfb=cfb, gds=gds, cout=PIN, bulks=(bulk, bulk))


def test_fb_load():
    assert sizing.fb_load(2e-12, 0.5e-12, 2e-12, 0.5e-12, 0.1e-12) == pytest.approx(0.9e-12, rel=1e-12)


def test_bulk_loop_just_below_one_passes():
    response = sizing.check_bulk_loop(sizing.bulk_loop_response(plateau_loop(0.99)))

    assert response.peak == pytest.approx(0.99, rel=1e-3)
    assert 0.1 < response.peak_frequency < 100
    assert response.at_oscillation < 0.01


def test_bulk_loop_just_above_one_fails():
    response = sizing.bulk_loop_response(plateau_loop(1.01))

    assert response.peak == pytest.approx(1.01, rel=1e-3)
    assert response.at_oscillation < 0.01
    with pytest.raises(sizing.SizingError, match="must stay below 1"):
        sizing.check_bulk_loop(response)


# SIMPLE FORM
def test_simple_form_against_hand_calculation():
    assert sizing.rneg_coefficient(PIN, CRYSTAL.c0) == pytest.approx(1.09e11, rel=0.01)
    assert sizing.simple_critical_gm(CRYSTAL.rm, PIN, CRYSTAL.c0) == pytest.approx(0.32e-6, rel=0.02)
    assert sizing.simple_rneg(1e-6, PIN, CRYSTAL.c0) < 0


def test_exact_critical_gm():
    gm, frequency = sizing.critical_gm(CRYSTAL, PIN)

    assert gm == pytest.approx(0.32e-6, rel=0.02)
    assert frequency == pytest.approx(sizing.FREQUENCY, abs=0.1)


def test_full_matrix_agrees_with_simple_form():
    core = sizing.model_core(1e-6, 0.0)
    full = sizing.rneg(core, PIN, PIN, CRYSTAL.c0)

    assert full == pytest.approx(sizing.simple_rneg(1e-6, PIN, CRYSTAL.c0), rel=0.005)


def test_largest_negative_resistance():
    grid = sizing.log_grid(1e-6, 1e-3, 200)
    values = [-sizing.rneg(sizing.model_core(gm, 0.0), PIN, PIN, CRYSTAL.c0) for gm in grid]
    best = max(range(len(grid)), key=lambda index: values[index])

    assert values[best] == pytest.approx(1.47e6, rel=0.01)
    assert grid[best] == pytest.approx(27e-6, rel=0.03)


# LOAD
def test_passive_core_load():
    core = sizing.model_core(0.0, 0.0)

    assert sizing.load_seen(core, PIN, PIN, CRYSTAL.c0) == pytest.approx(PIN / 2, rel=1e-9)
    assert sizing.load_per_pin(core, CRYSTAL.c0, CRYSTAL.cl) == pytest.approx(PIN, rel=1e-6)


def test_load_per_pin_with_device_capacitance():
    core = sizing.model_core(3e-6, 0.2e-6, cgs=1e-12, cds=0.3e-12, cgd=0.05e-12)
    external = sizing.load_per_pin(core, CRYSTAL.c0, CRYSTAL.cl)

    assert sizing.load_seen(core, external, external, CRYSTAL.c0) == pytest.approx(CRYSTAL.cl, rel=1e-6)
    with pytest.raises(sizing.SizingError, match="above"):
        sizing.load_per_pin(sizing.model_core(0.0, 0.0, cgs=20e-12, cds=20e-12), CRYSTAL.c0, CRYSTAL.cl)


# FULL MATRIX AGAINST AN AC RUN
STANDIN = {"gm": 5e-6, "gds": 0.3e-6, "cgs": 0.6e-12, "cds": 0.2e-12, "cgd": 0.5e-12, "cload": 11.5e-12,
           "c0": CRYSTAL.c0}
STANDIN_RF = 1e12
BRIDGE = "cgd XIN XOUT {cgd}\n"


def standin_figures(workdir, bridged):
    deck = (CASES / "rneg_linear_standin.sp").read_text()
    if not bridged:
        assert deck.count(BRIDGE) == 1
        deck = deck.replace(BRIDGE, "")
    title, _, body = deck.partition("\n")
    params = ".param " + " ".join(f"{name}={value:.6g}" for name, value in STANDIN.items())
    output = spice.run("\n".join([title, params, body]), workdir)
    return spice.figures(output, ("zin_real", "zin_imag"))


def standin_core(bridged):
    bridge = 1 / STANDIN_RF
    y11, y12, y21, y22 = sizing.model_core(STANDIN["gm"], STANDIN["gds"], STANDIN["cgs"], STANDIN["cds"],
                                           STANDIN["cgd"] if bridged else 0.0)
    return (y11 + bridge, y12 - bridge, y21 - bridge, y22 + bridge)


def test_full_matrix_against_ac_run(tmp_path):
    results = {}
    for bridged in (True, False):
        figures = standin_figures(tmp_path / f"bridged_{bridged}", bridged)
        ratio_ac = -figures["zin_real"] / CRYSTAL.rm
        load_ac = -1 / (sizing.OMEGA * figures["zin_imag"]) - CRYSTAL.c0
        core = standin_core(bridged)
        ratio = sizing.rneg_ratio(core, STANDIN["cload"], STANDIN["cload"], CRYSTAL.c0, CRYSTAL.rm)
        load = sizing.load_seen(core, STANDIN["cload"], STANDIN["cload"], CRYSTAL.c0)

        assert ratio == pytest.approx(ratio_ac, rel=0.01)
        assert load == pytest.approx(load_ac, rel=0.01)
        results[bridged] = ratio

    assert abs(results[True] / results[False] - 1) > 0.05


# START-UP WINDOW
@pytest.mark.parametrize("gm_over_gds", [16.0, 5.0])
def test_startup_window_edges(gm_over_gds):
    low, high = sizing.startup_window(PIN, PIN, CRYSTAL.c0, CRYSTAL.rm, gm_over_gds, RATIO)

    def ratio(gmeq):
        gm = gmeq * gm_over_gds / (gm_over_gds - 1)
        return sizing.rneg_ratio(sizing.model_core(gm, gm / gm_over_gds), PIN, PIN, CRYSTAL.c0, CRYSTAL.rm)

    assert low == pytest.approx(RATIO * 0.32e-6, rel=0.07)
    assert ratio(low * 0.99) < RATIO < ratio(low * 1.01)
    assert ratio(high * 0.99) > RATIO > ratio(high * 1.01)


def test_startup_window_narrows_as_gm_over_gds_falls():
    _, high_16 = sizing.startup_window(PIN, PIN, CRYSTAL.c0, CRYSTAL.rm, 16.0, RATIO)
    _, high_5 = sizing.startup_window(PIN, PIN, CRYSTAL.c0, CRYSTAL.rm, 5.0, RATIO)

    assert high_5 < high_16 / 2


def test_startup_window_without_peak_fails():
    with pytest.raises(sizing.SizingError, match="peaks at"):
        sizing.startup_window(PIN, PIN, CRYSTAL.c0, CRYSTAL.rm, 2.0, RATIO)


# WORST CORNER
@pytest.mark.parametrize("figures", [
    {"tt": 6.1, "ss_cold": 0.28, "ff_hot": 4.3},
    {"ff_hot": 4.3, "ss_cold": 0.28, "tt": 6.1},
], ids=["forward", "reverse"])
def test_worst_corner(figures):
    assert sizing.worst_corner(figures, "min") == ("ss_cold", 0.28)
    assert sizing.worst_corner(figures, "max") == ("tt", 6.1)


def test_worst_corner_needs_figures():
    with pytest.raises(sizing.SizingError):
        sizing.worst_corner({})
    with pytest.raises(sizing.SizingError):
        sizing.worst_corner({"tt": 1.0, "ss_cold": math.nan})


# PULLING
def test_pulling_and_allowed_load_change():
    sensitivity = sizing.pulling_sensitivity(CRYSTAL.cm, CRYSTAL.c0, CRYSTAL.cl)
    change = sizing.allowed_load_change(50e-6, 0.25, 0.5, sensitivity)

    assert sensitivity * 1e6 * 1e-12 == pytest.approx(27.8, abs=0.05)
    assert change == pytest.approx(0.45e-12, abs=0.005e-12)


# SCHEMATIC CHECK
# Each figure is summed over every finger that design.py gives the device.
DEVICES_READ = {"mn": design.MN, "mp": design.MP, "mfn": design.MFN, "mfp": design.MFP}
OPERATING = ("gm", "gmbs", "gds", "cbb", "cdd", "cgg", "gbs", "gbd")
ADMITTANCES = tuple(f"y{port}_{part}" for port in ("11", "12", "21", "22") for part in ("real", "imag"))
BULK_GAINS = ("afp_mag", "afn_mag", "afp_real", "afn_real")
SCHEMATIC_LOAD = (4e-12 + CRYSTAL.cpin, 12e-12 + CRYSTAL.cpin)   # XIN, XOUT
PULL = 1e8


def finger_sums():
    lines = []
    for label, size in DEVICES_READ.items():
        model = DEVICES[size["device"]]
        for figure in OPERATING:
            name = f"{figure}_{label}"
            lines.append(f"let {name} = 0")
            for finger in range(size["fingers"]):
                lines.append(f"let {name} = {name} + @m.xcell.x{label}_{finger}.m{model}[{figure}]")
            lines.append(f"print {name}")
    return "\n".join(lines)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("xo_core_sizing")
    netlist = workdir / "xo_core.spice"
    netlist.write_text(write(schematics.xo_core()))
    deck = (CASES / "xo_core_sizing_check.sp").read_text()
    fills = {"MODELS": corners.header("tt"), "NETLIST": netlist, "SERVO": balance_servo("xout"),
             "DEVICE_FIGURES": finger_sums()}
    for key, value in fills.items():
        deck = deck.replace("{" + key + "}", str(value))
    names = tuple(f"{figure}_{label}" for label in DEVICES_READ for figure in OPERATING) + ADMITTANCES + BULK_GAINS
    found = spice.figures(spice.run(deck, workdir), names)

    y = {port: complex(found[f"y{port}_real"], found[f"y{port}_imag"]) for port in ("11", "12", "21", "22")}
    gm = found["gm_mn"] + found["gm_mp"]
    gds = found["gds_mn"] + found["gds_mp"]
    loop = sizing.loop_gain_per_bulk(found["gmbs_mp"], found["gmbs_mn"], gds, found["afp_mag"], found["afn_mag"])
    in_phase = sizing.loop_gain_per_bulk(found["gmbs_mp"], found["gmbs_mn"], gds,
                                         -found["afp_real"], -found["afn_real"])
    core = (y["11"] - 1j * sizing.OMEGA * SCHEMATIC_LOAD[0], y["12"], y["21"], y["22"] - 1j * sizing.OMEGA * SCHEMATIC_LOAD[1])
    figures = {
        "gm": gm, "gds": gds, "gmbp": found["gmbs_mp"], "gmbn": found["gmbs_mn"],
        "afp": found["afp_mag"], "afn": found["afn_mag"], "loop_gain": loop, "in_phase_loop_gain": in_phase,
        "y21_real": y["21"].real, "y22_real": y["22"].real, "gmeq_ac": y["21"].real - y["22"].real,
        "gmeq_admittance": sizing.admittance_gmeq(gm, gds, loop),
        "gmeq_inverter": sizing.inverter_gmeq(gm, gds),
        "rneg_ratio": sizing.rneg_ratio(core, *SCHEMATIC_LOAD, CRYSTAL.c0, CRYSTAL.rm),
        "external_load_for_cl": sizing.load_per_pin(core, CRYSTAL.c0, CRYSTAL.cl),
    }
    if loop < 1:
        figures["gmeq_equation_1"] = sizing.paper_gmeq(gm, gds, loop)

    capacitance = {name: unit_capacitance(size["width"], size["length"]) * size["units"] * 1e-15
                   for name, size in (("c1", design.C1), ("c2", design.C2))}
    # A forward-biased bulk is held by its junctions as well as by the pull.
    def held(label):
        return 1 / (1 / PULL + found[f"gbs_{label}"] + found[f"gbd_{label}"])

    bulks = (sizing.Bulk(found["gmbs_mp"], capacitance["c1"], found["cbb_mp"], held("mp")),
             sizing.Bulk(found["gmbs_mn"], capacitance["c2"], found["cbb_mn"], held("mn")))
    cfb = sizing.fb_load(capacitance["c1"], found["cbb_mp"], capacitance["c2"], found["cbb_mn"],
                         found["cdd_mfn"] + found["cdd_mfp"])
    cout = SCHEMATIC_LOAD[1] + found["cdd_mn"] + found["cdd_mp"] + found["cgg_mfn"] + found["cgg_mfp"]
    loop_model = sizing.BulkLoop(found["gm_mfn"] + found["gm_mfp"], found["gds_mfn"] + found["gds_mfp"], cfb, gds,
                                 cout, bulks)
    figures["bulk_loop"] = sizing.bulk_loop_response(loop_model)
    figures["bulk_held_mp"], figures["bulk_held_mn"] = held("mp"), held("mn")

    for name, value in figures.items():
        print(f"{name} = {value}")
    return figures


def test_schematic_figures(schematic, record_property):
    for name, value in schematic.items():
        record_property(name, value)

    assert schematic["gm"] > schematic["gds"] > 0
    assert schematic["gmeq_ac"] > 0


# At the start-up point |Af| of about 0.25 a bulk puts the loop gain near 1, where the 1/(1 - L)
# of equation (1) runs away. The bulks move mostly in quadrature with XOUT at 32.768 kHz, and
# their in-phase part lowers Gm,eq, so the admittances do not follow.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed as miss:xo_core_equation_1 in signoff/pending")
def test_schematic_gmeq_follows_equation_1(schematic):
    assert "gmeq_equation_1" in schematic, f"loop gain {schematic['loop_gain']:.3g} leaves equation (1) undefined"
    assert 0.7 < schematic["gmeq_equation_1"] / schematic["gmeq_ac"] < 1.4


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed as miss:bulk_loop_bound in signoff/pending")
def test_schematic_bulk_loop_below_one(schematic):
    try:
        sizing.check_bulk_loop(schematic["bulk_loop"])
    except sizing.SizingError as error:
        raise AssertionError(str(error)) from None
