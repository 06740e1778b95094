"""Write every schematic and layout of the Dromo cells under build/."""

import argparse
from pathlib import Path

from . import schematics
from .netlist import write

SCHEMATICS = {
    "xo_core": lambda: schematics.xo_core(plain=False),
    "xo_core_plain": lambda: schematics.xo_core(plain=True),
}


def write_schematics(folder):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, describe in SCHEMATICS.items():
        path = folder / f"{name}.spice"
        path.write_text(f"* {name}, written by dromo.build from dromo/schematics.py\n" + write(describe()))
        paths.append(path)
    return paths


def write_layouts(folder):
    from . import blocks
    folder.mkdir(parents=True, exist_ok=True)
    return [blocks.write_gds(name, folder) for name in blocks.CELLS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dromo.build")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("what", nargs="*", help="spice, gds or both (the default)")
    args = parser.parse_args(argv)
    args.what = args.what or ["spice", "gds"]
    unknown = set(args.what) - {"spice", "gds"}
    if unknown:
        parser.error(f"unknown target {sorted(unknown)}: choose spice or gds")
    out = Path(args.out)
    if "spice" in args.what:
        for path in write_schematics(out / "spice"):
            print(f"wrote {path}")
    if "gds" in args.what:
        for path in write_layouts(out / "gds"):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
