# ============================================================================
# rules.py
# LU.b and wide-line spacing margins of one cell
# ============================================================================
#   $PYTHON_EXE checks/rules.py [--kit NAME] [--pdk-root DIR] --top CELL GDS
# One line a rule:  CELL RULE FIGURE LIMIT MARGIN VERDICT DETAIL
# Exit 0 when every rule passes or has nothing to judge, 1 on a fail, 2 when
# the check cannot run.

import argparse
import json
import math
import os
import re
import sys

import klayout.db as db
import numpy as np


class CheckError(Exception):
    pass


# ---- Kit -------------------------------------------------------------------

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
    "ind": "IND.drawing",
}

# rule, layer, layer's name in lines, kit keys of limit, width and run
WIDE_RULES = [
    ("M1.e", "metal1", "Metal1", "M1_e", "M1_e_w", "M1_e_cr"),
    ("M1.f", "metal1", "Metal1", "M1_f", "M1_f_w", "M1_f_cr"),
    ("M2.e", "metal2", "Metal2", "Mn_e", "Mn_e_w", "Mn_e_cr"),
    ("M2.f", "metal2", "Metal2", "Mn_f", "Mn_f_w", "Mn_f_cr"),
    ("M3.e", "metal3", "Metal3", "Mn_e", "Mn_e_w", "Mn_e_cr"),
    ("M3.f", "metal3", "Metal3", "Mn_f", "Mn_f_w", "Mn_f_cr"),
    ("M4.e", "metal4", "Metal4", "Mn_e", "Mn_e_w", "Mn_e_cr"),
    ("M4.f", "metal4", "Metal4", "Mn_f", "Mn_f_w", "Mn_f_cr"),
    ("M5.e", "metal5", "Metal5", "Mn_e", "Mn_e_w", "Mn_e_cr"),
    ("M5.f", "metal5", "Metal5", "Mn_f", "Mn_f_w", "Mn_f_cr"),
    ("TM2.bR", "topmetal2", "TopMetal2", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
]

# Shapes farther than this beyond a rule's limit are not looked for.
SEARCH_UM = 5.0

# LU.b grows the ties by polygons whose corners lie on a circle, so a grown
# tie never reaches past the true distance and the figure can only err
# high: by 1 - cos(pi / sides), 0.006 nm at 20 um with the fine polygon.
# The coarse one brackets the figure first, because each step of the fine
# one costs far more.
COARSE_SIDES = 64
FINE_SIDES   = 4096

# LU.b bisects on a grid this many times finer than the layout's.
FINE_GRID = 100


def kit_paths(pdk_root, kit):
    tech = os.path.join(pdk_root, kit, "libs.tech", "klayout", "tech")
    if not os.path.isdir(tech):
        raise CheckError("no kit '%s' under %s (%s is missing)" % (kit, pdk_root, tech))
    lyp = os.path.join(tech, "sg13g2.lyp")
    rules = os.path.join(tech, "drc", "rule_decks", "sg13g2_tech_default.json")
    for path in (lyp, rules):
        if not os.path.isfile(path):
            raise CheckError("kit '%s' has no %s" % (kit, path))
    return lyp, rules


def kit_layers(lyp):
    with open(lyp) as f:
        text = f.read()
    found = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        m = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if m:
            found.setdefault(name, (int(m.group(1)), int(m.group(2))))
    layers = {}
    for key, name in LAYERS.items():
        if name not in found:
            raise CheckError("%s names no layer %s" % (lyp, name))
        layers[key] = found[name]
    return layers


def kit_rules(path):
    with open(path) as f:
        try:
            table = json.load(f)["drc_rules"]
        except (ValueError, KeyError) as e:
            raise CheckError("%s: no drc_rules table (%s)" % (path, e))
    keys = ["LU_b"] + [k for r in WIDE_RULES for k in r[3:]]
    values = {}
    for key in keys:
        value = table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise CheckError("%s: rule %s is %r, not a positive number" % (path, key, value))
        values[key] = float(value)
    return values


# ---- Layout ----------------------------------------------------------------

def read_cell(gds, top):
    if not os.path.isfile(gds):
        raise CheckError("no GDS %s" % gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        raise CheckError("cannot read %s: %s" % (gds, str(e).splitlines()[0]))
    if layout.cells() == 0:
        raise CheckError("%s holds no cell" % gds)
    if not layout.has_cell(top):
        names = sorted(layout.cell(index).name for index in layout.each_top_cell())
        raise CheckError("%s has no cell %s (top cells: %s)" % (gds, top, " ".join(names)))
    cell = layout.cell(top)
    if cell.bbox().empty():
        raise CheckError("cell %s of %s holds no shapes" % (top, gds))
    return layout, cell


# Every layer of LAYERS, merged, read once
def read_layers(layout, cell, layers):
    shapes = {}
    for key, layer in layers.items():
        index = layout.find_layer(*layer)
        shapes[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[key].merge()
    return shapes


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def fmt(value):
    return "%.3f" % value


def line(cell, rule, figure, limit, margin, verdict, detail):
    return "%s %s %s %s %s %s %s" % (cell, rule, figure, fmt(limit), margin, verdict, detail)


# ---- LU.b ------------------------------------------------------------------

# The deck's own derivations: pwell is the cell's extent less PWell.block,
# NWell and the edge of DigiSub; an N+ area is Activ under neither pSD nor
# nSD.block, a tie is Activ under pSD, each inside pwell.
def latchup_regions(cell, shapes):
    extent = db.Region(cell.bbox())
    digisub = shapes["digisub"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - shapes["pwell_block"] - shapes["nwell"] - digisub_gap
    activ = shapes["activ"]
    psd = shapes["psd"]
    nplus = (activ - (psd + shapes["nsd_block"])) & pwell
    ptap = (activ & psd) & pwell
    return nplus, ptap


def circle(radius, sides):
    angles = 2 * np.pi * np.arange(sides) / sides
    return np.round(radius * np.stack([np.cos(angles), np.sin(angles)], axis=1)).astype(np.int64)


# Each tie trapezoid grown by the circle, as the convex Minkowski sum:
# every corner of the circle whose direction lies in a trapezoid corner's
# cone of outward normals is moved to that corner, both neighbours taking
# a direction along an edge normal, and the points are put in order around
# the trapezoid's centre. KLayout's own sum took ten times as long here, and
# grew a polygon with holes to a box at its outer corners.
def grow(pieces, reach, sides):
    grown = db.Region()
    offsets = circle(reach, sides)
    for corners, normals in pieces:
        points = []
        for i in range(len(corners)):
            before = normals[i - 1]
            after = normals[i]
            inside = (before[0] * offsets[:, 1] - before[1] * offsets[:, 0] >= 0) & \
                     (offsets[:, 0] * after[1] - offsets[:, 1] * after[0] >= 0)
            points.append(corners[i] + offsets[inside])
        points = np.concatenate(points)
        centre = corners.mean(axis=0)
        points = points[np.argsort(np.arctan2(points[:, 1] - centre[1], points[:, 0] - centre[0]))]
        grown.insert(db.SimplePolygon([db.Point(int(x), int(y)) for x, y in points]))
    grown.merge()
    return grown


# Corners of a trapezoid counterclockwise, without repeats, and the outward
# normal of the edge from each corner to the next
def convex_piece(polygon):
    corners = [(p.x, p.y) for p in polygon.each_point_hull()]
    area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]))
    if area < 0:
        corners.reverse()
    kept = [c for c, n in zip(corners, corners[1:] + corners[:1]) if c != n]
    corners = np.array(kept, dtype=np.int64)
    edges = np.roll(corners, -1, axis=0) - corners
    normals = np.stack([edges[:, 1], -edges[:, 0]], axis=1)
    return corners, normals


def covered(nplus, pieces, reach, sides):
    return (nplus - grow(pieces, reach, sides)).is_empty()


# Least reach in (low, high] at which the grown ties cover all N+, where
# low does not and high does
def bisect(nplus, pieces, low, high, sides):
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, pieces, middle, sides):
            high = middle
        else:
            low = middle
    return low, high


# The largest distance from a point of N+ to the nearest tie is the least
# reach at which the grown ties cover every N+ area. The coarse polygon
# brackets it: covered at high, so the distance is at most high, and not
# covered at low, so it is over low cos(pi / 64). The fine polygon then
# bisects that bracket. The worst point is the middle of the largest piece
# that one step less leaves uncovered. Both come back in database units.
def farthest(nplus, ptap):
    fine = db.ICplxTrans(float(FINE_GRID))
    nplus = nplus.transformed(fine)
    ptap = ptap.transformed(fine)
    pieces = [convex_piece(trapezoid) for trapezoid in ptap.decompose_trapezoids_to_region().each()]
    box = nplus.bbox() + ptap.bbox()
    high = int(math.ceil(math.hypot(box.width(), box.height()))) + 2
    low, high = bisect(nplus, pieces, 0, high, COARSE_SIDES)
    low = max(int(low * math.cos(math.pi / COARSE_SIDES)) - 1, 0)
    if covered(nplus, pieces, low, FINE_SIDES):
        raise CheckError("LU.b: the bracket of the coarse bisection does not hold")
    low, high = bisect(nplus, pieces, low, high, FINE_SIDES)
    left = nplus - grow(pieces, low, FINE_SIDES)
    worst = max(left.each(), key=lambda p: p.area()).bbox().center()
    return high / FINE_GRID, db.DPoint(worst.x / FINE_GRID, worst.y / FINE_GRID)


def check_latchup(layout, cell, shapes, values):
    limit = values["LU_b"]
    nplus, ptap = latchup_regions(cell, shapes)
    if nplus.is_empty():
        return line(cell.name, "LU.b", "-", limit, "-", "n/a",
                    "no N+ Activ outside an n-well")
    if ptap.is_empty():
        return line(cell.name, "LU.b", "-", limit, "-", "fail",
                    "no substrate tie (pSD Activ in p-well) for the N+ Activ at %s"
                    % point_text(layout, nplus.bbox().center()))
    reach, point = farthest(nplus, ptap)
    figure = round(um(layout, reach), 3)
    margin = limit - figure
    verdict = "pass" if figure <= limit + 1e-9 else "fail"
    return line(cell.name, "LU.b", fmt(figure), limit, fmt(margin), verdict,
                "at " + point_text(layout, point))


def point_text(layout, point):
    return "%s %s" % (fmt(um(layout, point.x)), fmt(um(layout, point.y)))


# ---- Wide-line spacing -----------------------------------------------------

# As in the deck: the wide part of a layer is what survives shrinking and
# regrowing by half the width (strictly wider lines), and a space counts
# where the edges' parallel run is over the rule's run. The smallest such
# space is looked for up to SEARCH_UM past the limit.
def check_wide(layout, cell, shapes, values, spec):
    rule, key, name, limit_key, width_key, run_key = spec
    limit = values[limit_key]
    width = values[width_key]
    run = values[run_key]
    metal = shapes[key]
    lines = metal
    if key == "topmetal2":
        lines = metal - shapes["ind"]
    half = dbu(layout, width / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return line(cell.name, rule, "-", limit, "-", "n/a",
                    "no %s line wider than %g um" % (name, width))
    search = limit + SEARCH_UM
    pairs = metal.separation_check(wide, dbu(layout, search), False, db.Region.Euclidian,
                                   None, dbu(layout, run) + 1, None)
    if pairs.is_empty():
        return line(cell.name, rule, "-", limit, "-", "n/a",
                    "no %s shape within %g um beside a line wider than %g um over a run above %g um"
                    % (name, search, width, run))
    least = min(p.distance() for p in pairs.each())
    figure = round(um(layout, least), 3)
    margin = figure - limit
    verdict = "pass" if figure >= limit - 1e-9 else "fail"
    return line(cell.name, rule, fmt(figure), limit, fmt(margin), verdict,
                "at " + point_text(layout, closest(metal, wide, least, run, layout)))


# The pairs of the search window hold whole stretches of edge. Checked
# again one unit past the least space, they shrink to where it occurs.
def closest(metal, wide, least, run, layout):
    pairs = metal.separation_check(wide, least + 1, False, db.Region.Euclidian,
                                   None, dbu(layout, run) + 1, None)
    boxes = sorted((p.bbox() for p in pairs.each() if p.distance() == least),
                   key=lambda b: (b.left, b.bottom))
    return boxes[0].center()


# ---- Main ------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--top", required=True)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        if not args.pdk_root:
            raise CheckError("no PDK_ROOT (environment or --pdk-root)")
        lyp, rule_file = kit_paths(args.pdk_root, args.kit)
        layers = kit_layers(lyp)
        values = kit_rules(rule_file)
        layout, cell = read_cell(args.gds, args.top)
        shapes = read_layers(layout, cell, layers)
        out = [check_latchup(layout, cell, shapes, values)]
        out += [check_wide(layout, cell, shapes, values, spec) for spec in WIDE_RULES]
    except CheckError as e:
        print("rules.py: %s: error: %s" % (args.top, e))
        return 2
    for text in out:
        print(text)
    return 1 if any(text.split()[5] == "fail" for text in out) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
