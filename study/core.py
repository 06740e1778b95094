"""Operating points and small-signal figures of xo_core for the sizing study."""

import math
from dataclasses import dataclass, field

from dromo import corners, design, schematics, spice
from dromo.netlist import write

OMEGA = 2 * math.pi * 32768
SERVO_GAIN = 300.0     # V/V of the ideal servo that stands in for the balance loop in the study only
SERVO_PASSES = 4       # each pass cuts the trip error by the loop gain
TRIP_TOLERANCE = 1e-3  # V of XOUT from VCORE/2 that the stand-in may leave
BISECTIONS = 24
PULL = 1e9             # bulk pull of about 1 GOhm, as the plan's long biased device


def sizes(wn, wp, length, finger=10.0, feedback=None, coupling=None, rf=None, length_p=None):
    """A size table for dromo.schematics.xo_core from total widths in um; MP takes length_p if given.

    feedback is ((wn, ln, fingers), (wp, lp, fingers)) of MFN and MFP; coupling is
    (C1 units, C2 units, unit side in um).
    """
    def mos(device, total, length):
        fingers = max(1, round(total / finger))
        return {"device": device, "width": round(total / fingers, 3), "length": length, "fingers": fingers}

    (fn_w, fn_l, fn_f), (fp_w, fp_l, fp_f) = feedback or ((4.2, 0.5, 2), (0.42, 0.5, 1))
    c1_units, c2_units, side = coupling or (8, 8, 11.0)
    return {
        "MN": mos("nfet_01v8_lvt", wn, length),
        "MP": mos("pfet_01v8_lvt", wp, length_p or length),
        "MFN": {"device": "nfet_01v8_lvt", "width": fn_w, "length": fn_l, "fingers": fn_f},
        "MFP": {"device": "pfet_01v8_lvt", "width": fp_w, "length": fp_l, "fingers": fp_f},
        "RF": rf or {"device": "pfet_01v8_lvt", "width": 0.42, "length": 1.0},
        "C1": {"device": "cap_mim_m3_1", "width": side, "length": side, "units": c1_units},
        "C2": {"device": "cap_mim_m3_1", "width": side, "length": side, "units": c2_units},
    }


@dataclass
class Point:
    """One operating point of the core and, with plain, of the same cell without C1 and C2."""

    corner: str
    vcore: float
    bp: float
    bn: float
    icore: float            # A from VCORE
    xout: float
    xin: float
    source_bp: float        # levels that the pulls start from
    source_bn: float
    y: tuple                # y11, y12, y21, y22 of xo_core at 32.768 kHz, port currents into the cell
    y_plain: tuple = None
    af_p: complex = 0
    af_n: complex = 0
    devices: dict = field(default_factory=dict)

    @property
    def gmeq(self):
        return (self.y[2] - self.y[3]).real

    @property
    def gmeq_plain(self):
        return (self.y_plain[2] - self.y_plain[3]).real

    @property
    def boost(self):
        return self.gmeq / self.gmeq_plain

    @property
    def trip_error(self):
        return self.xout - self.vcore / 2

    @property
    def c_xin(self):
        return self.y[0].imag / OMEGA

    @property
    def c_bridge(self):
        return -self.y[1].imag / OMEGA

    @property
    def gm_over_gds(self):
        mos = self.devices
        return (mos["MN"]["gm"] + mos["MP"]["gm"]) / (mos["MN"]["gds"] + mos["MP"]["gds"])


def pseudo_resistance(corner, level, folder, gmin=corners.GMIN):
    """Small-signal resistance of Rf's two series pfets as the schematic writes them, with their
    diffusion areas, at the pins' DC level.

    It is read from the admittance at 1 mHz, where the devices' capacitance is negligible. An
    operating point with 1 mV across reads the inner net only to ngspice's node tolerance, which
    at ss_cold moved the figure by 16 % between gmin of 1e-18 and 1e-20.
    """
    text = "\n".join([
        f"* rf at {corner}", corners.header(corner, gmin=gmin),
        write(schematics.pseudo_resistor("rf", design.RF)),
        "xrf a b mid rf",
        f"va a 0 dc {level} ac 1", f"vb b 0 {level}",
        ".control", "ac lin 1 1m 1m", "let rf = 1 / real(-i(va))", "print rf", ".endc", ".end"])
    return spice.figures(spice.run(text, folder), ["rf"])["rf"]


class CoreBench:
    """xo_core (and xo_core_plain) at one corner in one ngspice process.

    Both cells share VCORE and the bulk sources, which reach the bulks through the pull. BP's
    source, if not given, is moved by an ideal high-gain servo until XOUT sits at VCORE/2 and
    is then held, so the .ac sees no servo.
    """

    def __init__(self, table, corner, folder, plain=True, cells=None):
        self.table, self.corner, self.plain = table, corners.CORNERS[corner], plain
        self.read_devices = cells is None
        if cells is None:
            cells = write(schematics.xo_core(sizes=table))
            if plain:
                cells += write(schematics.xo_core(plain=True, sizes=table))
        deck = [f"* xo_core study at {corner}", corners.header(corner), cells,
                BENCH.format(plain=PLAIN if plain else "")]
        self.session = spice.Session("\n".join(deck) + "\n.end\n", folder)

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _op(self):
        self.session.send("op")
        return self.session.values({"icore": "-i(vcore)", "xout": "v(xout)", "xin": "v(xin)", "bp": "v(bp)",
                                    "bn": "v(bn)", "source_bp": "v(bps)", "source_bn": "v(bns)"})

    def operate(self, vcore, source_bn, source_bp=None, pull=PULL):
        """Solve the DC point with the bulks pulled from their sources, BP's servoed for None.

        The servo is an ideal high-gain stand-in, and where it leaves XOUT off VCORE/2 or asks for
        a source outside VSS to VDD18 the source is bisected inside that range instead; the
        trip error that remains is reported with the point.
        """
        send = self.session.send
        send(f"alter vcore dc = {vcore}\nalter vbn dc = {source_bn}\nalter rbp = {pull}\nalter rbn = {pull}")
        if self.plain:
            send(f"alter vcore2 dc = {vcore}\nalter rbp2 = {pull}\nalter rbn2 = {pull}")
        if source_bp is None:
            source_bp = self._servo(vcore)
        send(f"alter ebp gain = 0\nalter vbp dc = {source_bp}")
        return self._op()

    def _servo(self, vcore):
        send = self.session.send
        top = self.corner.vdd18
        offset = vcore
        send(f"alter ebp gain = {SERVO_GAIN}")
        for _ in range(SERVO_PASSES):
            send(f"alter vbp dc = {offset}")
            values = self._op()
            offset = values["source_bp"]
        send("alter ebp gain = 0")
        if 0 <= offset <= top and abs(values["xout"] - vcore / 2) < TRIP_TOLERANCE:
            return offset
        low, high = 0.0, top
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            send(f"alter vbp dc = {middle}")
            if self._op()["xout"] > vcore / 2:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def point(self, vcore, source_bn, source_bp=None, pull=PULL):
        """The operating point and its admittances at 32.768 kHz."""
        values = self.operate(vcore, source_bn, source_bp, pull)
        devices = self._devices() if self.read_devices else {}
        y, af_p, af_n = self._admittance("xin", "xout", "bp", "bn", "iin", "iout")
        y_plain = None
        if self.plain:
            y_plain, _, _ = self._admittance("xin2", "xout2", "bp2", "bn2", "iin2", "iout2")
        return Point(self.corner.name, vcore, values["bp"], values["bn"], values["icore"], values["xout"],
                     values["xin"], values["source_bp"], values["source_bn"], y, y_plain, af_p, af_n, devices)

    def _devices(self):
        """gm, gmbs, gds and gate capacitance of MN and MP, from one inner finger times the count."""
        found = {}
        for name in ("MN", "MP", "MFN", "MFP"):
            size = self.table.get(name)
            if size is None:
                continue
            finger = 1 if size["fingers"] > 2 else 0
            model = "nfet" if size["device"].startswith("nfet") else "pfet"
            path = f"@m.x1.x{name.lower()}_{finger}.msky130_fd_pr__{model}_01v8_lvt"
            keys = ("gm", "gmbs", "gds", "cgg", "cgd", "cbb", "id", "gbs", "gbd")
            values = self.session.values({f"{name.lower()}_{key}": f"{path}[{key}]" for key in keys})
            found[name] = {key: abs(values[f"{name.lower()}_{key}"]) * size["fingers"] for key in keys}
        return found

    def _admittance(self, xin, xout, bp, bn, source_in, source_out):
        """Y from two one-point .ac runs, a unit current into each pin in turn."""
        send = self.session.send
        others = [name for name in ("iin", "iout", "iin2", "iout2") if self.plain or not name.endswith("2")]
        columns = []
        for source in (source_in, source_out):
            send("\n".join(f"alter {name} acmag = {1 if name == source else 0}" for name in others))
            send("ac lin 1 32768 32768")
            names = {f"{node}_{part}": f"{part}(v({node}))" for node in (xin, xout, bp, bn)
                     for part in ("real", "imag")}
            values = self.session.values(names)
            columns.append({node: complex(values[f"{node}_real"], values[f"{node}_imag"])
                            for node in (xin, xout, bp, bn)})
        z11, z21 = columns[0][xin], columns[0][xout]
        z12, z22 = columns[1][xin], columns[1][xout]
        det = z11 * z22 - z12 * z21
        y = (z22 / det, -z12 / det, -z21 / det, z11 / det)
        af_p = -columns[1][bp] / columns[1][xout]
        af_n = -columns[1][bn] / columns[1][xout]
        return y, af_p, af_n


BENCH = """
vdd vdd 0 {{vdd}}
vcore vcore 0 {{vdd}}
x1 xin xout vcore vdd 0 bp bn xo_core

* BULK SOURCES
rbp bp bps 1g
ebp bps bpv xout half 0
vbp bpv 0 0
ehalf half 0 vcore 0 0.5
rbn bn bns 1g
vbn bns 0 0

* AC CURRENT INJECTION
iin 0 xin dc 0 ac 1
iout 0 xout dc 0 ac 0
{plain}
"""

PLAIN = """
* PLAIN CELL, BULKS HELD QUIET
vcore2 vcore2 0 {{vdd}}
x2 xin2 xout2 vcore2 vdd 0 bp2 bn2 xo_core_plain
rbp2 bp2 bps 1g
rbn2 bn2 bns 1g
cbp2 bp2 0 1
cbn2 bn2 0 1
iin2 0 xin2 dc 0 ac 0
iout2 0 xout2 dc 0 ac 0
"""
