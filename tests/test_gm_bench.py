import re
from pathlib import Path

import pytest

from ngspice_run import NgspiceError, build_deck, parse_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "gm.sp"
STANDIN = ROOT / "tests" / "cases" / "gm_linear_standin.sp"

PARAMS = {
    "vdd": 0.3,
    "vdd18": 1.8,
    "xtal_rm": 35e3,
    "xtal_cm": 3.0e-15,
    "xtal_c0": 1.35e-12,
    "xtal_cl": 6.0e-12,
    "xtal_cpin": 1.0e-12,
}
FIGURES = ("gm_boost", "gmeq_ns", "gmeq_plain_ns")

# STAND-IN VALUES
CORE_GM, CORE_GDS = 2.0e-6, 0.25e-6
PLAIN_GM, PLAIN_GDS = 1.5e-6, 0.4e-6
RF = 1e12


def hand_gmeq(gm, gds):
    # Rf across the pins lowers Re(y21) and raises Re(y22) by 1/Rf each.
    return gm - gds - 2 / RF


def swap_cells(cells_text):
    def other(match):
        return "xo_core" if match.group(1) else "xo_core_plain"

    return re.sub(r"\bxo_core(_plain)?\b", other, cells_text)


def simulate(cells_text, workdir):
    deck = build_deck(BENCH.read_text(), PARAMS, cells_text)
    return run_ngspice(deck, workdir)


# FIGURES AGAINST HAND CALCULATION
def test_figures_match_hand_calculation(tmp_path):
    figures = parse_figures(simulate(STANDIN.read_text(), tmp_path), FIGURES)
    core = hand_gmeq(CORE_GM, CORE_GDS)
    plain = hand_gmeq(PLAIN_GM, PLAIN_GDS)

    assert figures["gmeq_ns"] == pytest.approx(core * 1e9, rel=0.02)
    assert figures["gmeq_plain_ns"] == pytest.approx(plain * 1e9, rel=0.02)
    assert figures["gm_boost"] == pytest.approx(core / plain, rel=0.02)


def test_swapped_cells_invert_boost(tmp_path):
    figures = parse_figures(simulate(swap_cells(STANDIN.read_text()), tmp_path), FIGURES)
    core = hand_gmeq(CORE_GM, CORE_GDS)
    plain = hand_gmeq(PLAIN_GM, PLAIN_GDS)

    assert figures["gmeq_ns"] == pytest.approx(plain * 1e9, rel=0.02)
    assert figures["gmeq_plain_ns"] == pytest.approx(core * 1e9, rel=0.02)
    assert figures["gm_boost"] == pytest.approx(plain / core, rel=0.02)


# PARSER FAILURES
@pytest.mark.parametrize(
    "edit",
    [
        lambda line: "",
        lambda line: "gm_boost = ",
        lambda line: "gm_boost = 1.5x",
        lambda line: "gm_boost = nan",
        lambda line: line + "\n" + line,
    ],
    ids=["missing", "empty", "garbled", "nan", "twice"],
)
def test_bad_boost_line_raises(tmp_path, edit):
    output = simulate(STANDIN.read_text(), tmp_path)
    lines = [edit(line) if line.startswith("gm_boost") else line for line in output.splitlines()]

    with pytest.raises(ValueError):
        parse_figures("\n".join(lines), FIGURES)


# BROKEN STAND-IN
@pytest.mark.parametrize(
    "pattern, replacement",
    [
        (r"gmain XOUT VSS XIN VSS 2\.0u", "gmain XOUT VSS XIN 2.0u"),
        (r"rds XOUT VSS 4meg\nrf XIN XOUT 1e12\n", ""),
    ],
    ids=["short_element", "floating_output"],
)
def test_broken_standin_raises(tmp_path, pattern, replacement):
    cells_text, count = re.subn(pattern, replacement, STANDIN.read_text())
    assert count == 1

    with pytest.raises(NgspiceError) as failure:
        simulate(cells_text, tmp_path)
    with pytest.raises(ValueError):
        parse_figures(failure.value.output, FIGURES)


# UNBALANCED CELL
def test_no_figure_without_a_balanced_trip_point(tmp_path):
    cells_text, count = re.subn(r"gbp VSS XOUT VCORE BP 2u\n", "", STANDIN.read_text())
    assert count == 2
    output = simulate(cells_text, tmp_path)
    assert "no figure" in output
    with pytest.raises(ValueError, match="not printed"):
        parse_figures(output, FIGURES)
