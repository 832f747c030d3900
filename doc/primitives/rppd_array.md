# rppd ratio array (hx::rppd_array)

## 1. Design

`hx::rppd_array` draws two resistors, A and B, from identical rppd unit bars
in one row inside a substrate guard ring. Every bar has the body w × l (the
unsalicided p+ poly that Magic calls `pres`), a poly head at each end and
one row of contacts across each head. A is `na` bars in series. B takes
`ratio` × `na` units: whole bars in series where that is a whole number, or
else series segments of equal parallel bars, with the fewest bars that give
the ratio exactly. A ratio that needs more than 64 active bars is refused,
and the error names the nearest ratio that whole bars give within 64 (for
example 10 for a ratio of 10.25 with `na` 1, whose exact form would take 164
bars). The bandgap sizes its R1 and R2 through `na` and `ratio`, because R1
is `na` bars of a chosen w and l.

The resistor with fewer bars takes slots spread evenly over the row and
mirrored about its centre, so A's and B's centroids coincide. Only where
both counts are odd and the row is even does the middle bar sit half a slot
off, which leaves the two centroids at most one bar pitch apart. `ndummy`
dummy bars at each end have both heads strapped in Metal1 to the ring
(`VSUB`). The bar pitch is w + 0.48 um, the spacing that the kit's own Magic
rppd generator draws.

Each head's contact row lies exactly 0.2 um from the body's end (Rppd.c,
minimum and maximum), where Magic writes the edge of the salicide block. The
bars' series connections run on Metal2 tracks above and below the row, one
for A and one for B on each side. A's track is the inner one at the top and
the outer one at the bottom, and B's the other way round, so every bar has
one short and one long lead in Metal1. The Metal2 links between A's bars,
which lie farther apart than B's, add more wiring to A, and this sets the
small ratio errors of section 5. Every node of a resistor has a track piece
that spans the bars it joins, and the ports A1, A2, B1 and B2 are labelled
on the pieces at the resistors' ends. Magic's GDS output of rppd has no
EXTBlock (111/0), so the generator adds it as a mask hint
(`MASKHINTS_EXTBLOCK`), one rectangle over every bar's poly grown by 0.18 um
(Rppd.d). Contacts are square cuts, never bars (CntB.h1).

The ports are listed in the table below.

| port | net |
|---|---|
| A1, A2 | ends of resistor A (A1 at the bottom track) |
| B1, B2 | ends of resistor B (B1 at the bottom track) |
| VSUB | substrate ring, dummy bars and the bars' bulk |

## 2. Cells

The three signed-off sizes of `cells/primitives.tcl` are given below, with w
and l in um. Area and wiring capacitance come from the sign-off run named in
section 5.

| cell | ratio | na | B | w | l | ndummy | tap_w | bars | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| rppd_s | 4 | 2 | 8 in series | 1 | 5 | 1 | 0.6 | 10 + 2 | 238.7 | 19.8 |
| rppd_m | 10.25 | 4 | 41 in series | 1 | 10 | 1 | 0.6 | 45 + 2 | 1201.5 | 120.0 |
| rppd_l | 16 | 1 | 16 in series | 2 | 20 | 2 | 1 | 17 + 4 | 1526.2 | 127.2 |

## 3. Drawn ratio

Signoff's lvs merges series resistors and matches each merged size within 1
%, so a chain one bar short fails it, but a bar a little short in a long
chain passes. `make ratios` therefore reads each array's bars from its
netlist extracted by `signoff extract`, finds the bars between A1 and A2 and
between B1 and B2, solves each as a network of l / w squares with the wiring
as shorts, and compares the squares ratio with the listed ratio. It then
compares the same ratio with the bench's R_B/R_A at tt (limit 0.5 %) and the
bench's R_A with a hand calculation (limit 5 %), and writes
`doc/primitives/rppd_array_ratios.md`, which sign-off compares with the
report it builds. The squares ratio of every listed size equals the listed
ratio exactly.

The planted fault `bar_short` (a patch to the copy,
`tests/faults/bar_short.patch`) draws one of B's bars in rppd_m 1 um short,
with its top head and lead moved down, so B is 409 squares against 40 while
the netlist still lists the bar at 10 um. In a working copy with the patch
applied, drc, lvs, the ring check and the row rppd_ratio_m (−0.31 % at tt)
all passed it, and `make ratios` printed the squares ratio −0.243902 % off
NB/NA as FAILED. Sign-off runs the fault with `command = "make ratios"` and
reported it caught in the run named in section 5.

`tests/rppd.test` reads the bars from Magic's extraction of each built GDS
and finds A's and B's centroids on one another in all three sizes, and it
checks the bar order of every count pair up to 64 bars against the one-bar
bound. A scratch array with B of 13 segments of 2 parallel bars reads 6.5
squares over 1 in its extracted netlist.

## 4. Bench

The rppd bench (`benches/rppd.sch`, typed out by `benches/rppd_sch.tcl` from
the listed cells) runs the three cells on signoff's extracted netlists with
`parasitics = "rc"`. Each size's B and A sit in series from VDD to ground
(B1 at VDD, B2 on A1, A2 to ground through a 0 V ammeter), so both carry one
current, as R2 and R1 carry the core's branch current in the bandgap. VSUB
is on ground. The figures are listed below.

| figure | meaning |
|---|---|
| r_a_X_ohm, r_b_X_ohm | R_A and R_B of size X, port to port, wiring included |
| ratio_err_X_pct | 100 ((R_B / R_A) / ratio − 1), rows rppd_ratio_s, _m, _l |
| ratio_err_pct | the size with the largest magnitude, sign kept |

On the LVS netlists, where every bar is alike and there is no wiring, each
ratio error is under 0.001 % (`tests/rppd_bench.test`). There R_A of rppd_s,
2709.2 ohm, is two bars of the kit's model by hand within 0.05 %: 260 ohm a
square over a body 12 nm wider than drawn, plus 35 ohm um / w at each head.

## 5. Ratio

The figures below come from `signoff run signoff/primitives.toml` in the
`.ci/run` of a fresh clone at commit f1248e4 (2026-12-25), at the three
corners of the primitives' specification. The limit of rows rppd_ratio_s, _m
and _l is −0.5 to 0.5 %.

| cell | tt (%) | ss_wcs_3v0_hot (%) | ff_bcs_3v6_cold (%) | R_A at tt (ohm) | R_B at tt (ohm) |
|---|---|---|---|---|---|
| rppd_s | −0.0279 | −0.0251 | −0.0309 | 2730.8 | 10920.1 |
| rppd_m | −0.0731 | −0.0654 | −0.0816 | 10606.1 | 108632.8 |
| rppd_l | 0.0107 | 0.0095 | 0.0119 | 2623.7 | 41983.1 |

What is left is the wiring. A's bars in rppd_m lie about 17 um apart, and
its three Metal2 links add several ohms that B's short links between
neighbouring bars do not. With the 214 wiring resistors of rppd_m set to 0.1
mOhm in signoff's tt deck of the same run (ngspice, in a scratch folder),
ratio_err_m_pct fell from −0.0731 to +0.0005 %. The error is largest at bcs,
where the bars are lowest against the fixed wiring.

The bench was also run once outside CI at the crossings that the ranges
allow, by `signoff sim` on the same run's extraction with a scratch
configuration holding the four corners below. Every figure stays far inside
its limit.

| crossing | ratio_err s / m / l (%) |
|---|---|
| ss, res wcs, −40 °C, 3.0 V | −0.0256 / −0.0672 / 0.0098 |
| ff, res bcs, 125 °C, 3.0 V | −0.0304 / −0.0796 / 0.0115 |
| ss, res bcs, 125 °C, 3.6 V | −0.0303 / −0.0795 / 0.0116 |
| ff, res wcs, −40 °C, 3.0 V | −0.0256 / −0.0672 / 0.0098 |
