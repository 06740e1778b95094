import pytest

from dromo import corners, design, schematics
from dromo.netlist import write
from dromo.spice import figures, run

BULK_MOVE = 2e-3     # V
RF_MOVE = 0.10       # relative
FIGURES = ("bp", "bn", "rf")

# ss_cold start-up point: the bulks pulled through 100 Mohm, BP's source at the servo's level there
BENCH = """
vdd vdd 0 {vdd}
xcell xin xout vdd vdd 0 bp bn xo_core
vbp bp_source 0 0
vbn bn_source 0 {vdd}
rbp bp bp_source 100meg
rbn bn bn_source 100meg
xra ra rmid rmid rmid sky130_fd_pr__pfet_01v8_lvt w={rf_w} l={rf_l}
xrb rmid rmid rb rmid sky130_fd_pr__pfet_01v8_lvt w={rf_w} l={rf_l}
vra ra 0 0.1505
vrb rb 0 0.1495
.control
optran 1 1 1 0 10u 0
op
let bp = v(bp)
let bn = v(bn)
let rf = 1e-3 / (-i(vra))
print bp bn rf
.endc
.end
"""


def levels(gmin, workdir):
    bench = BENCH.replace("{rf_w}", str(design.RF["width"])).replace("{rf_l}", str(design.RF["length"]))
    deck = "\n".join([f"* xo_core at ss_cold, gmin {gmin:g}", corners.header("ss_cold", gmin=gmin),
                      write(schematics.xo_core()), bench])
    return figures(run(deck, workdir), FIGURES)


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
    with pytest.raises(ValueError, match="rf"):
        figures("bp = 0.01\nbn = 0.29\n", FIGURES)
