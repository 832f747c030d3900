# Guard-ring check

`make ringcheck` confirms that every guard ring of every listed cell is
closed, contacted and strapped in the layout as built. Strapped means that
metal and vias alone lead from the ring's contacts to a label of its
declared net in the top cell. It runs `checks/ringcheck.tcl` in Magic with
the kit's magicrc. The cells are those of the cell list
(`cells/primitives.tcl`, and later every block), so a cell that a generator
refused to draw is reported as missing rather than passing unseen. The
check builds nothing itself.

## 1. Inputs

Each listed cell must have the two files below, written together by
`make primitives`.

| file | contents |
|---|---|
| `build/gds/CELL.gds` | the built layout, with a top cell named CELL |
| `build/rings/CELL.rings` | one line a ring: kind, net, outer box, inner box, contact pitch |

A rings line has the following eleven fields, lengths in um on the 5 nm
grid. Lines starting with `#` are comments.

| field | meaning |
|---|---|
| `kind` | `sub` (p+ tap) or `nwell` (n+ tap) |
| `net` | the ring's net (`VSUB`, `VNW`) |
| `outer_x0 outer_y0 outer_x1 outer_y1` | the ring's outer edge |
| `inner_x0 inner_y0 inner_x1 inner_y1` | the box the ring guards |
| `contact_pitch` | the largest centre spacing of neighbouring cuts along a side, corners included, as the generator drew them |

The generator's rows of cuts keep the minimum pitch (Cnt.a + Cnt.b =
0.34 um). Each side column starts Cnt.b clear of the corner cut and is
centred in the length left, so the corner gaps lie between 0.34 and 0.51 um.
The file records the largest of them.

The net of each ring is found through the GDS text of the top cell. The
generators place the net's label on the ring's own Metal1, at the outer
edge of its left side, and a block places it on its pin.

## 2. Method

Magic reads the GDS, flattens the top cell and saves the flat copy under
`build/ringcheck/`, and the check parses its paint and labels. The flat copy
keeps only the top cell's labels (`flatten -dotoplabels`), because a label
inside a subcell is no port of the cell. Only the band between the outer
and the inner box is looked at for closure and contacts. Tap pieces inside
the inner box, such as the substrate tie that the npn13G2 PCell draws
around each unit, play no part (DR3).

Non-Manhattan pieces, such as those of the npn13G2 device, are dropped
from the flat copy. A dropped piece of tap or metal can only make a ring
fail, never pass.

The tap of a kind is every Magic type of its mask, contacts included
(`*psd,*hvpsd,*ptap,*hvptap` for `sub`, `*nsd,*hvnsd,*ntap,*hvntap` for
`nwell`). Its contacts are the types of that mask that also carry Metal1.
Metal level k is every type of `*metalk` together with `rmetalk`, for k
from 1 (Metal1) to 7 (TopMetal2), so a via type belongs to both of its
levels.

### 2.1 Closed

A ring is `closed` when no path leads from the inner box to outside the
outer box without crossing tap. The tap is taken as 4-connected and the
space around it as 8-connected, so two pieces that meet only at a corner
point leave a gap there.

The tap in the band is merged into horizontal strips, one for each span of
y over which its x intervals stay the same. The free space of each strip,
from 1 internal unit outside the outer box on either side, is cut into one
piece for each free interval. Pieces of neighbouring strips join where
their closed intervals meet, a shared corner point included. A
breadth-first search starts from the pieces over the inner box and stops at
the first piece that reaches outside the outer box. The number of pieces is
about the number of tap edges, so the work grows about linearly with the
ring's perimeter (section 5). The reported point of an open ring is the
centre of the band part of the middle band piece on that shortest chain,
which lies in free space inside the gap.

Up to commit b9bb7dd the search ran on a grid of every x and y edge over
the whole band and inner box, whose size grows with the square of the
number of tap edges. That search is kept as `tests/gap_grid.tcl`, and the
tests compare the two on every drawn ring.

### 2.2 Contacted

A side is contacted when its cuts cover the ring's centre line from corner
to corner. A cut of width w covers its own length and (pitch − w) / 2 beyond
each end, so square cuts at a centre spacing up to the pitch leave no
stretch uncovered. A cut belongs to a side when its centre lies in the
side's strip within half a pitch of its centre line, so a corner cut counts
for both of its sides and the next cut of a row does not. Metal1 must also
cover every point of the ring's tap in the band.

The tap must reach each of the four declared outer edges. A rings line that
does not describe the ring drawn (an outer box declared too large, say)
fails with its own words rather than with contact gaps alone.

### 2.3 Strapped

A ring is `strapped` when a path through metal and vias alone leads from
its contacts to a label of its declared net. The search starts from the
Metal1 shapes on the ring's cuts in the band, the cuts themselves included,
and moves from a shape to every shape of the same level that shares an
edge or an area with it, and through a via to the same via on its other
level. Shapes that meet at one corner point only are apart, as in Magic's
own connectivity. Diffusion, wells and the substrate are never followed,
so neither a second tap that carries the label nor tap diffusion running
out of the band joins a ring to its net.

A label straps the ring when its text is the net's name, its layer is a
metal level and it touches a shape that the search reaches. A label of
another net, a label on tap, poly or any other layer that is not metal,
and a label on metal that no via joins to the ring do not strap it. A ring
whose net has no label in the top cell is unstrapped, never skipped, and a
GDS whose top cell holds no text at all fails as a whole.

The shapes of each level are held in buckets of 1 um, and the search
starts from one cut at a time, moving to the next cut only when the first
cut's shapes are exhausted. A strapped ring therefore mostly stops within
the first search.

## 3. Output

The check prints one line a ring and a summary line, and writes the same
lines to `build/ringcheck/report.txt`. It exits 1 on any open, uncontacted,
unstrapped, missing or unreadable ring. The forms of the lines are listed
below.

| line | meaning |
|---|---|
| `CELL ring N KIND: closed, contacted, strapped` | the ring passes |
| `CELL ring N KIND: open near (x, y), ...` | the tap leaves a gap at about x, y (um) |
| `... uncontacted on side S (no contact within the pitch P um near (x, y))` | a stretch of side S has no cut within the pitch |
| `... uncontacted on side S (tap without Metal1 near (x, y))` | Metal1 leaves tap bare on side S (one entry a side) |
| `... declared outer edge not met by the tap on side S` | the rings line does not describe the ring drawn |
| `..., unstrapped (no metal path to a NET label)` | no metal path joins the ring to a label of its net |
| `CELL: no GDS PATH (is the cell built?)` | the listed cell has no GDS |
| `CELL: no rings file PATH`, `... declares no ring`, `... line L: ...` | the rings file is missing, empty or garbled |
| `CELL: GDS PATH ...` | the GDS is no well-formed stream or lacks cell CELL |
| `CELL: GDS PATH has no text in cell CELL, so no ring can be traced to its net` | the top cell carries no label at all |
| `CELL: ... line L: '...' in section labels is not a label` | the flat copy holds a label line the check cannot read |
| `ringcheck: C cells, R rings read, F cells failed (LIST)` | summary |

A failing ring still reports its strap, so a cut ring reads
`open near (x, y), ..., strapped` where its remaining metal reaches the
label.

## 4. Results

The table below holds the lines of `make ringcheck` in the `.ci/run` of a
fresh clone at commit cf1c90d (2026-12-25), on the 22 cells of
`cells/primitives.tcl`. The 38 parameter-edge cells of `make edges` gave
the same line in the same run, and `signoff run signoff/primitives.toml`
reported the planted faults `ring_cut` and `ring_unstrapped` caught.

| cell | kind | line |
|---|---|---|
| ring_sub_s, ring_sub_m, ring_sub_l | sub | closed, contacted, strapped |
| ring_nw_s, ring_nw_m, ring_nw_l | nwell | closed, contacted, strapped |
| pair_s, pair_m, pair_l, pairx_m | sub | closed, contacted, strapped |
| ppair_s, ppair_m, ppair_l | nwell | closed, contacted, strapped |
| mirror_s, mirror_m, mirror_l | nwell | closed, contacted, strapped |
| rppd_s, rppd_m, rppd_l | sub | closed, contacted, strapped |
| npn_s, npn_m, npn_l | sub | closed, contacted, strapped |

Both faults were also applied outside sign-off, each to a fresh copy of
the cells built at cf1c90d, with `make ringcheck` run after them. The lines
they made are listed below.

| fault | change to the copy's GDS | line of `make ringcheck` |
|---|---|---|
| `ring_cut` (`tests/faults/ring_cut.tcl`) | 2 um of pair_m's bottom side cut, x 11.05 to 13.05 um | `pair_m ring 1 sub: open near (12.050, -4.210), uncontacted on side bottom (no contact within the pitch 0.410 um near (12.050, -4.210)), strapped` |
| `ring_unstrapped` (`tests/faults/ring_unstrapped.tcl`) | pair_l's VSUB label moved off the ring to a Metal1 square at (-2.800, 4.140) um | `pair_l ring 1 sub: closed, contacted, unstrapped (no metal path to a VSUB label)` |

The open point lies at the centre of the cut, and the cut ring keeps its
strap through the rest of its Metal1. In the `ring_unstrapped` copy
signoff's lvs fails as well, because pair_l carries no other VSUB label and
the substrate node is left as `untied_substrate`. In a block whose
substrate carries VSUB on another tap, LVS stays clean and only this check
reports the floating ring (design review S3).

## 5. Run time

`make ringbench` (`tests/ringbench.tcl`) draws square substrate rings of
0.6 um tap around boxes of 50, 200 and 500 um, plain and with notches 0.5 um
wide and 0.1 um deep every 1 um along the outer edge of every side, and
times each part of the check on them. The table below holds its lines at
commit 484ef0e on this 8-core machine with no other job running. The
perimeter is that of the outer box, and pieces are the tap rectangles in
the band as Magic's flat copy holds them. The read is Magic's GDS read,
flatten and save together with the parse of the flat copy, which is also
timed alone. The verdict is `ringcheck::judge` (closure, contacts and
strap, the metal index included), and the last three columns time the
bounded closure search, the grid search it replaced and the strap trace
alone.

| ring | perimeter (um) | pieces | read (s) | parse (s) | verdict (s) | bounded (s) | grid (s) | strap (s) |
|---|---|---|---|---|---|---|---|---|
| plain 50 | 204.8 | 1784 | 0.071 | 0.046 | 0.149 | 0.000 | 0.000 | 0.054 |
| notched 50 | 204.8 | 2086 | 0.112 | 0.045 | 0.130 | 0.003 | 0.054 | 0.074 |
| plain 200 | 804.8 | 7082 | 0.388 | 0.175 | 0.468 | 0.000 | 0.000 | 0.272 |
| notched 200 | 804.8 | 8284 | 0.682 | 0.190 | 0.551 | 0.013 | 0.942 | 0.300 |
| plain 500 | 2004.8 | 17672 | 1.629 | 0.467 | 1.150 | 0.000 | 0.000 | 0.563 |
| notched 500 | 2004.8 | 20674 | 3.205 | 0.549 | 1.507 | 0.043 | 6.308 | 0.769 |

From 50 to 500 um the perimeter grows 9.8 times. The verdict grows 7.7
times on plain rings and 11.6 times on notched ones, the parse 10 and 12
times, and the bounded search 14 times on notched rings, against 117 times
for the grid search, which grows with the square of the number of tap
edges. A plain ring has three tap strips, so both searches take well under
1 ms on it. The rest of the read, Magic's own GDS read, flatten and save,
grows faster than the perimeter (from 0.025 s to 1.16 s on plain rings and
from 0.067 s to 2.66 s on notched ones). Single runs of a few tens of ms
vary by up to a half from run to run here, so the small sizes set these
ratios only roughly.

## 6. Limits

The check tests connection, not width. A cut that leaves a 5 nm sliver of
tap joins the ring, so the ring is reported closed (and uncontacted on that
side where the cut took the contacts). The sliver is a drc fault (Act.a),
and `tests/ringcheck.test` keeps the case (`ringcheck-notch-sliver`).

Magic's `erase metal1` also removes the cuts under the box and leaves their
tap, so a Metal1 break made that way shows as both faults on its side
(`ringcheck-metal-cut-long`).

The strap trace tests connection too. A strap of minimum-width Metal1 over
hundreds of um passes, whatever its resistance, and so does a strap through
a metal resistor (`rmetal1` to `rmetal7`), which counts as metal. Any label
whose text is the net's name counts as its port, on any metal level.

A label in the top cell over a subcell's metal, with no paint of its own
under it, lies on empty space in Magic and is written to the GDS without
text, so the check never sees it. `tests/ringcheck.test` draws a Metal1
square under each such label (`rct::label`).

A ring counts as strapped when any of its cuts reaches the label. An open
ring whose far piece has no path of its own is already failed as open.
