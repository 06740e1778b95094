"""Kept starts of the steady search, one a corner in tests/cases, and the command that writes them.

    .venv/bin/python -m dromo.kept CORNER [--fresh]

A kept start is the root of the last search at the corner or, where it found none, the first
point that it stood on after its start. It is a start, never a result, and a stale one only
costs evaluations.
The command searches from the kept start (from the zero-amplitude point with --fresh) on
build/spice/xo_top.spice and writes the file again.
"""

import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tests" / "cases"
KEYS = ("corner", "generator", "root", "reason", "im", "unknowns", "x", "candidates", "retained", "settle",
        "jacobian", "end", "last")


class KeptError(ValueError):
    """A kept start that is missing, cannot be read or lacks a field."""


def path(corner, folder=FOLDER):
    return Path(folder) / f"steady_start_{corner}.json"


def read(corner, folder=FOLDER):
    where = path(corner, folder)
    try:
        kept = json.loads(where.read_text())
    except FileNotFoundError:
        raise KeptError(f"no kept start for {corner} at {where}; write one with python -m dromo.kept {corner}") from None
    except json.JSONDecodeError as error:
        raise KeptError(f"{where}: {error}") from None
    missing = [key for key in KEYS if key not in kept]
    if missing:
        raise KeptError(f"{where}: no {', '.join(missing)}")
    if kept["corner"] != corner:
        raise KeptError(f"{where} is kept for {kept['corner']}, not {corner}")
    if not (isinstance(kept["im"], (int, float)) and math.isfinite(kept["im"]) and kept["im"] > 0):
        raise KeptError(f"{where}: Im {kept['im']!r} is not a positive number")
    for key in ("end", "last", "x", "retained"):
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in kept[key].values()):
            raise KeptError(f"{where}: {key} holds a value that is not a number")
    return kept


def record(corner, finder, outcome, commit=""):
    """What a search leaves to start from: the root's point and Jacobian or, without a root, its
    first standing point, which a search that wandered does not carry off."""
    point = outcome.root.point if outcome.root else (outcome.first or outcome.last)
    if point is None:
        raise KeptError("the search stopped before its first evaluation, so there is nothing to keep")
    figures = point.extra["figures"]
    jacobian = outcome.root.jacobian.tolist() if outcome.root else None
    return {
        "corner": corner,
        "generator": f"python -m dromo.kept {corner}" + (f" on {commit}" if commit else ""),
        "root": outcome.root is not None,
        "reason": outcome.reason,
        "im": point.extra["im"],
        "unknowns": list(finder.plan.slow),
        "x": {node: float(value) for node, value in zip(finder.plan.slow, point.x[1:])},
        "candidates": list(finder.plan.candidates),
        "retained": {node: float(value) for node, value in finder.plan.retained.items()},
        "settle": finder.plan.settle,
        "jacobian": jacobian,
        "end": {node: round(value, 7) for node, value in figures.end.items()},
        "last": {node: round(value, 7) for node, value in figures.last.items()},
    }


def write(kept, folder=FOLDER):
    where = path(kept["corner"], folder)
    where.write_text(json.dumps(kept, indent=1, sort_keys=True) + "\n")
    return where


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    return done.stdout.strip() if done.returncode == 0 else ""


def main(arguments):
    from . import corners, search, steady

    if not arguments or arguments[0] not in corners.CORNERS:
        raise SystemExit(f"usage: python -m dromo.kept CORNER [--fresh], CORNER one of {', '.join(corners.CORNERS)}")
    corner = arguments[0]
    fresh = "--fresh" in arguments[1:]
    bench = steady.Bench.at_corner(corner, ROOT / "build" / "spice" / "xo_top.spice", ROOT / "build" / "kept" / corner)
    finder = search.Search(bench, search.start(bench))
    outcome = finder.run(start=None if fresh else read(corner))
    print(f"{corner}: {'root' if outcome.root else outcome.reason}, {bench.runs} runs")
    print(f"wrote {write(record(corner, finder, outcome, commit()))}")


if __name__ == "__main__":
    main(sys.argv[1:])
