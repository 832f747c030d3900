# Symmetric hv NMOS differential pair (hx::nmos_pair)

## 1. Design

`hx::nmos_pair` draws an sg13_hv_nmos differential pair in one finger row
inside a substrate guard ring. Each side has `nf` fingers (even), placed in
units of four fingers in the order A B B A over the columns D1 S D2 S D1.
Both sides therefore share one centroid, and every source column carries
one finger of each side. The tail current divides equally over the source
straps, so their IR drop is common mode and does not appear as offset.

The row ends on D1 columns. Their strap resistance acts only through the
drain conductance, which makes it far less harmful than on a source.
`ndummy` dummy fingers at each end give the outer active fingers the same
poly and diffusion surroundings as the inner ones. The dummies' gates and
outer diffusions are tied to `VSUB`. Metal2 buses run below the row (S,
D1, D2) and above the gate heads (G1, G2).

The ports are listed in the table below.

| port | net |
|---|---|
| D1 | drain of side A |
| D2 | drain of side B |
| G1 | gate of side A |
| G2 | gate of side B |
| S | common source (tail) |
| VSUB | substrate ring, dummies and bulk |

## 2. Cells

The three signed-off sizes of `cells/primitives.tcl` are given below, with
w and l in um and nf counted per side.

| cell | w | l | nf | ndummy | tap_w |
|---|---|---|---|---|---|
| pair_s | 2 | 1 | 4 | 1 | 0.6 |
| pair_m | 5 | 2 | 4 | 1 | 0.6 |
| pair_l | 10 | 4 | 8 | 2 | 1 |

## 3. Bench

The pair bench (`benches/pair.sch`) runs the three cells on signoff's
extracted netlists with `parasitics = "rc"`. Each pair has a 20 uA tail,
its gates at VDD/2 and both drains held 0.5 V under VDD by the sources that
measure their currents. The offset `vos` is V(G1) − V(G2) at which
I(D1) = I(D2). The drain capacitances `cd1` and `cd2` are the small-signal
capacitance of each drain at the operating point (Vid = 0), taken from the
imaginary part of the holding source's current at 1 MHz with 1 V ac in that
source alone. Junctions, gate overlaps and wiring all count.
`cd_mismatch` is (cd1 − cd2) against the mean of the two, in %.

## 4. Systematic offset

The offsets below come from `signoff run signoff/primitives.toml` in the
`.ci/run` of a fresh clone at commit d2190d3 (2026-12-25), at the three
corners of the primitives' specification.
The limit of rows pair_vos_s, _m and _l is −100 to 100 uV.

| cell | tt (uV) | ss_wcs_3v0_hot (uV) | ff_bcs_3v6_cold (uV) |
|---|---|---|---|
| pair_s | −0.17 | −0.29 | −0.18 |
| pair_m | −0.07 | −0.35 | −0.07 |
| pair_l | −0.01 | −0.35 | −0.01 |

The bench was also run once outside CI at the crossings that the ranges
allow, by ngspice on signoff's tt deck of the same run with the corner
libraries, temperature and supply changed. The offsets at each crossing
are given below, all far inside the limit. The drain capacitances stayed
within 2 % of their tt values there.

| crossing | pair_s (uV) | pair_m (uV) | pair_l (uV) |
|---|---|---|---|
| ss, wcs passives, −40 °C, 3.0 V | −0.17 | −0.07 | −0.01 |
| ff, bcs passives, 125 °C, 3.0 V | −0.82 | −1.43 | −1.67 |
| ss, bcs passives, 125 °C, 3.6 V | −0.30 | −0.36 | −0.36 |
| ff, wcs passives, −40 °C, 3.0 V | −0.17 | −0.08 | −0.01 |

## 5. Drain capacitance

The drain capacitances from the same run are listed below. No limit is set
on them, and the stretch rows pair_cd1_X, pair_cd2_X and
pair_cd_mismatch_X of `signoff/primitives.toml` only report them.

| cell | corner | cd1 (fF) | cd2 (fF) | cd_mismatch (%) |
|---|---|---|---|---|
| pair_s | tt | 9.61 | 7.31 | 27.2 |
| pair_s | ss_wcs_3v0_hot | 9.77 | 7.40 | 27.6 |
| pair_s | ff_bcs_3v6_cold | 9.46 | 7.22 | 26.9 |
| pair_m | tt | 19.06 | 14.25 | 28.9 |
| pair_m | ss_wcs_3v0_hot | 19.44 | 14.47 | 29.3 |
| pair_m | ff_bcs_3v6_cold | 18.69 | 14.03 | 28.5 |
| pair_l | tt | 64.81 | 53.42 | 19.3 |
| pair_l | ss_wcs_3v0_hot | 66.01 | 54.29 | 19.5 |
| pair_l | ff_bcs_3v6_cold | 63.67 | 52.58 | 19.1 |

The pair is symmetric in offset but not in drain load. A row of nf/2 units
has nf/2 + 1 D1 columns against nf/2 D2 columns, and both dummies put a
drain on D1's end columns. D1's bus and straps are longer too. On the
extracted pair_m, D1 touches six device terminals with 5.7 um² of junction
area, and D2 four terminals with 3.8 um². A circuit that needs equal drain
loads (a comparator, or a pair driving a folded cascode at high frequency)
must allow for cd1 being 21 to 34 % above cd2. A two-row
cross-coupled option that makes the two drains equal is planned with the
PMOS pair.

The junction part of cd1_m and cd2_m is checked against a hand calculation
by `tests/pair_bench.test` (case pair-cd-junction-hand, limit 10 %). The
hand calculation sums C0 (1 + V/VBIR)^−P for the bottom, STI edge and gate
edge of every terminal on the net, with the extracted ad, pd, as and ps, the
card's swjuncap = 3 split of the perimeter and the parameters of
sg13g2_hv_nmos_psp in the kit's model card, at 2.8 V of reverse bias. The
simulated junction part is the bench's figure with the three zero-bias
junction capacitances doubled, less the figure at the corner's own values.
A run of that case at commit 8672504, with its tolerance set to zero so
that it printed both figures, gave 3.58 fF simulated against 3.56 fF by
hand on D1, and 2.39 fF against 2.38 fF on D2, so the junctions make up
about a fifth of each drain's figure.

## 6. How the offset was brought down

Four layouts were signed off in turn on 2026-12-25, each with the same
bench at the same corners. The worst corner of each is given below, in uV.

| layout | pair_s | pair_m | pair_l |
|---|---|---|---|
| 1. units S D1 S D2 S D2 S D1 S (A A B B B B A A), one Via1 a source column, 0.8 um source bus, dummy diffusions on S | −22.7 | −19.0 | −10.0 |
| 2. as 1, three Via1 a source column, 1.25 um source bus | −11.6 | −8.4 | −5.1 |
| 3. as 2, dummy outer diffusions on VSUB | −9.0 | −6.3 | −4.0 |
| 4. units D1 S D2 S D1 (A B B A), rows end on D1 (the layout drawn now) | −0.29 | −0.35 | −0.35 |

The cause was found on layout 3 by re-running its tt deck with the extracted
resistors of all nets but one set to 0.1 mOhm (ngspice, in a scratch
folder). For pair_s this gave −8.8 uV with only S's resistors, +0.6 uV with
only D1's, −0.6 uV with only D2's, and under 0.1 uV for G1, G2 or VSUB
alone. With all resistors at 0.1 mOhm it gave −0.06 uV. In the source-ended
units the end source columns carry one A finger each, while every inner
source column carries two fingers. Side A's sources then sit lower on the
strap resistance, and side A is the stronger side (vos < 0). In A B B A
units every source column carries one finger of each side, which puts the
source IR drop in common mode.
