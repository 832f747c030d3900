# ============================================================================
# make_cases.py
# Test cells for checks/rules.py and the kit deck
# ============================================================================

# Run as:
#   $PYTHON_EXE tests/cases/rules/make_cases.py OUTDIR
# Writes OUTDIR/CASE.gds, one top cell CASE at dbu 0.001, for every case.

import os
import sys

import klayout.db as db

DBU = 0.001

# Layers of sg13g2.lyp
LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "TopMetal2": (134, 0),
}


class CaseError(Exception):
    pass


# ---- LU.b ------------------------------------------------------------------

# The tie is Activ 1.0 x 2.0 at the origin. Every N+ area is Activ alone,
# 0.3 wide and 1.0 tall, level with the tie, so that its distance to the
# tie is along x.
TIE       = (0.0, 0.0, 1.0, 2.0)
TIE_PSD   = 0.2
NPLUS_W   = 0.3
NPLUS_Y   = (0.5, 1.5)
NWELL_ENC = 0.5
DIAG_SIDE = 0.4


def tie():
    x1, y1, x2, y2 = TIE
    return [("Activ", TIE),
            ("pSD", (x1 - TIE_PSD, y1 - TIE_PSD, x2 + TIE_PSD, y2 + TIE_PSD))]


# N+ areas placed by the distance of their far or near edge from the tie
def far_right(far):
    x2 = TIE[2] + far
    return [("Activ", (x2 - NPLUS_W, NPLUS_Y[0], x2, NPLUS_Y[1]))]


def far_left(far):
    x1 = TIE[0] - far
    return [("Activ", (x1, NPLUS_Y[0], x1 + NPLUS_W, NPLUS_Y[1]))]


def near_right(near):
    x1 = TIE[2] + near
    return [("Activ", (x1, NPLUS_Y[0], x1 + NPLUS_W, NPLUS_Y[1]))]


# A 0.4 um square N+ area off the tie's upper right corner, placed by one
# of its own corners at (dx, dy) from there: its far corner for "far", its
# near corner for "near"
def off_corner(dx, dy, corner):
    x, y = TIE[2] + dx, TIE[3] + dy
    if corner == "far":
        x, y = x - DIAG_SIDE, y - DIAG_SIDE
    return [("Activ", (round(x, 3), round(y, 3), round(x + DIAG_SIDE, 3), round(y + DIAG_SIDE, 3)))]


def in_nwell(shapes):
    wells = []
    for _, (x1, y1, x2, y2) in shapes:
        wells.append(("NWell", (x1 - NWELL_ENC, y1 - NWELL_ENC, x2 + NWELL_ENC, y2 + NWELL_ENC)))
    return shapes + wells


# ---- Wide-line spacing -----------------------------------------------------

# A wide line from x0 and a narrow one to its right at the given space, both
# running in y from 0. A shorter narrow line starts at y = start.
def pair(layer, wide, length, narrow, space, narrow_length=None, start=0.0, x0=0.0):
    if narrow_length is None:
        narrow_length = length
    x1 = x0 + wide + space
    return [(layer, (x0, 0.0, x0 + wide, length)),
            (layer, (x1, start, x1 + narrow, start + narrow_length))]


def m1e(space, wide=0.5, **keys):
    return pair("Metal1", wide, 5.0, 0.16, space, **keys)


def m1f(space):
    return pair("Metal1", 10.5, 12.0, 0.2, space)


def m2e(space, **keys):
    return pair("Metal2", 0.5, 5.0, 0.2, space, **keys)


def m2f(space):
    return pair("Metal2", 10.5, 12.0, 0.2, space)


def tm2(space, **keys):
    return pair("TopMetal2", 5.5, 60.0, 2.0, space, **keys)


# Two pairs, the first drawn at x 0 and the second at x apart, or the other
# way round in drawing order with the same places
def two(make, first, second, apart, swap):
    shapes = [make(first), make(second, x0=apart)]
    return sum(reversed(shapes) if swap else shapes, [])


# ---- Cases -----------------------------------------------------------------

CASES = {
    "lu_19_9":      tie() + far_right(19.9),
    "lu_20_1":      tie() + far_right(20.1),
    "lu_gap_20_1":  tie() + near_right(20.1),
    "lu_two_ab":    tie() + far_right(15.0) + far_left(21.0),
    "lu_two_ba":    tie() + far_left(21.0) + far_right(15.0),
    "lu_nwell":     tie() + in_nwell(near_right(30.0)),
    # far corner 12, 16 from the tie's corner: 20.000 um on a 3-4-5 diagonal
    "lu_diag_20":   tie() + off_corner(12.0, 16.0, "far"),
    # near corner 21.005 um from the tie's corner at 22.5 degrees
    "lu_oct_21":    tie() + off_corner(19.405, 8.04, "near"),

    "m1e_0_21":     m1e(0.21),
    "m1e_0_23":     m1e(0.23),
    "m1e_run_0_99": m1e(0.19, narrow_length=0.99, start=2.0),
    "m1e_run_1_01": m1e(0.19, narrow_length=1.01, start=2.0),
    "m1e_w_0_30":   m1e(0.19, wide=0.30),
    "m1e_w_0_31":   m1e(0.19, wide=0.31),
    "m1e_two_ab":   two(m1e, 0.25, 0.23, 20.0, False),
    "m1e_two_ba":   two(m1e, 0.25, 0.23, 20.0, True),
    "m1f_0_59":     m1f(0.59),
    "m1f_0_61":     m1f(0.61),

    "m2e_0_23":     m2e(0.23),
    "m2e_0_25":     m2e(0.25),
    "m2e_run_0_99": m2e(0.22, narrow_length=0.99, start=2.0),
    "m2e_two_ab":   two(m2e, 0.27, 0.25, 20.0, False),
    "m2e_two_ba":   two(m2e, 0.27, 0.25, 20.0, True),
    "m2f_0_59":     m2f(0.59),
    "m2f_0_61":     m2f(0.61),

    "tm2_4_99":     tm2(4.99),
    "tm2_5_01":     tm2(5.01),
    "tm2_run_49_9": tm2(4.0, narrow_length=49.9, start=5.0),
    "tm2_two_ab":   two(tm2, 5.5, 5.2, 40.0, False),
    "tm2_two_ba":   two(tm2, 5.5, 5.2, 40.0, True),
}


# ---- Writing ---------------------------------------------------------------

def to_dbu(value):
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9:
        raise CaseError("%g um is off the %g um grid" % (value, DBU))
    return int(units)


def write(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    for layer, corners in shapes:
        if layer not in LAYERS:
            raise CaseError("%s: no layer %s" % (name, layer))
        x1, y1, x2, y2 = map(to_dbu, corners)
        if x2 <= x1 or y2 <= y1:
            raise CaseError("%s: empty %s box %s" % (name, layer, corners))
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))
    # no timestamps, so that a rerun writes the same bytes
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    path = os.path.join(folder, name + ".gds")
    layout.write(path, options)

    # read back
    check = db.Layout()
    check.read(path)
    tops = [top.name for top in check.top_cells()]
    if tops != [name]:
        raise CaseError("%s holds top cells %s, not %s" % (path, tops, name))


def main(argv):
    if len(argv) != 1:
        sys.stderr.write("usage: make_cases.py OUTDIR\n")
        return 2
    folder = argv[0]
    try:
        os.makedirs(folder, exist_ok=True)
        for name, shapes in CASES.items():
            write(name, shapes, folder)
    except (CaseError, OSError, RuntimeError) as error:
        sys.stderr.write("make_cases.py: %s\n" % error)
        return 1
    print("make_cases.py: %d cases in %s" % (len(CASES), folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
