"""Write every schematic and layout of the Dromo cells under build/."""

import argparse
from pathlib import Path

import gdstk

from . import cells, regulator, schematics, top
from .netlist import write
from .tech import GRID

SCHEMATICS = {
    "xo_core": lambda: schematics.xo_core(plain=False),
    "xo_core_plain": lambda: schematics.xo_core(plain=True),
    "xo_regulator": regulator.xo_regulator,
    "xo_top": top.xo_top,
}
SCHEMATICS.update({name: schematic for name, (_, schematic) in cells.CELLS.items()})


def layouts():
    from . import blocks, regulator_layout
    drawn = {name: (lambda name=name: blocks.xo_core(plain=name.endswith("_plain"))) for name in blocks.CELLS}
    drawn.update({name: (lambda layout=layout: layout().cell) for name, (layout, _) in cells.CELLS.items()})
    drawn[regulator_layout.NAME] = regulator_layout.xo_regulator
    return drawn


def write_schematics(folder, names=None):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in names or SCHEMATICS:
        # The text is made whole before the file is opened, so a refused size leaves no file.
        text = f"* {name}, written by dromo.build\n" + write(SCHEMATICS[name](), grid=GRID)
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def write_layouts(folder, names=None):
    drawn = layouts()
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in names or drawn:
        if name not in drawn:
            raise ValueError(f"no layout generator for {name!r}")
        cell = drawn[name]()
        if cell.name != name:
            raise ValueError(f"the generator for {name} drew a cell named {cell.name}")
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(cell, *cell.dependencies(True))
        path = folder / f"{name}.gds"
        library.write_gds(path)
        paths.append(path)
    return paths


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
