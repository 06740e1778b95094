"""Weak-inversion figures of the core's two devices, per um of width, at every corner."""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from dromo import corners, spice
from dromo.primitives import SD_INNER

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc" / "data"
RUNS = ROOT / "build" / "study" / "devices"
COMMAND = "python -m study.devices"

# SWEEP
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.35, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0)
FINGER = 10.0
VCORES = (0.12, 0.15, 0.2, 0.25, 0.3, 0.5)
BN_LEVELS = (0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
BP_LEVELS = (0.0, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.4)   # then the corner's vdd18
FORWARD_MAX = 0.35
FORWARD_LEVELS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35)
JUNCTION_LENGTH = 0.5
BIAS_TOLERANCE = 1e-3   # V, room for the drop across the source and drain resistances

# Per-finger share of a long interdigitated row. Each inner region serves two fingers, so a
# finger owns half of one on each side. ps and pd include the gate edge because the kit's
# models use permod = 1.
AREA = FINGER * SD_INNER / 2
PERIMETER = FINGER + SD_INNER

ASKED = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cgdo", "cgso", "cgbo", "vgs", "vds")
DEVICE_COLUMNS = ("corner", "device", "l_um", "vcore", "vbulk", "id_per_um", "gm_over_id", "gm_over_gds",
                  "gmb_over_gds", "gm_per_um", "gds_per_um", "gmb_per_um", "cgg_per_um", "cgd_per_um")
JUNCTION_COLUMNS = ("corner", "device", "vforward", "i_bulk_per_um")
TEXT_COLUMNS = {"corner", "device"}
WARNING = re.compile(r"^\s*warning\b", re.IGNORECASE)


class StudyError(RuntimeError):
    pass


# BIAS POINTS
def bulk_levels(device, corner, vcore):
    """Bulk voltages against VSS; the pfet gets its zero-bias level VCORE as well."""
    if device == "nfet_01v8_lvt":
        return BN_LEVELS
    levels = set(BP_LEVELS) | {round(corner.vdd18, 6), vcore}
    return tuple(sorted(level for level in levels if level >= vcore - FORWARD_MAX - 1e-9))


def points(device, corner):
    return [(vcore, bulk) for vcore in VCORES for bulk in bulk_levels(device, corner, vcore)]


def terminals(device, vcore, bulk):
    """Source, gate, drain and bulk of one half of an inverter at its trip point."""
    source = 0.0 if device == "nfet_01v8_lvt" else vcore
    return source, vcore / 2, vcore / 2, bulk


def junction_geometry():
    return {"as": AREA, "ad": AREA, "ps": PERIMETER, "pd": PERIMETER}


# DECK
def instance_path(name, device):
    return f"@m.{name}.msky130_fd_pr__{device}"


def deck(device, corner):
    lines = [f"* {device} per um at {corner.name}", corners.header(corner)]
    for index, length in enumerate(LENGTHS):
        lines.append(f"x{index} d g s b sky130_fd_pr__{device} w={FINGER:g} l={length:g}")
    geometry = " ".join(f"{key}={value:.6g}" for key, value in junction_geometry().items())
    lines.append(f"xj 0 0 0 bj sky130_fd_pr__{device} w={FINGER:g} l={JUNCTION_LENGTH:g} {geometry}")
    lines += ["vs s 0 0", "vg g 0 0", "vd d 0 0", "vb b 0 0", "vj bj 0 0", ".control"]

    names = []
    for number, (vcore, bulk) in enumerate(points(device, corner)):
        source, gate, drain, bulk = terminals(device, vcore, bulk)
        lines += [f"alter vs dc={source:.6g}", f"alter vg dc={gate:.6g}", f"alter vd dc={drain:.6g}",
                  f"alter vb dc={bulk:.6g}", "op"]
        group = []
        for index in range(len(LENGTHS)):
            for key in ASKED:
                name = f"t{number}_{index}_{key}"
                lines.append(f"let {name} = {instance_path(f'x{index}', device)}[{key}]")
                group.append(name)
        lines.append("print " + " ".join(group))
        names += group

    lines += ["alter vs dc=0", "alter vg dc=0", "alter vd dc=0", "alter vb dc=0"]
    # Read the junction currents from the model, because i(vj) is the residue of a node sum and
    # loses its last digits near 1e-17 A.
    sign = 1 if device == "nfet_01v8_lvt" else -1
    junction = instance_path("xj", device)
    for number, forward in enumerate(FORWARD_LEVELS):
        name = f"j{number}"
        lines += [f"alter vj dc={sign * forward:.6g}", "op", f"let {name} = {junction}[ibs] + {junction}[ibd]",
                  f"print {name}"]
        names.append(name)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# RUN AND REDUCE
def positive(value, what):
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{what} is {value!r}")
    return value


def characterise(device, corner):
    text, names = deck(device, corner)
    folder = RUNS / f"{corner.name}_{device}"
    try:
        output = spice.run(text, folder)
        values = spice.figures(output, names)
    except (spice.NgspiceError, ValueError) as error:
        raise StudyError(f"{device} at {corner.name}: {error}") from None

    # ngspice drops a malformed instance line with only a warning on stderr, and a clean run of
    # these decks prints none, so any warning fails.
    warnings = [line.strip() for line in (folder / "deck.out").read_text().splitlines() if WARNING.match(line)]
    if warnings:
        raise StudyError(f"{device} at {corner.name}: {warnings[0]}")

    table = []
    for number, (vcore, bulk) in enumerate(points(device, corner)):
        for index, length in enumerate(LENGTHS):
            where = f"{device} at {corner.name}, L {length}, VCORE {vcore}, bulk {bulk}"
            asked = {key: values[f"t{number}_{index}_{key}"] for key in ASKED}
            for key in ("vgs", "vds"):
                if abs(abs(asked[key]) - vcore / 2) > BIAS_TOLERANCE:
                    raise StudyError(f"{where}: {key} is {asked[key]!r}, not {vcore / 2}")
            figures = {key: positive(asked[key], f"{where}: {key}") for key in ("id", "gm", "gds", "gmbs")}

            # The model's cgg and cgd are the intrinsic parts only. Add the overlaps, which carry
            # most of cgd in weak inversion.
            cgg = positive(asked["cgg"] + asked["cgso"] + asked["cgdo"] + asked["cgbo"], f"{where}: cgg")
            cgd = positive(abs(asked["cgd"] - asked["cgdo"]), f"{where}: cgd")

            current, gm, gds, gmb = (figures[key] for key in ("id", "gm", "gds", "gmbs"))
            table.append({
                "corner": corner.name, "device": device, "l_um": length, "vcore": vcore, "vbulk": bulk,
                "id_per_um": current / FINGER, "gm_over_id": gm / current, "gm_over_gds": gm / gds,
                "gmb_over_gds": gmb / gds, "gm_per_um": gm / FINGER, "gds_per_um": gds / FINGER,
                "gmb_per_um": gmb / FINGER, "cgg_per_um": cgg / FINGER, "cgd_per_um": cgd / FINGER,
            })

    junctions = []
    for number, forward in enumerate(FORWARD_LEVELS):
        current = positive(values[f"j{number}"], f"{device} at {corner.name}: bulk current at {forward} V")
        junctions.append({"corner": corner.name, "device": device, "vforward": forward,
                          "i_bulk_per_um": current / FINGER})
    return table, junctions


# TABLES
def provenance():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "study/devices.py"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"no git commit to record: {error}") from None
    if not commit:
        raise StudyError("git gave no commit")
    return f"# {COMMAND} on {commit}" + (" with study/devices.py modified" if changed else "")


def format_value(value):
    return value if isinstance(value, str) else f"{value:.5g}"


def write_table(path, columns, rows, stamp):
    lines = [stamp, ",".join(columns)]
    lines += [",".join(format_value(row[column]) for column in columns) for row in rows]
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, path)


def read_table(path):
    """Rows of a table written here; a missing file, a stray header or a garbled line fails."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise ValueError(f"{path}: no provenance line, header and rows")
    header = tuple(lines[1].split(","))
    if header not in (DEVICE_COLUMNS, JUNCTION_COLUMNS):
        raise ValueError(f"{path}: unknown header {lines[1]!r}")

    rows = []
    for number, fields in enumerate(csv.reader(lines[2:]), start=3):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        row = {}
        for column, text in zip(header, fields):
            if column in TEXT_COLUMNS:
                if not text:
                    raise ValueError(f"{path}:{number}: empty {column}")
                row[column] = text
                continue
            row[column] = spice.finite(text, f"{path}:{number}: {column}")
        rows.append(row)
    return rows


def lookup(rows, **keys):
    """The one row whose columns match keys, numbers to within 1e-9."""
    def matches(row):
        return all(row[key] == value if isinstance(value, str) else abs(row[key] - value) < 1e-9
                   for key, value in keys.items())

    found = [row for row in rows if matches(row)]
    if len(found) != 1:
        raise LookupError(f"{len(found)} rows match {keys}")
    return found[0]


# SUMMARY
def summary(table, junctions):
    lines = ["corner  device          VCORE  bulk   id/um       gm/gds"]
    for corner in corners.CORNERS:
        for device in DEVICES:
            for vcore in (0.15, 0.3):
                bulks = (0.0,) if device == "nfet_01v8_lvt" else (0.0, vcore)
                for bulk in bulks:
                    row = lookup(table, corner=corner, device=device, l_um=0.5, vcore=vcore, vbulk=bulk)
                    lines.append(f"{corner:7s} {device:15s} {vcore:5.2f}  {bulk:4.2f}  "
                                 f"{row['id_per_um']:.3e}  {row['gm_over_gds']:.2f}")
    lines.append("corner  device          forward  i_bulk/um")
    for corner in corners.CORNERS:
        for device in DEVICES:
            for forward in (0.1, 0.2, 0.3):
                row = lookup(junctions, corner=corner, device=device, vforward=forward)
                lines.append(f"{corner:7s} {device:15s} {forward:4.2f}     {row['i_bulk_per_um']:.3e}")
    return "\n".join(lines)


def main():
    stamp = provenance()
    table, junctions = [], []
    for corner in corners.CORNERS.values():
        for device in DEVICES:
            rows, currents = characterise(device, corner)
            table += rows
            junctions += currents

    DATA.mkdir(parents=True, exist_ok=True)
    write_table(DATA / "devices.csv", DEVICE_COLUMNS, table, stamp)
    write_table(DATA / "junctions.csv", JUNCTION_COLUMNS, junctions, stamp)
    print(stamp)
    print(summary(read_table(DATA / "devices.csv"), read_table(DATA / "junctions.csv")))


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"study.devices: {error}")
