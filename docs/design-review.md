# Design review: what covers each finding

The findings DR1–DR13 come from the design review of the plan (Hervex
architecture, one round, three readers); S1–S5 come from a second review of
the plan filed as an issue ("Cases from a second review of the plan"). Each
row names the test or run that covers the finding in this repository, or says
plainly that nothing covers it yet and which part will. A row is changed only
by the issue that builds its part.

## First review (DR1–DR13)

| id | finding, in short | part that answers it | covered by | status |
|---|---|---|---|---|
| DR1 | R2/R1 from VBE(T) at a fixed current leaves a slope | bandgap sizing (`sizing/bandgap.tcl`) | nothing yet | not covered yet: the bandgap is not built (`unbuilt:bandgap` in signoff/pending) |
| DR2 | the bench runner may simulate the schematic copy of the DUT | bench runner `benches/run.tcl` | nothing yet for the runner; for the primitive benches, `tests/benches.test` case `benches-pair-defines-no-cell` checks that the netlisted pair bench defines no subcircuit, so signoff's extracted cells are the only ones | not covered yet for the bandgap runner (not built) |
| DR3 | the ring check calls a correct npn array open | ring check `checks/ringcheck.tcl` (primitives part 2), npn_cc as its test case (part 5) | nothing yet | not covered yet: `unbuilt:ringcheck`, `unbuilt:npn_cc` |
| DR4 | a third npn under R2 had no place in the array | bandgap core | nothing yet | not covered yet: `unbuilt:bandgap` |
| DR5 | CACE and signoff would measure at different trim codes | CACE datasheet | nothing yet | not covered yet: `unbuilt:cace` |
| DR6 | an empty locked pending list would fail CI from release 1 | `signoff/pending`, `.ci/run` | run: `.ci/run` runs `signoff run signoff/primitives.toml`, whose unmet rows are all listed in signoff/pending (verdict SIGNOFF OPEN, exit 0); `tests/verdict.test` for the project's own `tests:` rows | covered for the primitives configuration; the bandgap configuration does not exist yet |
| DR7 | the ring check passes when its input is missing | ring check (primitives part 2) | nothing yet; `tests/params.test` shows that a refused generator call leaves no GDS, netlist or rings file behind, which is the input the ring check must then find missing | not covered yet: `unbuilt:ringcheck` |
| DR8 | BGOK as the start-up's own release detector chatters or says OK falsely | bandgap start-up and BGOK, benches startup and startup_slow, fault bgok_stuck_high | nothing yet | not covered yet: `unbuilt:bandgap`, `unbuilt:bgok_stuck_high` |
| DR9 | PSRR at 1 kHz rests on core and buffer alone | bandgap core mirror and buffer, bench psrr | nothing yet | not covered yet: `unbuilt:bandgap.psrr_1k` |
| DR10 | the bandgap sign-off was budgeted in runs, not timepoints | bandgap benches and trim search | nothing yet | not covered yet: `unbuilt:bandgap` |
| DR11 | CACE would re-run the whole campaign in CI | CACE datasheet, `make datasheet` | nothing yet | not covered yet: `unbuilt:cace` |
| DR12 | npn mismatch makes the VBG spread row need a VBG trim or far more area | bandgap sizing and trim | nothing yet | not covered yet: `unbuilt:bandgap.vbg_spread_trim`; see also S1 |
| DR13 | supply current reaches ≈ 184 µA of 200 at ff_bcs_3v6_hot | bandgap branch table in `sizing/` | nothing yet | not covered yet: `unbuilt:bandgap.idd_loaded` |

## Second review (S1–S5)

Found by reading the plan and the specification; nothing was simulated by
the reviewer. Each case concerns a part that is not built yet, so no
simulation of it was run here either: the rule each case sets for its part is
written below, and the case stands in signoff/pending under its own
`unbuilt:` key until the part is built with the rule and a test or bench
row that shows it.

| id | case, as it holds for the plan | rule for the part that will answer it | pending row |
|---|---|---|---|
| S1 | vbg_tc_box runs at corners only. npn area mismatch gives σ(VBG) ≈ 26 mV at 27 °C, an error proportional to absolute temperature: ≈ 87 µV/K, ≈ 80 ppm/°C a sigma on ≈ 1.08 V. The PTAT trim does not move VBG, and the plan let the VBG trim depend on an analysis; a block could pass every binding row while about half its parts miss 50 ppm/°C. | The 27 °C VBG trim is a fixed part of the bandgap, searched after the PTAT code. `make mc` runs the tc bench on the mismatch samples at their trimmed codes against 50 ppm/°C, and `signoff/bandgap.toml` carries a project row of vbg_tc_box over the 40 samples. | `unbuilt:bandgap.vbg_tc_mc` |
| S2 | The filter sits after the buffer: with the ≈ 12 pF MIM of the area budget a 50 kHz pole needs ≈ 265 kΩ in series with the VBG pin, so 1 µA of load costs 265 mV and 4 nA already 0.1 %; no bench loads VBG. | The block states the DC current and capacitance that VBG drives, and every VBG bench applies both; the filter and buffer are arranged so that the pin's DC output resistance is low (the RC inside the buffer's loop or before it). | `unbuilt:bandgap.vbg_load` |
| S3 | A substrate ring with no metal strap to VSUB is still one closed, contacted piece: ring check, LVS (the substrate joins every tap) and simulation (no substrate resistance) all pass, while on silicon the ring floats. | The ring check traces each ring to the port of its declared net through Metal and vias only, the substrate not conducting, and reports `unstrapped` otherwise; a planted case with the strap removed must fail it. | `unbuilt:ringcheck.strap` |
| S4 | IZTAT is neither trimmed nor measured for its value: it follows rppd (≈ 9 µA at wcs, 11 µA at bcs) after the PTAT trim; a mirror ratio giving 7 µA would pass every row. | The ZTAT output is trimmed at its output mirror (by the PTAT code or a code of its own), and the trim bench prints `iztat_err_pct` against 10 µA, with a project row of ±2 % in `signoff/bandgap.toml` at every corner and sample. | `unbuilt:bandgap.iztat_trim` |
| S5 | BGOK 'high' has no defined level: on a 1 ms ramp BGOK follows VDD to ≈ 1.4 V, and a fixed 1.5 V threshold scores 0 µs of false high while logic on the same rail sees a valid high. | BGOK counts as high when it exceeds half the instantaneous VDD, from the lowest supply at which user logic can respond; the bench's BGOK reader has a test waveform in which BGOK follows VDD only early in the ramp, and it must report a false high. | `unbuilt:bandgap.bgok_level` |
