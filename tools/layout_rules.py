#!/usr/bin/env python3
"""Latch-up ties and wide-line space"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
LOWER_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]

TIE_REACH_UM = 20.0
DISK_VERTICES = 256

# rule, layers, line wider than, run longer than, least space (um)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", LOWER_METALS, 0.39, 1.0, 0.24),
    ("Mn.f", LOWER_METALS, 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")
    top = layout.cell(top_name) if layout.has_cell(top_name) else None
    if top is None:
        raise CheckError(f"{path} has no cell {top_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def disk(radius):
    # Round the vertices toward the centre. The disk then lies inside the true circle, so no
    # violation is missed, and N+ up to 3 nm inside the reach off the axes can be flagged.
    points = []
    for k in range(DISK_VERTICES):
        angle = 2 * math.pi * k / DISK_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_ties(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise CheckError("no Activ shapes")

    # split active into N+ and P+ outside the wells
    nwell = region(layout, top, NWELL)
    p_implant = region(layout, top, PSD)
    n_outside = (activ - p_implant - region(layout, top, NSD_BLOCK)) - nwell
    ties = (activ & p_implant) - nwell
    if n_outside.is_empty():
        raise CheckError("no N+ Activ outside NWell to measure")
    print(f"LU.b: N+ polygons outside NWell {n_outside.count()}, substrate tie polygons {ties.count()}, "
          f"reach {TIE_REACH_UM:g} um")

    # grow the ties by the reach and keep what N+ lies beyond
    reach = ties.minkowski_sum(disk(round(TIE_REACH_UM / dbu))) if not ties.is_empty() else db.Region()
    beyond = n_outside - reach
    violations = []
    for polygon in beyond.each():
        box = polygon.bbox()
        violations.append((box.center().x, box.center().y,
                           f"LU.b violation: N+ at {place(box, dbu)}, {box.width() * dbu:.3f} x "
                           f"{box.height() * dbu:.3f} um of it beyond {TIE_REACH_UM:g} um of any tie"))
    return violations


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def check_wide_space(layout, metal, name, width_um, run_um, space_um):
    dbu = layout.dbu
    half_width = round(width_um / dbu) // 2
    space = round(space_um / dbu)
    shortest_run = round(run_um / dbu) + 1

    # keep the parts of lines wider than the limit
    wide = metal.sized(-half_width).sized(half_width) & metal
    if wide.is_empty():
        return 0, []

    # measure the space from the wide parts to every shape
    # The wide parts overlap the metal they came from and would shield every neighbour, so
    # shielding is off; two wide lines facing each other then report the same gap twice.
    pairs = wide.separation_check(metal, space, False, db.Metrics.Projection, None,
                                  shortest_run, None, False)
    seen = set()
    violations = []
    for pair in pairs.each():
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        if key in seen:
            continue
        seen.add(key)
        box = pair.bbox()
        run = min(pair.first.length(), pair.second.length())
        violations.append((box.center().x, box.center().y,
                           f"{name} space {pair.distance() * dbu:.3f} um < {space_um:g} um "
                           f"over {run * dbu:.3f} um at {place(box, dbu)}"))
    return wide.count(), violations


def main(argv):
    if len(argv) != 3:
        print("usage: layout_rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    path, top_name = argv[1], argv[2]
    try:
        layout, top = load(path, top_name)
    except CheckError as error:
        print(f"layout_rules: {error}")
        print("LU.b: not run")
        print("wide-line space: not run")
        return 2
    print(f"layout_rules: {path}, top cell {top_name}, dbu {layout.dbu:g} um")

    totals = {}
    not_run = []

    # latch-up ties
    try:
        violations = check_ties(layout, top)
        for _, _, line in sorted(violations):
            print(line)
        totals["LU.b"] = len(violations)
    except CheckError as error:
        print(f"LU.b: cannot run, {error}")
        not_run.append("LU.b")

    # wide-line space on each metal
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}
    present = [name for name, shapes in metals.items() if not shapes.is_empty()]
    if not present:
        print(f"wide-line space: cannot run, none of {', '.join(METALS)} is drawn")
        not_run.append("wide-line space")
    else:
        print(f"wide-line space: {', '.join(present)} drawn")
        for rule, names, width_um, run_um, space_um in WIDE_RULES:
            found = []
            if not set(names) & set(present):
                print(f"{rule}: {', '.join(names)} not drawn")
            for name in names:
                if name not in present:
                    continue
                wide_count, violations = check_wide_space(layout, metals[name], name, width_um, run_um, space_um)
                print(f"{rule}: {name}, {wide_count} parts wider than {width_um:g} um, "
                      f"space {space_um:g} um over runs above {run_um:g} um")
                found += violations
            for _, _, line in sorted(found):
                print(f"{rule} violation: {line}")
            totals[rule] = len(found)

    # summary
    for rule in not_run:
        print(f"{rule}: not run")
    for rule, count in totals.items():
        print(f"{rule}: {count} violations")
    if not_run:
        return 2
    return 1 if any(totals.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
