# Hervex

Hervex is a Tcl library of parameterised Magic 8.3 layout primitives for the
IHP SG13G2 process, and the reference blocks built from them. It is meant
for designers who place analog references beside dense logic. A generator
is called instead of redrawing a matched structure by hand, and it returns
the layout, the netlist the layout must match, where its guard rings lie,
and a sign-off report.

Release 1 is partly built. The Tcl package `hervex/` draws closed guard
rings (substrate and n-well), the symmetric sg13_hv_nmos and sg13_hv_pmos
differential pairs in one row or in two cross-coupled rows, the
binary-grouped sg13_hv_pmos mirror, the rppd ratio array and the
npn13G2 1:8 common-centroid array, each at three sizes, and
`make ringcheck` confirms in the built GDS that every ring is closed,
contacted and strapped through metal to a label of its net. `make kitlvs`
runs the kit's own KLayout LVS deck on every cell as a peer of sign-off's
LVS, and `make rules` measures the margin of every cell to LU.b and to the
wide-line spacing rules. Of the bandgap the hand analysis, the core
amplifier, the core loop and the block's start-up are built. `sizing/bandgap.tcl` sets R2/R1, the unit counts, the
three trims and the current, offset and supply rejection budgets from
short ngspice runs of the kit, and writes `blocks/bandgap/sizes.tcl`
(`doc/bandgap/sizing.md`). The amplifier `bg_amp`, a folded cascode with
an sg13_hv_pmos input pair, is an xschem schematic sized from that file;
`signoff run signoff/bandgap.toml` holds it to its rows on the schematic
at every corner and over 40 mismatch samples (`doc/bandgap/amplifier.md`).
The core loop `bg_core` (npn pair, rppd strings with the VBG trim's taps,
cascoded PMOS mirror, `bg_amp`) is held to its phase margin, gain margin,
1 kHz supply rejection and branch current at every corner with the loop
gain read by Tian's method at its `AOUT` and `PG` break
(`doc/bandgap/core.md`). The block's top `bandgap` closes the core on
itself with the ZTAT generator `bg_ztat`, which sinks the amplifier's
bias, and the start-up cell `bg_startup` on an always-on bias, whose BGOK
is qualified by a supply-good level and a deglitch; 10 us and 1 ms supply
ramps and a DC solve without a nodeset hold it to its start-up rows at
every corner (`doc/bandgap/startup.md`). No bandgap cell has a layout yet.
`signoff/pending` lists every part not built yet, together with the npn array's dVBE rows, which the
kit's device model puts out of reach. It also lists two faults of the
tools, each with a reason that starts with `tool:`: the kit's LVS deck
drops the rppd arrays' dummy bars from the layout side only, and signoff's
extraction gives the npn arrays no wire resistance. Two cases of the rule
script stand there too, where the kit's DRC deck reads LU.b from an N+
area's nearest point and the script from its farthest.

## 1. Use

The main job and the tests are run from the repository's root.

    make            # generate every primitive, netlist the benches, sign off
    make npn        # the kit's npn13G2 PCell for every Nx in use, through KLayout
    make ringcheck  # every listed cell's guard rings, read from its GDS
    make ringbench  # the ring check's run time on rings of 50 to 500 um
    make kitlvs     # the kit's KLayout LVS deck on every listed cell
    make pexrc      # wire resistors of the last sign-off's pex against pexrc: rows
    make centroids  # every listed mirror's group centroids, read from its GDS
    make pairrows   # every listed pair's finger rows and side centroids, read from its GDS
    make ratios     # every listed rppd array's drawn ratio, read from its extraction
    make emitters   # every listed npn array's emitter centroids, read from its GDS
    make rules      # LU.b and wide-line spacing margins of every listed cell
    make rules-kit  # the kit's DRC deck on the rule script's test cells
    make sizing     # the bandgap hand analysis, blocks/bandgap/sizes.tcl and the study deck
    make blocks     # the bandgap cells' schematics typed out and their netlists, in build/
    make signoff-bandgap  # signoff run signoff/bandgap.toml, then make ampcheck corecheck startcheck
    make ampcheck   # the amplifier's bench figures of the last bandgap sign-off against their second routes
    make corecheck  # the core loop's bench figures and zero-state fault of that sign-off against their second routes
    make startcheck # the supply-good thresholds and t_bgok of that sign-off against their second routes
    make sizing-sweep  # the study deck's R2/R1 sweep against the hand analysis
    make test       # the tests, as .ci/run calls them

`make netlists` copies the generated LVS netlists from `build/netlists/` to
`netlists/`, where they are committed, and sign-off checks that the two
agree. Each cell has two: `CELL.spice`, which sign-off and the benches
read, and `CELL.cdl`, the same devices in the form the kit's LVS deck
reads. `make ringcheck` builds nothing, so a cell not built yet fails it,
and its method and lines are described in `doc/checks/ringcheck.md`.
`make kitlvs` likewise builds nothing. It runs the kit's `run_lvs.py` on
each cell's GDS against `netlists/CELL.cdl` in `build/kitlvs/CELL/`, and
`checks/kitlvs.tcl` prints one verdict a cell, as described in
`doc/checks/kitlvs.md`. A mismatch fails it unless `signoff/pending` lists
the cell as `kitlvs:CELL`.
`make pexrc` runs after sign-off and reads the wire resistor count of each
cell from the pex items of `build/signoff/primitives/report.json`. A cell
with none must stand in `signoff/pending` as `pexrc:CELL` with a `tool:`
reason, and a row whose cell has wire resistors fails.
`make centroids` reads each mirror group's finger count and centroid from
Magic's extraction of the built GDS into
`build/centroids/pmos_mirror_centroids.md`, and `make reports` copies that
report to `doc/primitives/`, where sign-off checks that it is current.
`make ratios` reads the bars of each rppd array from signoff's extracted
netlist and compares their squares with the listed ratio, with the bench's
R_B/R_A at tt and with a hand calculation of R_A, and writes
`build/ratios/rppd_array_ratios.md`, which `make reports` copies in the
same way.
`make pairrows` reads the fingers of every listed pair from Magic's
extraction of its built GDS and compares each row's pattern, end columns,
dummy drains and the two sides' centroids with what the cell's parameters
give (`doc/checks/pairrows.md`). It writes
`build/pairrows/pair_rows.md`, which `make reports` copies to
`doc/primitives/pair_rows.md`.
`make emitters` reads each npn array's emitter windows and their nets from
the built GDS and writes the centroids of Q1 and Q8 to
`build/emitters/npn_cc_centroids.md`, which `make reports` copies in the
same way. `make npn` runs `klayout/npn13g2.py` with `KLAYOUT_PATH` set to
the kit's KLayout folder, once for each Nx that a listed or edge cell uses,
and `make primitives` calls it first.
`make rules` runs `checks/rules.py` (KLayout Python) on each cell's built
GDS and `checks/rules.tcl` on its lines, and writes
`build/rules/rules.md`, which `make reports` copies to
`doc/primitives/rules.md`. The method and the lines are described in
`doc/checks/rules.md`. `make rules-kit` draws the script's test cells with
`tests/cases/rules/make_cases.py` and runs signoff's drc on them, for
`tests/rulekit.test`.
`make sizing` runs `sizing/bandgap.tcl`, which prints the table of the
hand analysis (also `build/sizing/table.txt`) and writes
`blocks/bandgap/sizes.tcl`, the one source of the block's sizes, and
types out `sizing/ratio_sweep.spice` from it. Both are committed, and the
tests check that they are current. `make sizing-sweep` runs the study
deck and compares its R2/R1 of least box TC, branch current and VBG with
the table.
`make blocks` types out `blocks/bandgap/bg_amp.sch`, `bg_core.sch`,
`bg_ztat.sch`, `bg_startup.sch`, the top `bandgap.sch` and their symbols into `build/blocks/` with their generators
(`blocks/bandgap/*_sch.tcl`, with the pieces in `parts.tcl`) and netlists
the committed schematics with `blocks/netlist.sh`, which reads `sizes.tcl`
first because every size in the schematics is a `tcleval` of it; `make
netlists` copies the netlists to `netlists/`. `signoff/bandgap.toml`
compares them with the built ones. `make ampcheck` reads
`build/signoff/bandgap/spec/values.csv` of the last bandgap sign-off and
sets the amplifier's gain, unity-gain frequency, 1 kHz supply rejection
and offset sigma at tt beside a hand calculation or a simulation of its
own (`checks/ampcheck.tcl`). `make corecheck` does the same for the core
loop's VBGC, branch current, phase margin, crossover and 1 kHz rejection,
and reads the zero-state fault's report (`checks/corecheck.tcl`). `make
startcheck` compares the supply-good thresholds of a DC sweep with those
of a slow ramp, on both edges, and `t_bgok` with the ramp's time to the
threshold plus the deglitch (`checks/startcheck.tcl`). None of the three
runs a sign-off, so a run without those figures fails.
`make edges` builds cells at the edges of every parameter range
(`tests/cases/edges/cells.tcl`) and runs signoff's drc and lvs and the ring
check on them.

In a Magic session started with the kit's magicrc a generator is called as
follows.

    lappend auto_path /path/to/hervex
    package require hervex
    set r [hx::nmos_pair my_pair {w 2 l 1 nf 4 ndummy 1 tap_w 0.6 rows 1}]
    hx::netlist::write my_pair $r my_pair.spice
    hx::netlist::write_kit my_pair $r my_pair.cdl

A generator checks its parameters before it draws. An unknown, missing or
garbled key, a length off the 5 nm grid or a value out of range is refused
with an error that names the key and what it allows, and nothing is drawn
or written.

## 2. Generators

The generators built so far are listed below, with lengths in um.

| generator | what it draws | ports | parameters |
|---|---|---|---|
| `hx::ring` | a substrate ring (p+ tap, `VSUB`) around an sg13_hv_nmos row, or an n-well ring (n+ tap, `VNW`) around an sg13_hv_pmos row | `D G S VSUB` or `D G S VNW` | `kind` (sub, nwell), `inner_w`, `inner_h`, row `w l nf`, `tap_w` |
| `hx::nmos_pair` | sg13_hv_nmos pair, nf fingers a side in A B B A units over `D1 S D2 S D1`, dummies at both ends on `VSUB`, substrate ring; with `rows 2` a second row B A A B mirrored above the first, so both drains carry the same diffusion and wiring | `D1 D2 G1 G2 S VSUB` | `w` (finger), `l`, `nf` (even, a multiple of 4 with `rows 2`), `ndummy`, `tap_w`, `rows` (1, 2) |
| `hx::pmos_pair` | the same pair of sg13_hv_pmos in an n-well ring, dummies on `VNW`, the well a port of its own (tie it to `S` or to VDD) | `D1 D2 G1 G2 S VNW` | as `hx::nmos_pair` |
| `hx::pmos_mirror` | sg13_hv_pmos mirror in one row of two-finger units (`S D S`): reference, base and binary groups of 1, 2, 4 … units, interdigitated about the row centre, dummies on `VNW`, n-well ring; optional series switch fingers | `DR DB D0 … G S VNW`, with switches also `OUT RO TON T0 …` | `bits`, `nref`, `nbase` (units), `w`, `l`, `ndummy`, `tap_w`, `switches` |
| `hx::npn_cc` | 5 × 5 of the kit's npn13G2 PCell: Q1 the unit at the centre, Q8 the eight units around it, sixteen dummies on `VSUB` in the outer ring, emitters on wide Metal3 and Metal4 with via arrays, substrate ring around the whole array | `C1 B1 E1 C8 B8 E8 VSUB` | `nx` (emitters a unit, 1 to 10), `tap_w` |
| `hx::rppd_array` | two rppd resistors of identical unit bars in one row, A of `na` bars in series and B of `ratio` × `na` units (series segments of parallel bars where that is not whole), interleaved about the row centre, dummy bars on `VSUB`, substrate ring | `A1 A2 B1 B2 VSUB` | `ratio` (R_B/R_A), `na`, `w`, `l` (bar), `ndummy`, `tap_w` |

A generator also refuses a row whose diffusion would lie farther than LU.a
(p+ in an n-well) or LU.b (n+ in the substrate), 20 um, from its ring's
tap. The pairs' design and figures are in `doc/primitives/nmos_pair.md`,
the mirror's in `doc/primitives/pmos_mirror.md`, the rppd array's in
`doc/primitives/rppd_array.md` and the npn array's in
`doc/primitives/npn_cc.md`.

## 3. Cells and figures

The cells below come from `signoff run signoff/primitives.toml` in the
`.ci/run` of a fresh clone at commit ab624a0 (2026-12-25). Drc, lvs, pex
and rebuilt pass on all eighteen, and the verdict is SIGNOFF OPEN with only
the three dVBE rows of the npn13G2 array open. The kit's npn13G2 model
(nf = 1.018) puts those rows out of reach. `doc/primitives/npn_cc.md`
gives the reason, and each of the three attempts has its record in
`doc/primitives/npn_dvbe_attempts/`. Offsets, ratio errors and dVBE errors
are the worst of the three corners, on the extracted netlist with
`parasitics = "rc"`, and the drain capacitances are at tt. The mirror's
figures are the worst binary group's ratio error and the largest |DNL| of
each size (row mirror_dnl judges the 6-bit sizes), the rppd array's is
R_B/R_A against the listed ratio, and the npn array's is VBE(Q1) − VBE(Q8)
at 10 uA a side against VT ln 8. The last three columns are verdicts. The
first two are from the `.ci/run` of a fresh clone at commit 314a7ba
(2026-12-25), which ended `957 passed, 0 failed`: drc and lvs of
`signoff run signoff/primitives.toml` and the line of `make kitlvs`
(`doc/checks/kitlvs.md`). The ring check's line, now with the strap trace,
is from the `.ci/run` of a fresh clone at commit cf1c90d
(`doc/checks/ringcheck.md` section 4). The rppd arrays'
kit LVS mismatch is their dummy bars alone, which the kit's deck drops
from the layout side, and it stands in `signoff/pending` as
`kitlvs:rppd_s`, `kitlvs:rppd_m` and `kitlvs:rppd_l`. The rows of pairx_m
and the three PMOS pairs, added in primitives part 8, come instead from
`signoff run signoff/primitives.toml` in a clone of main at commit
1d9b182 pinned to two cores, and their kit LVS verdicts from `make kitlvs`
on the cells built at that commit (`doc/primitives/nmos_pair.md`
section 4).

| cell | generator, parameters (um) | area (um2) | wiring (fF) | offset (uV, limit ±100) | cd1 / cd2 (fF) | ratio error (%, limit ±0.5) | DNL (LSB, limit 0.5) | dVBE error (%, limit ±1) | drc, lvs (signoff, CI 314a7ba) | kit LVS (`make kitlvs`, CI 314a7ba) | ring check (`make ringcheck`, CI cf1c90d) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ring_sub_s | hx::ring sub, inner 6 x 6, row 1/0.5 x 2 | 59.9 | 1.9 | | | | | | pass, pass | match | closed, contacted, strapped |
| ring_sub_m | hx::ring sub, inner 20 x 10, row 4/1 x 8 | 255.2 | 12.6 | | | | | | pass, pass | match | closed, contacted, strapped |
| ring_sub_l | hx::ring sub, inner 60 x 40, row 20/2 x 16 | 2660.5 | 106.7 | | | | | | pass, pass | match | closed, contacted, strapped |
| ring_nw_s | hx::ring nwell, inner 6 x 6, row 1/0.5 x 2 | 71.2 | 2.7 | | | | | | pass, pass | match | closed, contacted, strapped |
| ring_nw_m | hx::ring nwell, inner 20 x 10, row 4/1 x 8 | 279.2 | 14.5 | | | | | | pass, pass | match | closed, contacted, strapped |
| ring_nw_l | hx::ring nwell, inner 60 x 40, row 20/2 x 16 | 2734.5 | 113.7 | | | | | | pass, pass | match | closed, contacted, strapped |
| pair_s | hx::nmos_pair 2/1, nf 4, 1 dummy a side | 167.7 | 19.2 | −0.29 | 9.61 / 7.31 | | | | pass, pass | match | closed, contacted, strapped |
| pair_m | hx::nmos_pair 5/2, nf 4, 1 dummy a side | 347.2 | 36.5 | −0.35 | 19.06 / 14.25 | | | | pass, pass | match | closed, contacted, strapped |
| pair_l | hx::nmos_pair 10/4, nf 8, 2 dummies a side | 1708.2 | 160.4 | −0.35 | 64.81 / 53.42 | | | | pass, pass | match | closed, contacted, strapped |
| pairx_m | hx::nmos_pair 5/2, nf 4, 1 dummy a side, rows 2 | 544.3 | 53.1 | −0.0004 | 22.94 / 22.94 | | | | pass, pass | match | closed, contacted, strapped |
| ppair_s | hx::pmos_pair 2/1, nf 4, 1 dummy a side | 187.0 | 20.6 | 0.74 | 7.93 / 6.09 | | | | pass, pass | match | closed, contacted, strapped |
| ppair_m | hx::pmos_pair 5/2, nf 4, 1 dummy a side | 375.6 | 38.4 | 1.22 | 14.79 / 11.18 | | | | pass, pass | match | closed, contacted, strapped |
| ppair_l | hx::pmos_pair 8.25/5, nf 8, 2 dummies a side, rows 2 | 2353.6 | 213.4 | 0.00003 | 60.00 / 60.00 | | | | pass, pass | match | closed, contacted, strapped |
| mirror_s | hx::pmos_mirror 1/1, 4 bits, nref 3, nbase 4 | 856.9 | 133.4 | | | 0.0041 | 0.00006 | | pass, pass | match | closed, contacted, strapped |
| mirror_m | hx::pmos_mirror 2/2, 6 bits, nref 8, nbase 8 | 5844.2 | 957.7 | | | 0.119 | 0.0015 | | pass, pass | match | closed, contacted, strapped |
| mirror_l | hx::pmos_mirror 4/4, 6 bits, nref 4, nbase 4 | 11589.5 | 1655.0 | | | 0.177 | 0.0021 | | pass, pass | match | closed, contacted, strapped |
| rppd_s | hx::rppd_array 1/5, ratio 4, na 2 | 238.7 | 19.8 | | | −0.031 | | | pass, pass | mismatch, listed | closed, contacted, strapped |
| rppd_m | hx::rppd_array 1/10, ratio 10.25, na 4 | 1201.5 | 120.0 | | | −0.082 | | | pass, pass | mismatch, listed | closed, contacted, strapped |
| rppd_l | hx::rppd_array 2/20, ratio 16, na 1 | 1526.2 | 127.2 | | | 0.012 | | | pass, pass | mismatch, listed | closed, contacted, strapped |
| npn_s | hx::npn_cc nx 1 | 1782.6 | 131.6 | | | | | 4.49 | pass, pass | match | closed, contacted, strapped |
| npn_m | hx::npn_cc nx 2 | 2119.4 | 164.0 | | | | | 4.26 | pass, pass | match | closed, contacted, strapped |
| npn_l | hx::npn_cc nx 4 | 2884.1 | 228.7 | | | | | 4.14 | pass, pass | match | closed, contacted, strapped |

At commit ab624a0 all twenty-five cells of `make edges` pass drc and lvs,
`make ringcheck` finds the ring of every cell above and of every edge cell
closed and contacted, and sign-off reports the planted faults `ring_cut`
(`doc/checks/ringcheck.md`) and `bar_short` (`doc/primitives/rppd_array.md`)
caught. In the `.ci/run` at commit cf1c90d the edge list holds 38 cells,
all of which pass drc and lvs, `make ringcheck` finds every ring above and
every edge cell's ring closed, contacted and strapped, and sign-off reports
`ring_cut`, `ring_unstrapped` and `bar_short` caught.

## 4. Requirements

Hervex needs the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`, the
Makefile's `KIT`). The machine's `PDK` variable is not read, because
Hervex draws for SG13G2 only. The tools named by the specification are
listed below with the versions found on this machine. Each named package is
served here, so none had to be replaced.

| tool | named by the specification | found here |
|---|---|---|
| Magic | 8.3 | 8.3.629 |
| netgen | netgen | 1.5.321 |
| KLayout | the kit's KLayout DRC and LVS decks | 0.30.8 |
| ngspice | 45 | ngspice-45 |
| xschem | xschem | 3.4.7 |
| CACE | 2.13 | 2.13.0 on PyPI, not installed yet (the datasheet is not built) |
| Tcl and tcllib | Tcl | tclsh 8.6.16, tcllib 2.0 (installed by `.ci/run`) |
| GNU make | make | 4.4.1 |

`signoff`, the sign-off command of this machine, is also needed. It judges
DRC (the kit's KLayout deck), LVS (Magic and netgen, device sizes),
extraction and the specification's rows. Only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything failing is on the
pending list.

## 5. Tests

`make test` runs every `tests/*.test` in Magic's Tcl and then
`tests/verdict.tcl`, which reads the tcltest log (`build/tests/tcltest.log`)
together with `signoff/pending`. It prints `listed miss: NAME` or
`FAILED: NAME` for every test that did not pass, and ends with
`N passed, N failed`. A skipped test counts as failed. A failure is excused
only by a row `tests:SUITE:CASE  reason`, where SUITE is the root name of
the test file and CASE the full test name (for example
`tests:params:params-pair-w-below-min`). A `tests:` row whose test passed
or is absent from the log is printed as `row to remove: KEY` and fails the
verdict. The verdict also fails on an unlisted failure, a missing or empty
log, a log without tcltest's summary line or with more than one run in it,
a line it cannot parse, or a test file that stopped with an error.

## 6. Repository layout

The folders of the repository hold the following.

| folder | contents |
|---|---|
| `hervex/` | the package: `rules.tcl` (SG13G2 rules by deck name), `draw.tcl`, `params.tcl`, `netlist.tcl`, `mos.tcl`, `ring.tcl`, `pair.tcl`, `mirror.tcl`, `rppd.tcl`, `npn.tcl`, `build.tcl` |
| `klayout/` | `npn13g2.py`, the kit's npn13G2 PCell written to GDS for `hx::npn_cc` (`make npn`) |
| `flow/` | Make entry scripts: `make_cell.tcl` (builds listed cells in Magic), `list_cells.tcl` |
| `cells/` | `primitives.tcl`, the cells that are signed off |
| `sizing/` | `bandgap.tcl`, the bandgap hand analysis, with `spice.tcl`, its ngspice runner, and `ratio_sweep.tcl`, which types out and runs the study deck `ratio_sweep.spice` |
| `blocks/bandgap/` | `sizes.tcl`, the bandgap's sizes and unit counts, written by `sizing/bandgap.tcl`; `bg_amp.sch` and `bg_core.sch`, the core amplifier's and the core loop's schematics, and their symbols, typed out by `bg_amp_sch.tcl` and `bg_core_sch.tcl` with the pieces in `parts.tcl` |
| `blocks/` | `netlist.sh`, which netlists a block cell's schematic as a subcircuit with its `sizes.tcl` read in |
| `checks/` | the project's own layout checks: `ringcheck.tcl` (`make ringcheck`) and its library `rings.tcl`, `centroids.tcl` (`make centroids`), `ratios.tcl` (`make ratios`), `emitters.tcl` (`make emitters`), `kitlvs.tcl`, the reader of the kit LVS runs (`make kitlvs`), `pexrc.tcl`, the wire resistor rows (`make pexrc`), `pending.tcl`, which reads the rows of both from `signoff/pending`, `rules.py` with its reader `rules.tcl` (`make rules`), `ampcheck.tcl` and `corecheck.tcl`, the amplifier's and the core loop's second routes (`make ampcheck`, `make corecheck`), with their reader of signoff's figures, `values.tcl` |
| `netlists/` | generated LVS netlists of the primitives in both forms, `.spice` and `.cdl`, and the bandgap cells' schematic netlists, committed (`make netlists`) |
| `benches/` | xschem benches and their netlister; `mirror_sch.tcl` and `rppd_sch.tcl` type out `mirror.sch` (with its cell symbols) and `rppd.sch` from the listed cells, with the pieces in `sch.tcl`; `amp_sch.tcl` and `core_sch.tcl` type out `amp.sch`, `core.sch` and their cell symbols from `blocks/bandgap/sizes.tcl`; `pair.sch` and `npn_cc.sch` are written directly, not generated |
| `signoff/` | `primitives.toml`, `bandgap.toml` (the bandgap's cells as they are drawn), the locked `*.limits.toml`, `pending` |
| `tests/` | tcltest suites, `all.tcl` (runner), `verdict.tcl` (verdict against `signoff/pending`), `gap_grid.tcl` (the ring check's earlier grid closure search, the reference of its tests) and `ringbench.tcl` (the ring check's benchmark, `make ringbench`) |
| `tests/cases/` | inputs the project writes for its tests (`edges/`, the parameter-edge cells, `ratios/`, extracted rppd netlists written directly, not generated, `emitters/`, a script that writes npn arrays with units moved or dropped, `kitlvs/`, netlists changed for the kit LVS fixtures and an rppd_s with more dummy bars, `rules/`, the generator of the rule script's test cells, their signoff configuration, and lines of the script for the reader's tests, and `sizing/`, a stand-in for ngspice that fails in each of the ways the sizing script must catch) |
| `tests/faults/` | the planted faults, each a deliberate test bug applied to a copy by signoff (`ring_cut.tcl`, `ring_unstrapped.tcl`, `bar_short.patch`) |
| `tests/fixtures/` | files taken from elsewhere for the tests: `kitlvs/`, outputs of the kit's LVS deck and the script that remakes them, and `pexrc/`, a sign-off report of pex |
| `tests/probes/` | scripts and configurations run outside CI, whose lines the docs quote (`kitlvs.sh`, `npn_ideality.sh`, `core_crossings.toml`) |
| `doc/` | `design_review.rst` (the review findings and what covers each), `bandgap/` (the sizing datasheet), `primitives/` (datasheets of the primitives, the generated mirror centroid, rppd ratio, npn emitter centroid and rule margin reports), `checks/` (the ring check, the kit LVS peer and the rule script) |
| `.ci/run` | installs, builds, tests, signs off, prints `signoff/pending` |
