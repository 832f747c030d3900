# Binary-grouped hv PMOS mirror (hx::pmos_mirror)

## 1. Design

`hx::pmos_mirror` draws an sg13_hv_pmos current mirror in one finger row
inside an n-well guard ring. Every finger has the same w and l. A unit is
two fingers on one drain column (columns S D S), and neighbouring units
share their source columns, so every active finger has a source column on
one side and its own drain column on the other. The units form a reference
group of `nref` units, a base group of `nbase` units and binary groups of
1, 2, 4 … 2^(bits−1) units, each with a drain net of its own. The output of
a trim code is the base current plus the currents of the groups whose bits
are set, and each group's nominal ratio to the reference is its unit count
over `nref`.

The groups are interdigitated about the row centre. Every group takes
mirrored pairs of unit slots, which puts its centroid exactly at the centre.
A group with an odd unit count also takes one single slot, and the singles
fill the innermost slots, the smallest group first. The pairs of each group
are spread evenly over the half row. A single sits half a unit (one finger
pitch) or a whole unit (two pitches) from the centre, so a mirror in which
some group's centroid would lie more than one finger pitch off centre is
refused. Such a mirror has three odd groups with the reference or the base
group of one unit, and the error names the group and suggests an even count.
`ndummy` dummy fingers at each end have their gates and outer columns on
`VNW`.

Metal2 buses run below the row (S, 2 um wide, then DR, DB and D0 … 0.5 um
each) and above the gate heads (G). Each column is strapped in Metal1 to its
bus with as many Via1 as the bus holds. The source bus carries the whole
row's current, and its IR drop sets the ratio errors of section 5. The
n-well ring (`VNW`) also ties the dummies.

With `switches 1` every unit becomes four fingers on the columns
S D OUT D S. The two inner fingers are series switches from the group's
drain to `OUT` (to `RO` for the reference), with gates `T0 …` for the binary
groups and `TON` for the reference and base groups, which stay on. Every
group's switch has as many fingers as its mirror devices, so all groups see
the same switch drop. A single slot then lies two or four pitches from the
centre, so a switched mirror needs even `nref` and `nbase`.

Every generator of the package refuses a row whose diffusion would lie
farther than 20 um from its ring's tap (LU.a for p+ in an n-well, LU.b for
n+ in the substrate). The kit's deck reported LU.a on a mirror with 50 um
fingers 20 um long at the point (142.81, 23.125), and the generator's own
figure for that row, 28.525 um at y = 23.125 um, is checked in
`tests/reach.test`.

The ports are listed in the table below.

| port | net |
|---|---|
| DR | drain of the reference group (tie to G for a diode) |
| DB | drain of the base group |
| D0 … D(bits−1) | drain of binary group k, 2^k units |
| G | common gate |
| S | common source |
| VNW | n-well, ring, dummies and bulk |
| OUT, RO | with switches: summed output, reference output |
| TON, T0 … | with switches: gates of the always-on and the binary switches |

## 2. Cells

The three signed-off sizes of `cells/primitives.tcl` are given below, with
w and l in um and nref and nbase in units. The 6-bit sizes have the bit
count of the bandgap's PTAT trim. Area and wiring capacitance come from the
sign-off run named in section 5.

| cell | bits | nref | nbase | w | l | ndummy | tap_w | fingers | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| mirror_s | 4 | 3 | 4 | 1 | 1 | 1 | 0.6 | 44 + 2 | 856.9 | 133.4 |
| mirror_m | 6 | 8 | 8 | 2 | 2 | 1 | 0.6 | 158 + 2 | 5844.2 | 957.7 |
| mirror_l | 6 | 4 | 4 | 4 | 4 | 2 | 1 | 142 + 4 | 11589.5 | 1655.0 |

## 3. Centroids

`make centroids` reads every group's finger count and centroid from Magic's
extraction of the built GDS, and writes them to
`doc/primitives/pmos_mirror_centroids.md`, which sign-off compares with the
report it writes. Every group of mirror_m and mirror_l is centred exactly.
mirror_s has an even number of units (22) and two odd groups, so b0 lies
one pitch (+1.380 um) and the reference a third of a pitch (−0.460 um)
from the centre. `tests/centroids.test` compares these figures with a hand
count of the unit order within 1 nm, and shows that a doubled pitch or two
swapped groups fail the comparison.

## 4. Bench

The mirror bench (`benches/mirror.sch`, typed out by `benches/mirror_sch.tcl`
from the listed cells) runs the three cells on signoff's extracted netlists
with `parasitics = "rc"`. S and VNW are on VDD. The reference is a diode
fed by an ideal sink of nref × 0.5 uA, and the drain of every other group is
held at the diode's voltage through a 0 V ammeter, so channel-length
modulation stays out of the ratios. The figures are listed below.

| figure | meaning |
|---|---|
| ratio_err_X_pct | 100 (I_k nref / (I_ref 2^k) − 1) of the binary group with the largest magnitude, sign kept (rows mirror_ratio_s, _m, _l) |
| base_err_X_pct | the base group against nbase / nref |
| dnl_X_lsb | largest \|DNL\| over every code, the LSB being the mean step |
| dnl_lsb | the larger of the 6-bit sizes' figures (row mirror_dnl) |
| i_X_ref_ua, i_X_base_ua, i_X_bK_ua | group currents in uA |

With held drains the output at code c is the base current plus the groups
whose bits are set, so the step into code c is I_k less the sum of the
groups below k, k being the lowest set bit of c. The bench computes the DNL
that way. `tests/mirror_bench.test` enumerates all 64 codes from the group
currents that the bench printed on the extracted cells at tt (case
mirror-dnl-hand-extracted, tolerance 1e-4 LSB), and the case passed in the
CI run named in section 5. A run of it on the same layout in a working copy
gave 0.00179142 LSB by hand for mirror_l against the bench's 0.00179145.

## 5. Ratio and DNL

The figures below come from `signoff run signoff/primitives.toml` in the
`.ci/run` of a fresh clone at commit ff3e931 (2026-12-25), at the three
corners of the primitives' specification. The limit of rows mirror_ratio_s,
_m and _l is −0.5 to 0.5 %, and that of mirror_dnl is 0.5 LSB.

| cell | figure | tt | ss_wcs_3v0_hot | ff_bcs_3v6_cold |
|---|---|---|---|---|
| mirror_s | ratio_err (%) | 0.0034 | 0.0028 | 0.0041 |
| mirror_s | base_err (%) | −0.0012 | −0.0010 | −0.0014 |
| mirror_s | dnl (LSB) | 0.00005 | 0.00004 | 0.00006 |
| mirror_m | ratio_err (%) | 0.101 | 0.083 | 0.119 |
| mirror_m | base_err (%) | 0.0036 | 0.0030 | 0.0043 |
| mirror_m | dnl (LSB) | 0.0012 | 0.0010 | 0.0015 |
| mirror_l | ratio_err (%) | 0.150 | 0.123 | 0.177 |
| mirror_l | base_err (%) | 0.0059 | 0.0048 | 0.0069 |
| mirror_l | dnl (LSB) | 0.0018 | 0.0015 | 0.0021 |

The worst group of each size is b0, the one-unit group at the centre of the
row, which draws about 0.1 to 0.18 % more than its share. The source bus is
fed at its middle, where the S port is labelled, so the centre fingers see
the least IR drop, while the reference and the large groups are spread over
the whole row. With the extracted resistances of S alone set to 0.1 mOhm in
signoff's tt deck of the same run (ngspice, in a scratch folder), every
ratio error fell below 0.0001 % and dnl_lsb to 0.00001 LSB. The error grows
with the row's length, which is why mirror_l, about 640 um long, is the
worst. The tt figures stayed the same to four digits with reltol taken
from ngspice's default of 1e-3 down to 1e-7, in a scratch run of the tt
deck of an earlier sign-off run on the same layout.

The bench was also run once outside CI at the crossings that the ranges
allow, by ngspice on signoff's tt deck of the same run with the corner
libraries, temperature and supply changed. Every figure stays far inside
its limit, and the cold crossings are the worst.

| crossing | ratio_err s / m / l (%) | dnl_lsb |
|---|---|---|
| ss, wcs passives, −40 °C, 3.0 V | 0.0040 / 0.117 / 0.174 | 0.0021 |
| ff, bcs passives, 125 °C, 3.0 V | 0.0029 / 0.084 / 0.125 | 0.0015 |
| ss, bcs passives, 125 °C, 3.6 V | 0.0028 / 0.083 / 0.123 | 0.0015 |
| ff, wcs passives, −40 °C, 3.0 V | 0.0041 / 0.119 / 0.177 | 0.0021 |

The passive corners cannot move these figures, because the extracted
mirrors hold only MOS devices and wiring.
