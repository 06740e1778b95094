import math

import pytest

from dromo import corners, design, spice
from study import bias

BOLTZMANN_OVER_Q = 8.617333e-5   # V/K


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    found = {}
    for name in corners.CORNERS:
        output = spice.run(bias.bias_deck(corners.CORNERS[name], "{vdd18}", bias.OPERATING),
                           tmp_path_factory.mktemp(name), "op.sp")
        found[name] = spice.figures(output, ["v_nb", "v_pb", "v_rs", "v_rg", "v_y", "i_branch", "i_vdd18"])
    return found


@pytest.mark.parametrize("name", sorted(corners.CORNERS))
def test_bias_runs_with_its_start_up_released(operating, name):
    found, vdd18 = operating[name], corners.CORNERS[name].vdd18
    assert 0.4e-9 < found["i_branch"] < 2e-9
    assert found["v_y"] > 0.9 * vdd18
    assert found["v_rg"] == pytest.approx(vdd18, abs=0.01)


def test_branch_current_is_the_resistor_current(operating, tmp_path):
    output = spice.run(bias.chain_deck(corners.CORNERS["tt"]), tmp_path, "chain.sp")
    resistance = spice.figures(output, ["r_chain"])["r_chain"]
    found = operating["tt"]
    assert found["i_branch"] == pytest.approx(found["v_rs"] / resistance, rel=0.05)


def test_drop_across_the_resistor_against_hand_calculation(operating):
    # In weak inversion the beta pair leaves n UT ln K across the resistor, n between 1.2 and 1.6.
    thermal = BOLTZMANN_OVER_Q * (corners.CORNERS["tt"].temp + 273.15)
    low, high = 1.2 * thermal * math.log(design.BIAS_K), 1.6 * thermal * math.log(design.BIAS_K)
    assert low < operating["tt"]["v_rs"] < high


def test_supply_current_is_two_branches(operating):
    # Y's lift carries only the leakage of its sink once Y has reached VDD18.
    for found in operating.values():
        assert found["i_vdd18"] == pytest.approx(2 * found["i_branch"], rel=0.1)


def test_bias_starts_as_vdd18_rises_at_ss_cold(operating, tmp_path):
    output = spice.run(bias.bias_deck(corners.CORNERS["ss_cold"], f"pwl(0 0 {bias.RAMP:g} {{vdd18}})",
                                      bias.RAMPED), tmp_path, "ramp.sp")
    found = spice.figures(output, ["i_final", "t_start", "y_final"])
    assert found["i_final"] == pytest.approx(operating["ss_cold"]["i_branch"], rel=0.05)
    assert found["t_start"] < 0.5 * bias.RUN
    assert found["y_final"] > 0.9 * corners.CORNERS["ss_cold"].vdd18


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="figures not printed: i_branch"):
        spice.figures("v_nb = 0.3\n", ["v_nb", "i_branch"])
