# hx::nmos_pair: systematic offset, four layouts

Figure: `pair.vos_*_uv` of the pair bench (benches/pair.sch: 20 uA tail,
gates at VDD/2, drains held 0.5 V under VDD), on signoff's extracted netlists
with `parasitics = "rc"`; worst of the corners tt, ss_wcs_3v0_hot and
ff_bcs_3v6_cold, from `signoff run signoff/primitives.toml` on 2026-12-25 at
each layout below. Limit: -100 to 100 uV (rows pair_vos_s, _m, _l). Cells:
pair_s 2/1 nf 4, pair_m 5/2 nf 4, pair_l 10/4 nf 8 (w/l in um, nf a side).

| layout | pair_s | pair_m | pair_l |
|---|---|---|---|
| 1. units S D1 S D2 S D2 S D1 S (A A B B B B A A), one Via1 a source column, 0.8 um source bus, dummy diffusions on S | -22.7 | -19.0 | -10.0 |
| 2. as 1, three Via1 a source column, 1.25 um source bus | -11.6 | -8.4 | -5.1 |
| 3. as 2, dummy outer diffusions on VSUB | -9.0 | -6.3 | -4.0 |
| 4. units D1 S D2 S D1 (A B B A), rows end on D1 (the layout drawn now) | -0.29 | -0.35 | -0.35 |

Why: re-running the tt deck of layout 3 with the extracted resistors of all
nets but one set to 0.1 mOhm (ngspice, by hand in a scratch folder) gave for
pair_s -8.8 uV with only S's resistors, +0.6 uV with only D1's, -0.6 uV with
only D2's, and under 0.1 uV for G1, G2 or VSUB alone; with all resistors at
0.1 mOhm, -0.06 uV. In the source-ended units the end source columns carry
one A finger each while every inner source column carries two fingers, so
side A's sources sit lower on the strap resistance and side A is the
stronger (vos < 0). In A B B A units every source column carries one finger
of each side, which puts the source IR drop in common mode; the row's end
columns are then drains, whose resistance acts only through the drain
conductance.
