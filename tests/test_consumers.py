import pytest

from study import consumers
from study.consumers import SplitError

NETLIST = """* two consumers and a capacitor
.subckt xo_top XIN XOUT VDD VDD18 VSS
XRBMP1_0 NB PB VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XRMSW_0 VDD PG VSW VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMBT_0 BT PB VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XCIN_0 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends xo_top
"""


def measured(**currents):
    names = [f"i_{group}" for group, _, _ in consumers.GROUPS]
    text = {name: -1e-9 for name in names}
    text.update(i_vdd=0.0, i_vdd18=0.0, swing=0.15)
    text.update(currents)
    return "\n".join(f"{name} = {value:.6e}" for name, value in text.items())


def whole(vdd=1.0, vdd18=len(consumers.GROUPS) - 1.0):
    return consumers.parse(f"i_vdd = {-vdd * 1e-9:.6e}\ni_vdd18 = {-vdd18 * 1e-9:.6e}\nswing = 0.15", groups=())


def test_each_rail_pin_moves_to_its_consumer():
    text = consumers.split(NETLIST)
    assert "XRBMP1_0 NB PB VDD18_BIAS VDD18_BIAS" in text
    assert "XRMSW_0 VDD_CORE PG VSW VSS" in text
    assert "XMBT_0 BT PB VDD18_BALANCE_SERVO VDD18_BALANCE_SERVO" in text
    assert "XCIN_0 XIN VSS" in text
    assert text.splitlines()[0].split()[-len(consumers.GROUPS):] == [
        f"{rail}_{group}".upper() for group, rail, _ in consumers.GROUPS]


def test_an_unclaimed_rail_pin_fails():
    with pytest.raises(SplitError, match="XQUIET_0"):
        consumers.split(NETLIST.replace("XCIN_0 XIN VSS", "XQUIET_0 XIN VDD18 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\nXCIN_0 XIN VSS"))


def test_the_consumers_add_to_each_rail():
    rows = consumers.table(consumers.parse(measured()), whole())
    assert sum(value for _, rail, value in rows if rail == "VDD") == pytest.approx(1.0)
    assert sum(value for _, rail, value in rows if rail == "VDD18") == pytest.approx(len(consumers.GROUPS) - 1)


@pytest.mark.parametrize("vdd, vdd18, rail", [(1.0, 5.99, "VDD18"), (1.01, 6.0, "VDD")])
def test_consumers_that_miss_the_rail_fail(vdd, vdd18, rail):
    with pytest.raises(SplitError, match=rail):
        consumers.table(consumers.parse(measured()), whole(vdd, vdd18))


def test_a_run_without_a_consumer_fails():
    text = "\n".join(line for line in measured().splitlines() if not line.startswith("i_detector"))
    with pytest.raises(ValueError, match="i_detector"):
        consumers.parse(text)


def test_garbled_output_fails():
    with pytest.raises(ValueError, match="i_core"):
        consumers.parse(measured().replace("i_core = -1.000000e-09", "i_core = nan"))
