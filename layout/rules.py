# Own layout rules on drawn cells

import math
import os
import sys

import klayout.db as db

# kit layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0

# rule, layer, least space, width exceeded, parallel run exceeded (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 0.60, 10.0, 10.0))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

GDS_HEADER = b"\x00\x06\x00\x02"
DISK_POINTS = 360


class RuleError(Exception):
    pass


def say(text):
    print(text, flush=True)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(box, dbu):
    return (f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to "
            f"({um(box.right, dbu)}, {um(box.top, dbu)}) um")


def load(path):
    if not os.path.exists(path):
        raise RuleError(f"{path}: no such file")
    if not os.path.isfile(path):
        raise RuleError(f"{path}: not a regular file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path}: empty file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise RuleError(f"{path}: cannot read ({error.strerror})")

    # Check the header record here, because KLayout also reads OASIS, CIF, DXF and other
    # formats and could take a stray text file for one of them.
    if head != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    for cell in tops:
        if cell.bbox().empty():
            raise RuleError(f"{path}: nothing drawn in top cell {cell.name}")
    return layout, tops


def region(layout, cell, name):
    index = layout.layer(*LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    points = []
    for step in range(DISK_POINTS):
        angle = 2.0 * math.pi * step / DISK_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell):
    dbu = layout.dbu

    # derive PWell as the kit does
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    digisub = region(layout, cell, "DigiSub")
    pwell = db.Region(cell.bbox())
    pwell -= region(layout, cell, "NWell")
    pwell -= region(layout, cell, "PWell.block")
    pwell -= digisub - digisub.sized(-1)

    # split N+ and ptap
    nplus = (activ - (psd + region(layout, cell, "nSD.block"))) & pwell
    ptap = activ & psd & pwell
    if nplus.is_empty():
        return [], "no N+ Activ outside NWell"

    # Grow the ties by a disk and flag every part of N+ left outside. The kit's deck flags
    # only N+ shapes that miss the grown ties entirely, which passes the far end of a long
    # strip, and its octagons reach up to 8 % too far between the axes and the diagonals.
    reach = ptap.minkowski_sum(disk(LATCHUP_REACH / dbu)) if not ptap.is_empty() else db.Region()
    beyond = (nplus - reach).merged()
    found = []
    for polygon in beyond.each():
        found.append((polygon.bbox(), f"{place(polygon.bbox(), dbu)}, "
                      f"N+ Activ beyond {LATCHUP_REACH:g} um of every ptap"))
    note = "no ptap at all" if ptap.is_empty() else ""
    return found, note


def wide_spacing(layout, cell, layer, space, width, run):
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return [], f"no {layer}"
    wide_source = metal - region(layout, cell, "IND") if layer == "TopMetal2" else metal
    half = round(width / dbu / 2)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return [], f"no {layer} wider than {width:g} um"

    distance = round(space / dbu)
    least_run = math.floor(run / dbu + 1e-6) + 1
    metrics = db.Metrics.Euclidian

    # Check metal against its wide part as the kit does, then wide against wide. The first
    # check alone misses the gap between two wide lines, because the wide part of the
    # neighbour lies on its own metal edge and shields it.
    pairs = list(metal.separation_check(wide, distance, False, metrics, None, least_run, None).each())
    pairs += list(wide.space_check(distance, False, metrics, None, least_run, None).each())

    # merge pairs that mark the same gap
    marks = db.Region()
    for pair in pairs:
        marks.insert(pair.normalized().polygon(1))
    found = []
    for mark in marks.merged().each():
        group = [pair for pair in pairs if pair.bbox().enlarged(1, 1).overlaps(mark.bbox())]
        box = db.Box()
        for pair in group:
            box += pair.bbox()
        closest = min(pair.distance() for pair in group)
        found.append((box, f"{place(box, dbu)}, space {um(closest, dbu)} um"))
    return found, ""


def report(rule, cell_name, found, note):
    count = len(found)
    noun = "violation" if count == 1 else "violations"
    line = f"{rule} {cell_name}: {count} {noun}"
    if note:
        line += f" ({note})"
    say(line)
    for box, text in sorted(found, key=lambda item: (item[0].left, item[0].bottom)):
        say(f"    at {text}")
    return count


def check_file(path):
    say(f"rules: reading {path}")
    layout, tops = load(path)
    violations = 0
    for cell in tops:
        say(f"rules: cell {cell.name}, database unit {layout.dbu:g} um")
        found, note = latchup(layout, cell)
        violations += report("LU.b", cell.name, found, note)
        for rule, layer, space, width, run in WIDE_RULES:
            found, note = wide_spacing(layout, cell, layer, space, width, run)
            violations += report(rule, cell.name, found, note)
    return violations


def main(paths):
    if not paths:
        say("usage: rules.py CELL.gds [CELL.gds ...]")
        return 2
    violations = 0
    failed = []
    for path in paths:
        try:
            violations += check_file(path)
        except RuleError as error:
            say(f"rules: error: {error}")
            failed.append(path)
        except Exception as error:
            say(f"rules: error: {path}: {type(error).__name__}: {error}")
            failed.append(path)

    say(f"rules: files {len(paths)}, violations {violations}, not measured {len(failed)}")
    if failed:
        say("rules: FAIL, not every file was measured")
        return 2
    if violations:
        say("rules: FAIL")
        return 1
    say("rules: PASS")
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except BaseException as error:
        print(f"rules: error: {type(error).__name__}: {error}", flush=True)
        status = 2
    sys.exit(status)
