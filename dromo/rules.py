"""Deep n-well guard ring and MIM dummy ring checks on GDS layouts."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .tech import LAYERS

USED = ("dnwell", "nwell", "diff", "tap", "poly", "nsdm", "psdm", "licon", "li", "mcon", "met1", "via1", "met2",
        "via2", "met3", "via3", "met4", "capm")
# conductors and cuts from a tap up to met4, each pair touching
CHAIN = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, the first record of every GDS stream


@dataclass
class Violation:
    cell: str
    rule: str
    reason: str
    place: tuple = None  # (x, y) in um, in the top cell's coordinates

    def __str__(self):
        if self.place is None:
            return f"{self.cell}: {self.rule}: {self.reason}"
        x, y = self.place
        return f"{self.cell}: {self.rule} at ({x:.3f}, {y:.3f}) um: {self.reason}"


def _merged(region):
    # Shapes that touch only at a corner stay apart, so that a ring joined at a point has no hole.
    return region.merged(True, 0)


def _centre(box, dbu):
    return (box.center().x * dbu, box.center().y * dbu)


def _lowest(region):
    return min((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))


def _plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def _layers(layout, cell):
    shapes = {}
    for name in USED:
        index = layout.find_layer(*LAYERS[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[name] = _merged(region)
    return shapes


# DEEP NWELL AND GUARD RING
def _holes(region):
    return [db.Polygon(list(polygon.each_point_hole(index)))
            for polygon in region.each() for index in range(polygon.holes())]


def _ring_fault(ptap, well, dbu):
    """Place the opening of the smallest p-tap shape around the well, else the well itself."""
    box = well.bbox()
    around = sorted((polygon for polygon in ptap.each() if box.inside(polygon.bbox())),
                    key=lambda polygon: polygon.bbox().area())
    for ring in around:
        outline = db.Region(ring.bbox())
        cavity = (outline - db.Region(ring)).overlapping(well)
        mouth = cavity.edges() & outline.edges()
        if not mouth.is_empty():
            edge = min(mouth.each(), key=lambda edge: (edge.bbox().bottom, edge.bbox().left))
            return _centre(edge.bbox(), dbu), "the ring is open here"
    return _centre(box, dbu), "no p-tap ring around it"


def _tied(shapes, seed):
    """The p-taps that metal joins to the seed taps, through the contact and via chain."""
    pairs = list(zip(("ptap",) + CHAIN[:-1], CHAIN))
    net = {"ptap": seed}
    net.update({layer: db.Region() for layer in CHAIN})
    while True:
        before = sum(region.count() for region in net.values())
        for lower, upper in pairs:
            net[upper] = _merged(net[upper] + shapes[upper].interacting(net[lower]))
        for lower, upper in reversed(pairs):
            net[lower] = _merged(net[lower] + shapes[lower].interacting(net[upper]))
        if sum(region.count() for region in net.values()) == before:
            return net["ptap"]


def _substrate_wells(shapes, pwells):
    """p-wells ringed by nwell whose own p-taps metal joins to p-taps outside the ring.

    Such a ring is a guard ring around a device on the substrate, and its p-well is the
    substrate, so its nFETs are not bulk-driven.
    """
    ptap = shapes["ptap"]
    tied = db.Region()
    for well in pwells.each():
        region = db.Region(well)
        inside = ptap.inside(region)
        if inside.is_empty():
            continue
        if not (_tied(shapes, inside) - region).is_empty():
            tied.insert(well)
    return tied


def check_wells(name, shapes, dbu):
    nwell, dnwell = shapes["nwell"], shapes["dnwell"]
    gates = _merged((shapes["poly"] & shapes["diff"] & shapes["nsdm"]) - nwell)
    shapes["ptap"] = _merged((shapes["tap"] & shapes["psdm"]) - nwell - dnwell)
    pwells = nwell.holes() - dnwell
    pwells = _merged(pwells - _substrate_wells(shapes, pwells))
    driven = gates.overlapping(dnwell + pwells)
    found = []

    # BULK-DRIVEN GATES
    stray = driven.not_inside(dnwell)
    for well in _merged(dnwell + pwells).each():
        here = stray.overlapping(db.Region(well))
        if not here.is_empty():
            found.append(Violation(name, "dnw", f"{_plural(here.count(), 'bulk-driven NMOS gate')} "
                                   "not inside deep n-well", _centre(_lowest(here), dbu)))

    # GUARD RINGS
    ptap = shapes["ptap"]
    holes = _holes(ptap)
    for deep in dnwell.each():
        deep_region = db.Region(deep)
        if driven.overlapping(deep_region).is_empty():
            continue
        well = _merged(deep_region + nwell.overlapping(deep_region))
        box = well.bbox()
        if any(box.inside(hole.bbox()) and (well - db.Region(hole)).is_empty() for hole in holes):
            continue
        place, detail = _ring_fault(ptap, well, dbu)
        reason = f"deep n-well not inside a closed p-tap ring ({detail})"
        found.append(Violation(name, "guard_ring", reason, place))
    return found


# MIM DUMMY RING
def _facing_gap(one, other):
    """Gap between two boxes whose projections overlap on one axis, or None."""
    ax0, ay0, ax1, ay1 = one
    bx0, by0, bx1, by1 = other
    if min(ax1, bx1) > max(ax0, bx0):
        gap = max(by0 - ay1, ay0 - by1)
    elif min(ay1, by1) > max(ay0, by0):
        gap = max(bx0 - ax1, ax0 - bx1)
    else:
        return None
    return gap if gap > 0 else None


def _corners(box):
    return box.left, box.bottom, box.right, box.top


def _least_gap(units, others):
    gaps = [gap for unit in units for other in others if other != unit
            for gap in [_facing_gap(unit, other)] if gap is not None]
    return min(gaps, default=None)


def _sides(box, spacing):
    """Each side of a box, the space out to spacing past it and a one-step band just beyond."""
    x0, y0, x1, y1 = box
    s = spacing
    return [
        ("bottom", db.Box(x0, y0 - s, x1, y0), db.Box(x0, y0 - s - 1, x1, y0 - s)),
        ("top", db.Box(x0, y1, x1, y1 + s), db.Box(x0, y1 + s, x1, y1 + s + 1)),
        ("left", db.Box(x0 - s, y0, x0, y1), db.Box(x0 - s - 1, y0, x0 - s, y1)),
        ("right", db.Box(x1, y0, x1 + s, y1), db.Box(x1 + s, y0, x1 + s + 1, y1)),
    ]


def _on_side(box, side, piece, dbu):
    """The point of a side level with the middle of a piece found beside it."""
    x0, y0, x1, y1 = box
    middle = piece.center()
    x = {"left": x0, "right": x1}.get(side, middle.x)
    y = {"bottom": y0, "top": y1}.get(side, middle.y)
    return (x * dbu, y * dbu)


def check_mim(name, shapes, dbu):
    capm, plates, via3, met4 = shapes["capm"], shapes["met3"], shapes["via3"], shapes["met4"]
    found = []
    for shape in capm.not_inside(plates).each():
        place = _centre(shape.bbox(), dbu)
        found.append(Violation(name, "mim_plate", "capm not inside a met3 bottom plate", place))
    for shape in capm.each():
        if not shape.is_box():
            found.append(Violation(name, "mim_shape", "capm is not a rectangle", _centre(shape.bbox(), dbu)))
    off_capm = via3.not_overlapping(capm)

    for plate in plates.each():
        plate_region = db.Region(plate)
        group = capm.inside(plate_region)
        if group.is_empty():
            continue

        # DUMMIES AND UNITS
        tied_tops = met4.overlapping(off_capm.inside(plate_region))
        dummies = group.overlapping(via3.overlapping(group).overlapping(tied_tops))
        dummy_boxes = {_corners(polygon.bbox()) for polygon in dummies.each()}
        boxes = [_corners(polygon.bbox()) for polygon in group.each() if polygon.is_box()]
        units = [box for box in boxes if box not in dummy_boxes]
        # Units set the spacing. Only an array without two facing units takes it from a dummy.
        spacing = _least_gap(units, units) or _least_gap(units, boxes)

        # UNIT SIDES
        for unit in units:
            if spacing is None:
                centre = ((unit[0] + unit[2]) / 2 * dbu, (unit[1] + unit[3]) / 2 * dbu)
                found.append(Violation(name, "mim_dummy", "untied capm has no unit or tied dummy beside it", centre))
                continue
            distance = f"{spacing * dbu:g} um"
            for side, space, band in _sides(unit, spacing):
                crowded = group & db.Region(space)
                bare = db.Region(band) - group
                if not crowded.is_empty():
                    reason = f"capm nearer to the {side} side of an untied capm than the array's {distance} spacing"
                    found.append(Violation(name, "mim_dummy", reason, _on_side(unit, side, _lowest(crowded), dbu)))
                elif not bare.is_empty():
                    reason = f"{side} side of an untied capm faces no unit or tied dummy at {distance}"
                    found.append(Violation(name, "mim_dummy", reason, _on_side(unit, side, _lowest(bare), dbu)))
    return found


# FILES
def check(path):
    """Return the violations of every top cell of a GDS file, an unreadable file being one."""
    path = Path(path)
    if not path.exists():
        return [Violation(str(path), "file", "no such GDS file")]
    if not path.is_file():
        return [Violation(str(path), "file", "not a GDS file")]
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        return [Violation(str(path), "file", "not a GDS stream (it does not begin with a HEADER record)")]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        return [Violation(str(path), "file", f"cannot read GDS ({message})")]
    tops = layout.top_cells()
    if not tops:
        return [Violation(str(path), "file", "no top cell")]

    found = []
    for top in tops:
        if top.bbox().empty():
            found.append(Violation(top.name, "empty", "top cell holds no shapes"))
            continue
        shapes = _layers(layout, top)
        found += check_wells(top.name, shapes, layout.dbu)
        found += check_mim(top.name, shapes, layout.dbu)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dromo.rules")
    parser.add_argument("files", nargs="*", help="GDS files, every top cell checked flattened")
    args = parser.parse_args(argv)
    if not args.files:
        print("rules: no GDS file given")
        print("rules: FAIL, 0 files")
        return 1

    total = 0
    for path in args.files:
        try:
            found = check(path)
        except Exception as error:  # a crash must not end the run without a verdict
            found = [Violation(str(path), "file", f"check stopped on {type(error).__name__}: {error}")]
        for violation in found:
            print(violation)
        total += len(found)
    files = _plural(len(args.files), "file")
    if total:
        print(f"rules: FAIL, {_plural(total, 'violation')} in {files}")
        return 1
    print(f"rules: PASS, {files}, 0 violations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
