# Kit LVS peer

`make kitlvs` runs the kit's own KLayout LVS deck on every listed cell, as
a second LVS beside signoff's Magic and netgen. Each cell's built GDS is
compared with its committed netlist in the deck's form,
`netlists/CELL.cdl`, by the kit's `run_lvs.py` in deep mode under
`$PYTHON_EXE`. Every cell has its own run folder, `build/kitlvs/CELL/`, and
`KL_JOBS` runs (the core count by default) go side by side.
`checks/kitlvs.tcl` then reads every run and prints one line a cell. Like
the ring check it builds nothing, so a listed cell that was not built fails.

## 1. Netlist form

The simulation netlist `netlists/CELL.spice` calls each device as a
subcircuit of the kit's models (`XMA ... sg13_hv_nmos`). The deck's netlist
reader (`rule_decks/custom_reader.lvs`) turns only M, C, R, Q, L and D lines
into devices, so an X line stays a call of an unknown subcircuit and the
schematic's top circuit is left without a partner. The generators therefore
write a second netlist from the same device list, `CELL.cdl`, in the form
the deck reads. Its lines are listed in the table below.

| device | simulation form | kit LVS form |
|---|---|---|
| sg13_hv_nmos, sg13_hv_pmos | `XMA D G S B sg13_hv_nmos w=20u l=2u ng=4 m=1` | `MMA D G S B sg13_hv_nmos w=20u l=2u ng=4 m=1` |
| rppd bar | `XRA0 A1 A_1 VSUB rppd w=1u l=5u` | `RRA0 A1 A_1 VSUB rppd w=1u l=5u` |
| npn13G2 unit | `XQ1 C1 B1 E1 VSUB npn13G2 Nx=1` | `QQ1 C1 B1 E1 VSUB npn13G2 le=0.9u we=0.07u Nx=1` |

The element letter is put before the simulation name without its X, so the
deck names the devices MA, RA0 and Q1, and the npn dummies XD1 … become
QD1 …, never diodes. The rppd line is the reader's three-terminal form,
whose resistance the deck does not compare. The npn13G2 line carries the
emitter window's width and length, taken from the PCell geometry that
`hx::npn_cc` reads (`build/npn/npn13G2_NxN.geom`), because the deck's
extractor reports them and compares them. `make netlists` copies both forms
to `netlists/`, and sign-off's rebuilt check compares both with the ones
just built. The tests `netlist-CELL-kit` compare every device of the two
forms, name, pins, model and size, and the emitter window with the kit's
PCell defaults.

## 2. Reading a run

Each run folder holds the files below.

| file | written by | contents |
|---|---|---|
| `run.rc` | the Makefile | the exit status of `run_lvs.py` under `timeout` |
| `run.out` | `run_lvs.py` | its console output |
| `CELL.lvsdb` | the deck | the comparison database: layout netlist (J), reference netlist (H), cross-reference (Z) |
| `lvs_run_STAMP.log` | `run_lvs.py` | the summary, with one outcome line |
| `CELL.log`, `CELL_extracted.cir` | the deck | its log and the extracted netlist, not read |

The verdict comes from the cross-reference. A cell matches when the pair of
circuits whose layout side is CELL exists and every circuit pair has the
status 1 (match) and no error message. Any other status (X mismatch, 0 no
match, W match with a warning, S skipped), a circuit without a partner or
an error message is a mismatch. The error messages matter because the
deck's port check pairs every net and device of a netlist whose ports are
swapped or unlabelled and writes its faults only there. What differs is
read from the pairs' entries (devices, nets, pins and subcircuits) that
lack a partner or have a status other than 1, named from the two netlists
of the same database, with each device's class and sizes (W, L, w, l, Nx,
and m where it is not 1). Nets that the deck paired from an ambiguous group
(status W) are named as such, and the error messages that the entries do
not already tell follow as `deck errors`. The summary's outcome line
(`Comparison mode: PASS (netlists match).` or `FAIL (netlists do not
match).`) must agree with the verdict. A disagreement fails, because it
means the database was read the wrong way. Last, the ports of the
`.subckt` line in `netlists/CELL.cdl` are held against the schematic pins
in the database, because the deck drops a port that connects to nothing
before it compares and then passes. Such a port turns the verdict into a
mismatch that names it.

A `kitlvs:CELL` row of `signoff/pending` excuses a mismatch only when its
reason quotes the differences exactly as the reader prints them. A new
fault on a listed cell changes that text, so it fails like an unlisted
mismatch, and the line says that the row quotes other differences.

The reader prints one of the lines below for each cell, then a summary line
`kit-lvs: N cells, N match, N listed misses, N failed`, followed by the
failed cells' names.

| line | exit status |
|---|---|
| `CELL kit-lvs: match` | 0 |
| `CELL kit-lvs: mismatch — what differs` | 1 |
| `CELL kit-lvs: mismatch — what differs (listed miss: kitlvs:CELL)` | 0 |
| `CELL kit-lvs: mismatch — what differs (kitlvs:CELL in signoff/pending quotes other differences)` | 1 |
| `CELL kit-lvs: match, but signoff/pending lists kitlvs:CELL: remove the row` | 1 |
| `CELL kit-lvs: no verdict — why` | 1 |
| `kitlvs:CELL in signoff/pending names no cell of this run: remove the row` | 1 |

No verdict is given, and the cell fails, in the cases below.

- The run folder or `run.rc` is missing, or `run.rc` holds no integer.
- The run timed out (status 124) or crashed (any other non-zero status).
  The line quotes the first error that KLayout printed in `run.out`, else
  the first that `run_lvs.py` lists.
- The database is missing, empty, truncated or unparsed, holds another
  cell, or lacks a section.
- The summary is missing or doubled, has no single outcome line, or
  disagrees with the database.
- The netlist is missing or has no single `.subckt CELL` line.

A garbled `kitlvs:` row (no cell, no reason, listed twice) or a missing
pending list fails the whole run. A run still going after `KL_HANG`
seconds (600) is stopped by `timeout`. That is a guard against a hung run,
more than a hundred times a cell's run time here, not a budget.

## 3. Results

`make kitlvs` ran on the eighteen cells of `cells/primitives.tcl` in the
`.ci/run` of a fresh clone at commit 314a7ba (2026-12-25). Its lines are
summarised in the table below.

| cells | kit LVS |
|---|---|
| ring_sub_s/m/l, ring_nw_s/m/l | match |
| pair_s/m/l | match |
| mirror_s/m/l | match |
| npn_s/m/l | match (each array's 16 dummies compared as one device of m = 16) |
| rppd_s/m/l | mismatch, listed (`kitlvs:rppd_s`, `_m`, `_l`) |

The rppd arrays differ only in their dummy bars, which are missing from the
layout side of every run. That is a fault of the deck as installed, and the
three rows `kitlvs:rppd_s`, `_m` and `_l` say so with reasons that start
with `tool:`. The deck's RF MOS mapping step
(`rule_decks/rfmos_model_mapping.lvs`) ends with `purge_devices` and
`purge` on the layout netlist alone, whatever the `--purge` option says.
KLayout's `purge_devices` removes every device whose terminals all sit on
one net, so a dummy drawn that way is dropped from the layout and kept in
the schematic. The kit's own tracker records this as a defect, "LVS update
removed shorted dummies only in KLayout" (IHP-Open-PDK issue 1131), whose
fix makes the purge follow `--purge`. The rppd dummy bars have both ends
and their body on VSUB, and the schematic keeps them merged in parallel as
RD0 (m = 2, or 4 in rppd_l). The same netlists without the dummy lines
match (section 4), but they would not describe the drawn layout, so the
dummy lines stay in `netlists/*.cdl` and the rows stay.

The npn dummies are also wholly on VSUB and yet reach the comparison. The
purge runs before `align`, on the layout netlist as extracted, which keeps
the GDS hierarchy. Every npn13G2 unit of `hx::npn_cc` is an instance of the
PCell's own cell (`npn13G2_Nx1` in npn_s), and inside that circuit the
device's C, B, E and S are four separate nets that leave it as pins. They
join VSUB only in the array's cell, through the instance's pins, so
`purge_devices` finds no shorted device in either circuit. The hierarchy is
flattened later, when the deck aligns the layout with the schematic, and
the sixteen dummies then compare as one device of m = 16. The rppd bars,
the pair's and the mirror's devices are drawn in the cell itself, and a
MOS dummy survives only because one of its terminals is on D1 or S. A copy
of npn_s flattened by KLayout loses all sixteen dummies in the same way as
the rppd bars (`npn_s_flat`, section 4).

The trace shows one blind spot of the peer. The purge removes every dummy
bar drawn in an rppd array before the comparison, so the deck cannot see
how many there are. rppd_s drawn with two dummy bars a side prints the
listed differences word for word and passes under its row
(`kitlvs-rppd-dummy-count`, a failing case listed in `signoff/pending`).
Signoff's lvs drops shorted dummies as well. The drawn dummy bars are
therefore held by `tests/rppd.test`, which reads each built rppd array from
Magic's extraction and requires `ndummy` bars of the unit's w and l at each
end of the row with both ends on VSUB (`rppd-drawn-dummies-rppd_s`, `_m`,
`_l`). Its case `rppd-drawn-dummies-more` reads the four dummy bars of the
layout that the deck passes. `rppd-netlist-m` counts the dummy lines of the
committed netlist. The npn dummies are the other way round. signoff's lvs
drops them, and the peer compares their count, so an npn_s netlist one
dummy short of the layout fails (`kitlvs-npn-dummy-count`).

On two cores (`taskset -c 0,1 make kitlvs KL_JOBS=2`, run outside CI on the
same cells on 2026-12-25) the eighteen runs took 37 s of wall time (62 s of
CPU), against the budget of 10 min.

## 4. What the deck compares

`tests/probes/kitlvs.sh` runs the deck on built cells against copies of
the netlists changed by one edit, and once on a flattened copy of a
layout. It is a probe, outside CI. Its lines from a run outside CI on
2026-12-25, on the cells and netlists of commit 5f25c87, are given in the
table below, where "expected" is what a comparison of those netlists
should give.

| case | change | expected | deck |
|---|---|---|---|
| rppd_s/m/l_no_dummies | the dummy lines removed | PASS | PASS (all three) |
| rppd_s_bar_short | no dummies, one B bar 4 um instead of 5 um | FAIL | FAIL |
| rppd_s_self | the netlist against itself, no layout | PASS | FAIL |
| npn_s_self | the netlist against itself, no layout | PASS | FAIL |
| pair_m_ng_2 | ng 4 to 2 at the same total w | FAIL | PASS |
| pair_m_w_19 | MB's w 20 um to 19 um | FAIL | FAIL |
| mirror_s_w_6_05 | MR's w 6 um to 6.05 um (0.8 %) | FAIL | FAIL |
| npn_s_nx_2 | Q1's Nx 1 to 2 | FAIL | FAIL |
| npn_s_le_1 | Q1's le 0.9 um to 1 um | FAIL | FAIL |
| npn_s_q1_c_b | Q1's collector and base swapped | FAIL | FAIL |
| npn_s_flat | the layout flattened, netlist unchanged | PASS | FAIL |

So the deck compares a MOS device's total width and length but not its
finger count, and a wrong ng at the same total width passes this peer. The
two cases of a netlist compared with itself fail because the dummies
(the rppd bars, and the npn units of npn_s) are purged from the side read
as layout, where a netlist has no hierarchy to hide them. The flattened
npn_s fails with `schematic D1 (NPN13G2 Nx 1 m 16) without a layout
partner`, as section 3 traces.

Two further runs of the deck are kept as fixtures of `tests/kitlvs.test`
(`tests/fixtures/kitlvs/make.sh`). They are listed in the table below.

| fixture | layout, netlist | reader's line | test |
|---|---|---|---|
| `npn_s.dummy15` | npn_s as built, netlist without QD16 | mismatch, m 16 drawn against m 15 | `kitlvs-npn-dummy-count` passes |
| `rppd_s.dummy2` | rppd_s with two dummy bars a side, committed netlist | the listed differences, a listed miss | `kitlvs-rppd-dummy-count` fails, listed |

## 5. Limits

The peer runs on `cells/primitives.tcl` only, not on the edge cells of
`make edges`. It cannot see a device drawn in the cell itself with all its
terminals on one net (section 3), such as the rppd dummy bars. The npn13G2 emitter window in the `.cdl` is read from the
same PCell geometry that the layout holds, so the deck cannot find it
wrong, and the netlist tests compare it with the kit's PCell defaults
instead. The reader reads the deck's short database format (the one
`run_lvs.py` writes) and fails on any other. The resistance value of an
rppd line is not compared by the deck, so the bars are judged by w and l.
The deck's tolerance on sizes was not measured beyond the 0.8 % case
above, and a wrong finger count at the same total width passes it
(section 4).
