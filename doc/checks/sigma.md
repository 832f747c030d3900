# Pair offset sigma

`make sigma` sets the random offset of every listed pair cell beside the
Pelgrom estimate of the kit's mismatch model. The offsets are the stretch
rows `pair_vos_sigma_s/m/l`, `ppair_vos_sigma_s/m/l` and
`pairx_vos_sigma_m` of `signoff/primitives.toml`, each the sigma of the
bench's `vos` over 30 mismatch samples at tt on the extracted netlist.
`checks/sigma.tcl` reads them from the report of the last signoff run,
`build/signoff/primitives/report.json`, and runs no simulation. It writes
the comparison to `build/sigma/pair_offset_sigma.md` and prints one line a
cell and a summary line.

## 1. Estimate

The estimate of one cell is sqrt(2) A_VT / sqrt(W L), where W L is the
gate area of one side: nf fingers of w x l, as the cell list gives them,
whatever the number of rows. A_VT is read from the kit and never typed in.
The kit's `sg13g2_moshv_mod_mismatch.lib` gives every instance of
`sg13_hv_nmos` and `sg13_hv_pmos` the line
`delvto='agauss(0, X_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'`,
so X_delvto_mm is A_VT in V um over the instance's own W L in um2. The
extracted netlist has one instance a finger, each with its own draw, and a
side's shift is the mean of its fingers', so the side spreads by A_VT over
the root of its whole area. The kit values read are given in the table
below.

| parameter (`sg13g2_moshv_mismatch.lib`) | NMOS | PMOS | read |
|---|---:|---:|---|
| X_delvto_mm (A_VT) | 7 mV um | 4.5 mV um | yes |
| X_factuo_mm | 0.005 um | 0.004 um | yes |
| X_dw_mm, X_dl_mm | 3 nm | 3 nm | no |

The script reads the delvto and factuo lines of both subcircuits and fails
unless every device line of each has exactly the form above, blanks aside.
A kit that sizes the spread in another way therefore stops the check
instead of giving a wrong estimate.

## 2. Range of a sampled sigma

A sigma s of n samples of a normal spread with true sigma σ satisfies
(n - 1) s² / σ² ~ χ² with n - 1 degrees of freedom. With the estimate as σ,
the ratio s / σ lies between sqrt(χ²(0.025) / (n - 1)) and
sqrt(χ²(0.975) / (n - 1)) with 95 % probability. The distribution is
tcllib's `math::statistics::cdf-chisquare`, and the script finds each
quantile from it in 200 bisection steps, taking n from the report. For 30
samples the range is 0.743873 to 1.255639, and for 300 it is 0.920 to
1.080. The tests hold the 30-sample range to those figures within 1e-5,
the quantiles for 29 degrees of freedom within 5e-4 of the printed tables
(16.047 and 45.722), and those for 2 degrees against -2 ln(1 - p). A
quantile 0.01 off, or a range end 2e-5 off, fails the same comparison.

A ratio outside its range is printed and named in the table, but it does
not fail the check. The rows are stretch rows, and with seven cells one
ratio outside a 95 % range is expected about once in three sets of seeds.

## 3. Inputs

Each input is read as given in the table below, and any of the faults
listed fails the check with exit status 1 and no table.

| input | read from | fails on |
|---|---|---|
| report | `build/signoff/primitives/report.json` | a missing or unreadable file, no spec check, no name or version |
| sigma row | the figure `spec.ROW` of the spec check and its note | a missing row, a figure that is not a positive number, a note that is missing, twice, not "sigma of N samples" at tt, or differs from the figure |
| kit values | `$PDK_ROOT/KIT/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib` | a missing file or kit folder (kit `nokit`), a value missing, set twice or not a positive number |
| kit formula | `sg13g2_moshv_mod_mismatch.lib` in the same folder | a delvto or factuo line in another form, fewer such lines than device lines, no `.subckt` of the model |
| cells | the cell list (`HX_LIST`, else `cells/primitives.tcl`) | no pair cell, a parameter outside its range, a name that is not STEM_SIZE, a cell without a row |

The row of a cell STEM_SIZE is STEM_vos_sigma_SIZE, so `pairx_m` reads
`pairx_vos_sigma_m`. Cells of `hx::nmos_pair` are NMOS and those of
`hx::pmos_pair` are PMOS.

## 4. Output

The table's first line names the command, the report, the signoff version
and configuration name of the run, and the time the report was written. Its
columns are listed in the table below.

| column | meaning |
|---|---|
| cell, kind, rows | the listed cell, NMOS or PMOS, and its rows parameter |
| W L a side (um2) | nf w l |
| A_VT (mV um) | X_delvto_mm of the kind |
| Pelgrom sigma (uV) | sqrt(2) A_VT / sqrt(W L) |
| samples, sigma (uV) | n and the row's figure |
| ratio | sigma over the Pelgrom sigma |
| 95 % range of the ratio, ratio in range | section 2, and yes or no |

The printed lines have the form `pair_m sigma: 1213.5 uV over 30 samples,
Pelgrom 1565.2 uV, ratio 0.775, inside the 95 % range 0.744 to 1.256`,
followed by `sigma: N pair cells, N inside the range, N outside, N failed`
and the failed cells' names.

## 5. Terms left out

The kit spreads the mobility factor factuo by X_factuo_mm over the root of
W L as well. Its part of the offset, sqrt(2) X_factuo_mm / (gm/Id) /
sqrt(W L), adds in quadrature and is left out of the estimate. The gm/Id of
side A was read by op runs of the bench decks at tt (the 300 samples of run
2 in section 6 for the bench pair, one sample for the bench ppair). It was
11.3 to 12.0 /V for pair_s, pair_m and pairx_m, 14.3 /V for pair_l, and 6.5
to 7.6 /V for the three PMOS pairs. There factuo
raises the estimate by at most 0.2 % (NMOS) and 0.9 % (PMOS). The table's
note works the same sum at 5 /V, under every pair, where it is 1.0 % and
1.6 %. The kit's X_dw_mm and X_dl_mm are absolute (3 nm an instance, not
scaled by area) and are not read. With Id proportional to W / L they add
about 100 uV to pair_m in its layout, where the four fingers of a side
average their draws, and about 190 uV to its schematic, which draws once
for the whole side.

## 6. The middle NMOS pair at 30 samples

At the last review pair_m gave 1.21 mV over 30 samples against the 1.57 mV
estimate, 23 % short, while pair_s and pair_l came within 10 %. The
shortfall is the spread of the 30 samples, not the layout. The ratio 0.775
lies inside the 30-sample range of 0.744 to 1.256, and the runs below show
where it comes from.

The runs are listed in the table below, all at tt with signoff 1.6c on the
cells built at commit 1d9b182. Run 1 used the scratch configuration
`build/scratch/sigma.toml`, which held the [library] of
`signoff/primitives.toml`, the benches pair and ppair and the seven sigma
rows. Its report is `tests/fixtures/sigma/report.json`. Run 3 used
`netlists/CELL.spice`, whose pair_m is the two devices XMA and XMB
(`sg13_hv_nmos w=20u l=2u ng=4`) and the off dummy XMD, without layout.
Signoff ran the samples side by side on the 8 cores of this machine, so the
CPU time is the better guide for the 2 cores of CI.

| run | command | netlist | samples | pair_s (uV) | pair_m (uV) | pair_l (uV) | wall | CPU |
|---|---|---|---:|---:|---:|---:|---:|---:|
| 1 | `signoff run build/scratch/sigma.toml --only spec` | extracted | 30 | 3826.0 | 1213.5 | 568.3 | 14 s | not taken |
| 2 | `signoff sim signoff/primitives.toml pair --corner tt --samples 300` | extracted | 300 | 3459.0 | 1486.8 | 559.3 | 36 s | 186 s |
| 3 | `signoff sim signoff/primitives.toml pair --corner tt --samples 300 --schematic` | schematic | 300 | 3612.9 | 1690.1 | 582.6 | 16 s | 76 s |

Run 1 also measured the bench ppair and covers all seven rows. Run 2 was
repeated once with the same figures (33 s wall, 209 s CPU). The samples of
both runs use the seeds 1 to 300 in order, and the first 30 of run 2 give
run 1's figures exactly. Against the estimate, run 2 gives the ratios
0.988, 0.950 and 1.011, and run 3 gives 1.032, 1.080 and 1.053. The
300-sample range is 0.920 to 1.080, so every ratio lies inside it, with
pair_m of run 3 at its upper edge (1.0797).

The threshold shifts that the kit drew were then read back. Each sample's
deck, as signoff wrote it, was run again with an op analysis in place of
the bench's control block, with the same seed and so the same draw, and
printed the delvto, gm and Id of every device of the pair. The shift of a
side is the gm-weighted mean of its fingers' delvto, and ΔVT is A's less
B's. The table below compares the sigma of ΔVT with that of the offset for
pair_m.

| run | samples | sigma of vos (uV) | sigma of ΔVT (uV) | sigma of vos - ΔVT (uV) | correlation |
|---|---:|---:|---:|---:|---:|
| 1 (seeds 1 to 30 of run 2) | 30 | 1213.5 | 1216.6 | 156.1 | 0.992 |
| 2 | 300 | 1486.8 | 1465.1 | 144.7 | 0.995 |
| 3 | 300 | 1690.1 | 1668.3 | 207.2 | 0.993 |

The seeds 1 to 30 drew a ΔVT spread of 1216.6 uV between pair_m's sides,
22 % under the kit's 1565.2 uV, and the offset follows the draw to within
0.3 %. What remains, 145 to 156 uV in the layout and 207 uV in the
schematic, matches the factuo, dw and dl terms of section 5 (about 140 and
210 uV by hand), and is larger without the layout. The same device drawn
in two rows, pairx_m, gave 1623.4 uV (ratio 1.037) over its own 30 draws in
run 1.
