# Guard-ring check

`make ringcheck` confirms that every guard ring of every listed cell is
closed and contacted in the layout as built. It runs `checks/ringcheck.tcl`
in Magic with the kit's magicrc. The cells are those of the cell list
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

## 2. Method

Magic reads the GDS, flattens the top cell and saves the flat copy under
`build/ringcheck/`, and the check parses its paint. Only the band between
the outer and the inner box is looked at. Tap pieces inside the inner box,
such as the substrate tie that the npn13G2 PCell draws around each unit,
play no part (DR3).

Non-Manhattan pieces, such as those of the npn13G2 device, are dropped
from the flat copy. A dropped piece of tap or Metal1 can only make a ring
fail, never pass.

The tap of a kind is every Magic type of its mask, contacts included
(`*psd,*hvpsd,*ptap,*hvptap` for `sub`, `*nsd,*hvnsd,*ntap,*hvntap` for
`nwell`). Its contacts are the types of that mask that also carry Metal1.
Metal1 is every type of `*metal1`.

A ring is `closed` when no path leads from the inner box to outside the
outer box without crossing tap. The tap is taken as 4-connected and the
space around it as 8-connected, so two pieces that meet only at a corner
point leave a gap there. The reported point of an open ring is the middle
of a shortest leak path through the band.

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

## 3. Output

The check prints one line a ring and a summary line, and writes the same
lines to `build/ringcheck/report.txt`. It exits 1 on any open, uncontacted,
missing or unreadable ring. The forms of the lines are listed below.

| line | meaning |
|---|---|
| `CELL ring N KIND: closed, contacted` | the ring passes |
| `CELL ring N KIND: open near (x, y), ...` | the tap leaves a gap at about x, y (um) |
| `... uncontacted on side S (no contact within the pitch P um near (x, y))` | a stretch of side S has no cut within the pitch |
| `... uncontacted on side S (tap without Metal1 near (x, y))` | Metal1 leaves tap bare on side S (one entry a side) |
| `... declared outer edge not met by the tap on side S` | the rings line does not describe the ring drawn |
| `CELL: no GDS PATH (is the cell built?)` | the listed cell has no GDS |
| `CELL: no rings file PATH`, `... declares no ring`, `... line L: ...` | the rings file is missing, empty or garbled |
| `CELL: GDS PATH ...` | the GDS is no well-formed stream or lacks cell CELL |
| `ringcheck: C cells, R rings read, F cells failed (LIST)` | summary |

## 4. Results

The table below holds the lines of `make ringcheck` in the `.ci/run` of a
fresh clone at commit 12f479f (2026-12-25), on the nine cells of
`cells/primitives.tcl`. The ten parameter-edge cells of `make edges` passed
in the same run, and `signoff run signoff/primitives.toml` reported the
planted fault `ring_cut` caught.

| cell | kind | line |
|---|---|---|
| ring_sub_s, ring_sub_m, ring_sub_l | sub | closed, contacted |
| ring_nw_s, ring_nw_m, ring_nw_l | nwell | closed, contacted |
| pair_s, pair_m, pair_l | sub | closed, contacted |

The fault cuts 2 um of the bottom side of `pair_m` (x 11.05 to 13.05 um) in
a copy of the build. Applied outside sign-off to a copy (`tclsh
tests/faults/ring_cut.tcl`, then `make ringcheck`), it made the check print
`pair_m ring 1 sub: open near (12.050, -4.210)`, the centre of the cut, and
report the bottom side uncontacted there.

## 5. Limits

The check tests connection, not width. A cut that leaves a 5 nm sliver of
tap joins the ring, so the ring is reported closed (and uncontacted on that
side where the cut took the contacts). The sliver is a drc fault (Act.a),
and `tests/ringcheck.test` keeps the case (`ringcheck-notch-sliver`).

Magic's `erase metal1` also removes the cuts under the box and leaves their
tap, so a Metal1 break made that way shows as both faults on its side
(`ringcheck-metal-cut-long`).

The check does not trace a ring to the port of its net. A substrate ring
without its strap to `VSUB` still passes, and the strap trace with its
fault `ring_unstrapped` is listed in `signoff/pending`
(`unbuilt:ringcheck.strap`, design review S3).
