# Hervex

Hervex is a Tcl library of parameterised Magic 8.3 layout primitives for the
IHP SG13G2 process, and the reference blocks built from them. It is for
designers who place analog references beside dense logic: instead of
redrawing a matched structure by hand, you call a generator and get its
layout, the netlist it must match, where its guard rings are, and a
sign-off report.

Built so far (release 1, first part): the Tcl package `hervex/`, closed
guard rings (substrate and n-well) and the symmetric sg13_hv_nmos
differential pair, each at three sizes. The PMOS mirror, the rppd array,
the npn13G2 array, the ring check, the kit-LVS peer and the bandgap are not
built yet; `signoff/pending` lists every such part.

## Use

    make          # generate every primitive, netlist the benches, sign off (the main job)
    make test     # the tests (what .ci/run calls)

`make netlists` copies the generated LVS netlists from `build/netlists/` to
`netlists/`, where they are committed; sign-off checks that the two agree.
In a Magic session started with the kit's magicrc:

    lappend auto_path /path/to/hervex
    package require hervex
    set r [hx::nmos_pair my_pair {w 2 l 1 nf 4 ndummy 1 tap_w 0.6}]
    hx::netlist::write my_pair $r my_pair.spice

A generator checks its parameters first (unknown, missing, garbled, off the
5 nm grid or out of range: an error naming the key and what it allows) and
draws nothing when it refuses.

| generator | what it draws | parameters (um) |
|---|---|---|
| `hx::ring` | a substrate ring (p+ tap, `VSUB`) around an sg13_hv_nmos row, or an n-well ring (n+ tap, `VNW`) around an sg13_hv_pmos row; ports `D G S VSUB` or `D G S VNW` | `kind` sub/nwell, `inner_w`, `inner_h`, row `w l nf`, `tap_w` |
| `hx::nmos_pair` | sg13_hv_nmos pair, per side nf fingers in units `A B B A` (`D1 S D2 S D1`: one centroid, every source column shared by one finger of each side), dummies at both ends with gate and outer diffusion on `VSUB`, substrate ring; ports `D1 D2 G1 G2 S VSUB` | `w` (finger), `l`, `nf` (even), `ndummy`, `tap_w` |

## What it needs

- The IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`; the Makefile's `KIT`).
  The machine's `PDK` variable is not read: Hervex draws for SG13G2 only.
- Magic 8.3, netgen, KLayout, ngspice, xschem, tclsh with tcllib, GNU make.
- `signoff`, the sign-off command of this machine: it judges DRC (the kit's
  KLayout deck), LVS (Magic and netgen, device sizes), extraction and the
  specification's rows. Only its last line `SIGNOFF PASS` means signed
  off; `SIGNOFF OPEN` means that everything failing is on the pending list.

## Cells and figures

From `signoff run signoff/primitives.toml` at commit 7161a00 (2026-12-25):
drc, lvs, pex and rebuilt pass on all nine cells; verdict SIGNOFF OPEN,
with only the rows of primitives not built yet open. Offsets are the pair
bench (benches/pair.sch) on the extracted netlist (`parasitics = "rc"`),
the worst of the three corners; docs/primitives/nmos_pair.md shows how the
layout got there.

| cell | generator, parameters (um) | area um2 | wiring fF | pair offset uV (limit ±100) |
|---|---|---|---|---|
| ring_sub_s | hx::ring sub, inner 6 x 6, row 1/0.5 x 2 | 59.9 | 1.9 | |
| ring_sub_m | hx::ring sub, inner 20 x 10, row 4/1 x 8 | 255.2 | 12.6 | |
| ring_sub_l | hx::ring sub, inner 60 x 40, row 20/2 x 16 | 2660.5 | 106.7 | |
| ring_nw_s | hx::ring nwell, inner 6 x 6, row 1/0.5 x 2 | 71.2 | 2.7 | |
| ring_nw_m | hx::ring nwell, inner 20 x 10, row 4/1 x 8 | 279.2 | 14.5 | |
| ring_nw_l | hx::ring nwell, inner 60 x 40, row 20/2 x 16 | 2734.5 | 113.7 | |
| pair_s | hx::nmos_pair 2/1, nf 4, 1 dummy a side | 167.7 | 19.2 | −0.29 |
| pair_m | hx::nmos_pair 5/2, nf 4, 1 dummy a side | 347.2 | 36.5 | −0.35 |
| pair_l | hx::nmos_pair 10/4, nf 8, 2 dummies a side | 1708.2 | 160.4 | −0.35 |

`make edges` builds cells at the edges of every parameter range
(tests/edges/cells.tcl) and runs signoff's drc and lvs on them; at the same
commit all ten pass.

## Layout

```
hervex/        the package: rules.tcl (SG13G2 rules by deck name), draw.tcl,
               params.tcl, netlist.tcl, mos.tcl, ring.tcl, pair.tcl, build.tcl
cells/         primitives.tcl: the cells that are signed off
netlists/      generated LVS netlists (committed; `make netlists`)
benches/       xschem benches and their netlister
signoff/       primitives.toml, the locked *.limits.toml, pending
tests/         tcltest suites; all.tcl runs them in Magic, verdict.tcl judges
               the log against signoff/pending; edges/: parameter-edge cells
docs/          design-review.md: which test or run covers each review finding;
               primitives/: short reports on the primitives
.ci/run        installs, builds, tests, signs off, prints signoff/pending
```
