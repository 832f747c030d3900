# Differential pairs (hx::nmos_pair, hx::pmos_pair)

## 1. Design

`hx::nmos_pair` draws an sg13_hv_nmos differential pair inside a substrate
guard ring, and `hx::pmos_pair` the same pair of sg13_hv_pmos inside an
n-well ring. Both are one generator body in `hervex/pair.tcl`, and the kind
sets the device, the ring and the bulk net (`VSUB` or `VNW`). The n-well
ring's net `VNW` is a port of its own, apart from `S`, so the user ties the
PMOS bulk to the source or to VDD. The PMOS pair is the input pair of the
bandgap's folded-cascode amplifier, whose inputs sit at VBE (about 0.52 V
hot to 0.87 V cold), where an NMOS pair with its tail has no headroom.

Each side has `nf` fingers (even), placed in units of four fingers in the
order A B B A over the columns D1 S D2 S D1. Both sides therefore share one
centroid, and every source column carries one finger of each side. The tail
current divides equally over the source straps, so their IR drop is common
mode and does not appear as offset. `ndummy` dummy fingers at each end give
the outer active fingers the same poly and diffusion surroundings as the
inner ones. The dummies' gates and outer diffusions are tied to the bulk
net. Metal2 buses run below the row (S, D1, D2) and above the gate heads
(G1, G2).

In one row (`rows 1`) the row ends on D1 columns, and the dummies' drains
sit on D1. D1 then carries more capacitance than D2 (section 5). With
`rows 2` the cell holds two rows of nf/2 fingers a side, so nf must be a
multiple of 4. The lower row is A B B A … and the upper row B A A B …,
drawn upside down above the first with its gate buses facing the first
row's. The cell then maps onto itself when turned half a turn with A and B
swapped. D1 takes the end columns and dummy drains of the lower row and D2
those of the upper row, and both drains have the same diffusion, wiring and
neighbours. Metal3 risers beside the rows join each net's two buses: S at
both ends, D1 and G1 on the left, D2 and G2 on the right. D1, G1 and S are
labelled on the lower row's buses and D2 and G2 on the upper row's.

The ports are listed in the table below.

| port | net |
|---|---|
| D1 | drain of side A |
| D2 | drain of side B |
| G1 | gate of side A |
| G2 | gate of side B |
| S | common source (tail) |
| VSUB or VNW | the ring, the dummies and the bulk |

## 2. Cells

The signed-off pairs of `cells/primitives.tcl` are given below, with w and
l in um and nf counted per side. ppair_l is the amplifier's input device
of the plan, about 330 um² a side, until `blocks/bandgap/sizes.tcl` sets
it. pairx_m is pair_m's device drawn in two rows.

| cell | kind | w | l | nf | ndummy | tap_w | rows | W·L a side (um²) |
|---|---|---|---|---|---|---|---|---|
| pair_s | NMOS | 2 | 1 | 4 | 1 | 0.6 | 1 | 8 |
| pair_m | NMOS | 5 | 2 | 4 | 1 | 0.6 | 1 | 40 |
| pair_l | NMOS | 10 | 4 | 8 | 2 | 1 | 1 | 320 |
| pairx_m | NMOS | 5 | 2 | 4 | 1 | 0.6 | 2 | 40 |
| ppair_s | PMOS | 2 | 1 | 4 | 1 | 0.6 | 1 | 8 |
| ppair_m | PMOS | 5 | 2 | 4 | 1 | 0.6 | 1 | 40 |
| ppair_l | PMOS | 8.25 | 5 | 8 | 2 | 1 | 2 | 330 |

`make pairrows` reads each row's finger pattern, end columns, dummy drains
and both sides' centroids from Magic's extraction of the built GDS
(`doc/checks/pairrows.md`, report in `doc/primitives/pair_rows.md`). At
commit 1d9b182 every listed pair read as its parameters give, with both
centroids at the same point.

## 3. Benches

The bench `pair` (`benches/pair.sch`) runs pair_s, pair_m and pair_l, and
the bench `ppair` (`benches/ppair.sch`) runs ppair_s, ppair_m, ppair_l and
pairx_m, both on signoff's extracted netlists with `parasitics = "rc"`.
Each pair has a 20 uA tail and both drains held at one voltage by the
sources that measure their currents. The conditions are given below.

| cells | tail | gates | drains | bulk |
|---|---|---|---|---|
| pair_s, pair_m, pair_l, pairx_m | S to ground | VDD/2 | VDD − 0.5 V | VSUB on ground |
| ppair_s, ppair_m, ppair_l | VDD into S | 0.7 V | 0.5 V | VNW on VDD |

The offset `vos` is V(G1) − V(G2) at which I(D1) = I(D2). For an NMOS pair a
positive vos means side A is the weaker device. A PMOS turns on as its
gate falls, so for a PMOS pair a positive vos means side A is the stronger.
The drain capacitances `cd1` and `cd2` are the small-signal capacitance of
each drain at the operating point (Vid = 0), taken from the imaginary part
of the holding source's current at 1 MHz with 1 V ac in that source alone.
Junctions, gate overlaps and wiring all count. `cd_mismatch` is
(cd1 − cd2) against the mean of the two, in %.

## 4. Systematic offset

The offsets below come from `signoff run signoff/primitives.toml` in a
clone of main at commit 1d9b182, pinned to two cores (2026-12-25), at the
three corners of the primitives' specification. The limit of the
specification's rows pair_vos_s, _m and _l is −100 to 100 uV, and the
project rows ppair_vos_s, _m, _l and pairx_vos_m hold the same bound.

| cell | tt (uV) | ss_wcs_3v0_hot (uV) | ff_bcs_3v6_cold (uV) |
|---|---|---|---|
| pair_s | −0.17 | −0.29 | −0.18 |
| pair_m | −0.07 | −0.35 | −0.07 |
| pair_l | −0.01 | −0.35 | −0.01 |
| pairx_m | −0.0003 | −0.0003 | −0.0004 |
| ppair_s | 0.04 | 0.74 | 0.05 |
| ppair_m | 0.02 | 1.22 | 0.04 |
| ppair_l | 0.00003 | 0.00003 | 0.00003 |

The two-row cells are symmetric to the solver's residue, because their
layout maps onto itself with the sides swapped.

Both benches were also run once outside CI at the crossings that the
ranges allow, by `tests/probes/crossings.sh` on signoff's tt deck with the
corner libraries, temperature and supply changed. The pair bench ran at
commit d2190d3, and the ppair bench on the deck of
`signoff sim signoff/primitives.toml ppair --corner tt` at commit 1d9b182.
The offsets at each crossing are given below, all far inside the limit.

| crossing | pair_s | pair_m | pair_l | ppair_s | ppair_m | ppair_l | pairx_m |
|---|---|---|---|---|---|---|---|
| ss, wcs passives, −40 °C, 3.0 V | −0.17 | −0.07 | −0.01 | 0.04 | 0.01 | 0.00003 | −0.0004 |
| ff, bcs passives, 125 °C, 3.0 V | −0.82 | −1.43 | −1.67 | 2.10 | 2.57 | 0.00004 | −0.0003 |
| ss, bcs passives, 125 °C, 3.6 V | −0.30 | −0.36 | −0.36 | 0.82 | 1.39 | 0.00003 | −0.0003 |
| ff, wcs passives, −40 °C, 3.0 V | −0.17 | −0.08 | −0.01 | 0.04 | 0.02 | 0.00004 | −0.0004 |

The drain capacitances stayed within 2 % of their tt values at every
crossing, and the cd_mismatch of ppair_l and pairx_m stayed under 0.001 %.

## 5. Drain capacitance

The drain capacitances from the same sign-off run are listed below. The
project rows ppair_cd_mismatch_l and pairx_cd_mismatch_m hold the two-row
cells within ±2 % at every corner. The other figures are stretch rows that
only report.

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
| pairx_m | tt | 22.94 | 22.94 | 0.0009 |
| pairx_m | ss_wcs_3v0_hot | 23.33 | 23.33 | 0.0007 |
| pairx_m | ff_bcs_3v6_cold | 22.58 | 22.58 | 0.0010 |
| ppair_s | tt | 7.93 | 6.09 | 26.3 |
| ppair_s | ss_wcs_3v0_hot | 8.10 | 6.20 | 26.5 |
| ppair_s | ff_bcs_3v6_cold | 7.80 | 6.00 | 26.0 |
| ppair_m | tt | 14.79 | 11.18 | 27.8 |
| ppair_m | ss_wcs_3v0_hot | 15.19 | 11.45 | 28.1 |
| ppair_m | ff_bcs_3v6_cold | 14.46 | 10.96 | 27.6 |
| ppair_l | tt | 60.00 | 60.00 | −0.0001 |
| ppair_l | ss_wcs_3v0_hot | 61.13 | 61.13 | −0.0001 |
| ppair_l | ff_bcs_3v6_cold | 59.10 | 59.10 | −0.0001 |

A one-row pair is symmetric in offset but not in drain load. A row of nf/2
units has nf/2 + 1 D1 columns against nf/2 D2 columns, and both dummies put
a drain on D1's end columns. D1's bus and straps are longer too. On the
extracted pair_m, D1 touches six device terminals with 5.7 um² of junction
area, and D2 four terminals with 3.8 um². A circuit that needs equal drain
loads (a comparator, or a pair driving a folded cascode at high frequency)
should take the two-row form, which costs about 57 % more area at pair_m's
device (544.3 against 347.2 um²).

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
about a fifth of each drain's figure. `tests/ppair_bench.test` holds
pairx_m's extracted drains within 2 % of each other, and pair_m's cd1 above
its cd2 in the same deck, where a deck with the drains swapped flips the
sign.

## 6. Offset sigma

The stretch rows pair_vos_sigma_X, ppair_vos_sigma_X and pairx_vos_sigma_m
give the sigma of each pair's offset over 30 mismatch samples at tt, on the
extracted netlist. `make sigma` sets each beside the Pelgrom estimate
sqrt(2)·A_VT/sqrt(W·L) of one side, with A_VT read from the kit's hv
mismatch library (7 mV·um for sg13_hv_nmos and 4.5 mV·um for sg13_hv_pmos)
and W·L from the cell list (`doc/checks/sigma.md`). The figures below come
from the same sign-off run as section 4, through `checks/sigma.tcl`, and
the table is kept in `doc/primitives/pair_offset_sigma.md`. A sigma of 30
samples lies within 0.744 to 1.256 of the true sigma with 95 %
probability (chi-square with 29 degrees of freedom).

| cell | W·L a side (um²) | Pelgrom sigma (uV) | 30-sample sigma (uV) | ratio |
|---|---|---|---|---|
| pair_s | 8 | 3500.0 | 3826.0 | 1.093 |
| pair_m | 40 | 1565.2 | 1213.5 | 0.775 |
| pair_l | 320 | 553.4 | 568.3 | 1.027 |
| pairx_m | 40 | 1565.2 | 1623.4 | 1.037 |
| ppair_s | 8 | 2250.0 | 2328.4 | 1.035 |
| ppair_m | 40 | 1006.2 | 850.6 | 0.845 |
| ppair_l | 330 | 350.3 | 361.6 | 1.032 |

Every ratio lies inside the range. pair_m's sigma, 23 % under the estimate,
is the spread of its 30 samples and not the layout. The seeds 1 to 30 drew
a threshold difference between its sides with a sigma of 1216.6 uV, 22 %
under the kit's 1565.2 uV, and the offset follows that draw within 0.3 %.
Over 300 samples the same bench gives 1486.8 uV (ratio 0.950) on the
extracted cell and 1690.1 uV (1.080) on the schematic pair, both inside the
300-sample range of 0.920 to 1.080 (`doc/checks/sigma.md` section 6, runs
2 and 3). pairx_m, the same device in two rows, gave 1623.4 uV over its own
30 draws. ppair_l, the amplifier's input device, gives 0.36 mV, inside the
plan's 0.5 mV budget for the core amplifier's input-referred offset before
the folding devices count.

The sigma rows add 30 runs of each bench at tt. Two sign-off runs of
`signoff/primitives.toml` in clones of main at commit 1d9b182, each pinned
to two cores of this machine, took 172 s with the seven rows and 149 s
without them (spec check 146 s against 127 s), so the rows add about 20 s
to the primitives' sign-off, which the plan gives 5 min.

## 7. How the offset was brought down

Four layouts of the one-row NMOS pair were signed off in turn on
2026-12-25, each with the same bench at the same corners. The worst corner
of each is given below, in uV.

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

## 8. How the two rows were made equal

The first two-row layout (commit 2baa6d2) placed the second row upright
above the first, its buses a copy of the first row's with D1 and D2 swapped.
It passed drc and lvs, but `signoff sim signoff/primitives.toml ppair` gave
ppair_l a cd_mismatch of 3.10 % at tt (3.05 % and 3.15 % at the other two
corners) and pairx_m 1.33 %, so ppair_l missed its ±2 % row. On the
extracted ppair_l the second row's lowest bus, D1, lay next to the first
row's top bus, G2, and coupled 4.73 fF to it, while D2's lowest bus faced
the ring and coupled 0.06 fF to G1. The second row is now drawn upside
down (commit 1d9b182), which gives the layout its half-turn symmetry, and
the mismatch fell to 0.0001 % for ppair_l and 0.0009 % for pairx_m at tt.
