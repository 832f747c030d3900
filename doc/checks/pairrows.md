# Pair row check

`make pairrows` reads the finger rows of every listed `hx::nmos_pair` and
`hx::pmos_pair` cell from the layout as built and compares them with the
rows that the cell's listed parameters give. It runs `checks/pairrows.tcl`
in Magic with the kit's magicrc and builds nothing itself, so a cell that
is not built fails.

## 1. Method

Magic reads `build/gds/CELL.gds` and extracts the cell into
`build/pairrows/ext/`, as the mirror centroid check does. Every device line
of the .ext file must be a finger of the pair's model (`sg13_hv_nmos` or
`sg13_hv_pmos`). The side of a finger is set by its gate, and its two
terminals must agree with that side, as listed below.

| gate | side | terminals |
|---|---|---|
| `G1` | A (XMA) | `D1` and `S` |
| `G2` | B (XMB) | `D2` and `S` |
| bulk (`VSUB` or `VNW`) | dummy | any |

The fingers are grouped into rows by their y, bottom up, and ordered by x
within a row. Magic does not list a finger's terminals in left to right
order, so the nets of the diffusion columns are worked out from the
neighbours. Neighbouring fingers at the row's least gate step that have a
net in common share the column between them, and a finger's other terminal gives
its far column. The end columns of a row are the outer columns of its
first and last active fingers. The dummy drains of a row are its dummies'
terminal nets other than the bulk.

Each side's centroid is the mean of its finger centres (the gate's centre
in x and in y), taken from the centre of all active fingers of the cell.

## 2. Comparison

A cell passes when every figure below holds. The row unit is A B B A in
the bottom row and B A A B in the row above it.

| figure | wanted |
|---|---|
| rows | `rows` |
| A and B fingers in each row | `nf / rows` each |
| dummies in each row | `2 ndummy` |
| pattern of each row | `ndummy` dummies, the row's unit `nf / rows / 2` times, `ndummy` dummies |
| end columns | `D1 D1` in the bottom row, `D2 D2` in the top row |
| dummy drains | `D1` in the bottom row, `D2` in the top row |
| A centroid less B centroid | at most 1 nm in x and in y |

The pattern is compared only when the counts of its row agree, and the
fingers of each side in all rows are counted only when the number of rows
differs.

## 3. Output

The check prints one line a cell and a summary line, and writes them to
`build/pairrows/check.txt`. When every cell passes, it writes the report
`build/pairrows/pair_rows.md`, and it exits 1 otherwise. The forms of the
lines are listed below.

| line | meaning |
|---|---|
| `CELL: row 0 PATTERN (...), ..., centroids A (x, y) B (x, y) um: as listed` | the cell passes |
| `CELL: ...: differs: ITEM (WANTED wanted), ...` | the figures named differ from the listed ones |
| `CELL: ...: A's centroid D um left of B's` | a centroid difference, also `right of`, `below`, `above` |
| `CELL: no GDS PATH (is the cell built?)` | the cell is not built |
| `CELL: GDS PATH has no cell CELL (it has: ...)` | the GDS holds other cells only |
| `CELL: EXT: line N: ...` | a line of the extraction does not parse |
| `CELL: EXT: finger at (x, y) um has gate ...` | a finger of neither side nor a dummy |
| `pairrows: N pairs, M failed (LIST)` | the summary |

In a pattern, `A` and `B` are fingers of the two sides and `d` is a dummy,
from left to right. HX_LIST and HX_BUILD choose another cell list and build
folder.

## 4. Limits

The check reads one flat cell. A cell with subcells fails. It reads the
finger pattern, the nets and the finger positions of the extraction only.
A fault that keeps the pattern and nets and moves both sides alike, such as
a wrong spacing between the rows, passes. The 1 nm limit is a fifth of the
5 nm layout grid.
