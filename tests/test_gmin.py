import pytest

from dromo import corners, schematics
from dromo.netlist import write
from dromo.spice import figures, run
from study import core

BULK_MOVE = 2e-3     # V
RF_MOVE = 0.10       # relative
FIGURES = ("bp", "bn", "xin")

# ss_cold start-up point: the bulks pulled through 100 Mohm, BP's source at the servo's level there
BENCH = """
vdd vdd 0 {vdd}
xcell xin xout vdd vdd 0 bp bn xo_core
vbp bp_source 0 0
vbn bn_source 0 {vdd}
rbp bp bp_source 100meg
rbn bn bn_source 100meg
.control
optran 1 1 1 0 10u 0
op
let bp = v(bp)
let bn = v(bn)
let xin = v(xin)
print bp bn xin
.endc
.end
"""


def levels(gmin, workdir):
    """BP, BN and Rf at the ss_cold start-up point; Rf is measured at XIN's level."""
    deck = "\n".join([f"* xo_core at ss_cold, gmin {gmin:g}", corners.header("ss_cold", gmin=gmin),
                      write(schematics.xo_core()), BENCH])
    found = figures(run(deck, workdir), FIGURES)
    found["rf"] = core.pseudo_resistance("ss_cold", found["xin"], workdir / "rf", gmin)
    return found


def moves(low, high, tmp_path):
    first, second = levels(low, tmp_path / "low"), levels(high, tmp_path / "high")
    return (max(abs(first["bp"] - second["bp"]), abs(first["bn"] - second["bn"])),
            abs(first["rf"] / second["rf"] - 1))


def test_levels_do_not_follow_gmin(tmp_path):
    bulk, rf = moves(1e-20, 1e-18, tmp_path)
    assert bulk < BULK_MOVE
    assert rf < RF_MOVE


# ngspice's default gmin across every junction moves the same levels past both limits.
def test_default_gmin_is_seen(tmp_path):
    bulk, rf = moves(1e-18, 1e-12, tmp_path)
    assert bulk > BULK_MOVE
    assert rf > RF_MOVE


def test_missing_level_fails():
    with pytest.raises(ValueError, match="xin"):
        figures("bp = 0.01\nbn = 0.29\n", FIGURES)
