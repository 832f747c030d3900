# LU.b and wide-line spacing: the rule script

Signoff's drc runs the kit's whole KLayout deck and gives each cell a pass or
a fail. `checks/rules.py` measures two of the deck's rules again, on every
listed cell, and prints the figure and the margin, so that a designer can
see how close a layout runs to each rule. It is KLayout Python run with
`$PYTHON_EXE`, because Tcl has no geometry engine over GDS. `make rules`
runs it on every cell of `cells/primitives.tcl`, and `checks/rules.tcl`
judges the lines and writes the margin table, `doc/primitives/rules.md`.

## 1. Rules

The rules and their limits are read from the kit's
`sg13g2_tech_default.json`, and the layer numbers from the kit's
`sg13g2.lyp`, by layer name. They are listed below as the deck names
them.

| rule | figure | limit | width over which a line is wide | parallel run over which a space counts |
|---|---|---|---|---|
| LU.b | largest distance from a point of N+ Activ in p-well to the nearest tie (pSD Activ in p-well) | ≤ 20 um | | |
| M1.e | smallest space beside a wide Metal1 line | ≥ 0.22 um | 0.3 um | 1 um |
| M1.f | the same | ≥ 0.6 um | 10 um | 10 um |
| M2.e to M5.e (Mn.e) | smallest space beside a wide Metal2 to Metal5 line | ≥ 0.24 um | 0.39 um | 1 um |
| M2.f to M5.f (Mn.f) | the same | ≥ 0.6 um | 10 um | 10 um |
| TM2.bR | smallest space beside a wide TopMetal2 line, inductor (IND) areas left out of the wide line | ≥ 5 um | 5 um | 50 um |

## 2. Method

The layers are derived as in the deck. P-well is the cell's extent less
PWell.block, NWell and the edge of DigiSub. N+ Activ is Activ under neither
pSD nor nSD.block, and a tie is Activ under pSD, each within p-well.

LU.b is measured as its text reads, from any point of the N+ area. The
ties are cut into trapezoids, and each is grown by a regular polygon whose
corners lie on a circle, so a grown tie never reaches further than the
true distance. The least growth at which the grown ties cover every N+ area
is the figure. A 64-sided polygon brackets it by bisection, and a
4096-sided one narrows the bracket, on a grid a hundred times finer than
the layout's. The figure can therefore only err high, by at most 0.02 nm at
20 um, which is below the 1 nm to which it is printed. The place given is
the middle of the largest piece of N+ that one step less growth leaves
uncovered. The kit deck does this differently. It grows the ties by 20 um
in octagonal steps of 0.5 um and flags an N+ polygon only when no part of
it touches the grown ties. It therefore reads the N+ area's nearest point,
and at 22.5 degrees off a tie's corner its octagon reaches 8 % further
than 20 um.

A wide line is what survives shrinking the layer by half the width and
growing it back, so a line exactly at the width is not wide. The space
counted is the separation between the layer and its wide part whose
edges run in parallel for more than the run, as in the deck. KLayout's
separation check finds these spaces up to 5 um past the limit, and the
smallest is the figure. A layer with no wide line, or with no such space
within the window, has nothing to judge.

## 3. Output

`rules.py --kit KIT --top CELL GDS` prints twelve lines, one a rule in the
order LU.b, M1.e, M1.f, M2.e, M2.f to M5.f, TM2.bR, each with the fields
listed below.

| field | content |
|---|---|
| CELL | the top cell |
| RULE | the rule's name in the deck |
| FIGURE | the figure in um to 0.001, or `-` where there is none |
| LIMIT | the kit's limit in um |
| MARGIN | limit less figure for LU.b, figure less limit for the others, or `-` |
| VERDICT | `pass`, `fail` or `n/a` |
| DETAIL | `at X Y`, the worst point in the cell's um, or the reason for `n/a` or for a fail without a figure |

A figure exactly at its limit passes. A cell with N+ Activ and no tie fails
LU.b without a figure. A missing kit or kit file, a missing, unreadable or
empty GDS, and a GDS without the named cell each print one line
`rules.py: CELL: error: MESSAGE`, and nothing is measured.

The exit status is 0 when every rule passes or has nothing to judge, 1 on
any fail, and 2 when the check cannot run. `make rules` keeps each cell's
lines in `build/rules/CELL.rules` and its exit status in
`build/rules/CELL.rc`. `checks/rules.tcl` then fails on a missing file, an
exit status of 2, a line it cannot parse, a margin or verdict that does not
follow from the figure and the limit, an exit status that disagrees with
the lines, and any fail.

## 4. Tests and the kit deck

The script's test cells are drawn by `tests/cases/rules/make_cases.py` as
plain boxes: a tie of Activ under pSD with N+ Activ areas at set distances,
and pairs of a wide and a narrow line on Metal1, Metal2 and TopMetal2 at
set spaces and runs. Each cell's figure follows from its drawing by hand,
and `tests/rulecheck.test` compares the script's figure, verdict and place
with it. The cases lie just past and just within each limit (LU.b 19.9 and
20.1 um, M1.e 0.21 and 0.23 um, M1.f and M2.f 0.59 and 0.61 um, M2.e 0.23
and 0.25 um, TM2.bR 4.99 and 5.01 um), just either side of each width and
run threshold, and on a diagonal from a tie's corner. Two N+ areas or two
wide pairs are drawn in both orders. The same file feeds the script a
missing, empty, unreadable and cell-less GDS, a GDS without the named cell
and the made-up kit name nokit. `tests/rulereport.test` does the same for
`checks/rules.tcl` with lines written by the test and with the lines of
four cells of a real run (`tests/cases/rules/report/`).

`make rules-kit` runs signoff's drc, which is the kit deck with its
recommended rules (TM2.bR among them), on the same cells, and
`tests/rulekit.test` asks of each cell that the rules the script fails are
exactly the rules the deck flags. They agree on 28 of the 30 cells. The two
cases below stand in `signoff/pending` as listed misses, because the deck
judges LU.b from an N+ area's nearest point.

| cell | drawn | rules.py | kit deck |
|---|---|---|---|
| lu_20_1 | N+ area 0.3 um wide, its far edge 20.1 um from the tie | LU.b fails, 20.100 um | nothing flagged (near edge at 19.8 um) |
| lu_oct_21 | N+ square of 0.4 um, its near corner 21.005 um off the tie's corner at 22.5 degrees | LU.b fails, 21.528 um | nothing flagged (inside the grown octagon) |

## 5. Listed cells

The margins of every listed cell are tabled in `doc/primitives/rules.md`,
from `make rules` at commit 45a435b. Every cell passes. Two figures stand
out, as listed below.

| cell | rule | figure | note |
|---|---|---|---|
| ring_sub_l | LU.b | 20.000 um, margin 0.000 | The N+ row lies across the middle of a ring whose tie sides are 40 um apart (inner_h 40), so its centre line is exactly at the limit. `tests/rulecheck.test` checks this figure against that hand count. The kit deck passes the cell, whose row comes within about 10.4 um of the tie at its nearest point. |
| npn_s, npn_m, npn_l | M2.e | 0.350 um, margin 0.110 | the least wide-line margin of any cell |

No cell holds Metal5 or TopMetal2, and the rppd arrays, the large mirror,
the large pairs, the two-row pairs and the large rings have nothing within
5 um of a wide line.
