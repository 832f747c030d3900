# npn13G2 dVBE, attempt 1: 10 uA a side

## 1. Attempt

The bench `npn` (`benches/npn_cc.sch`) was run as built. It feeds 10 uA from
VDD into Q1 and into Q8 of each size, both diode-connected, with the
emitters and `VSUB` on ground, and reads V(Q1) − V(Q8) against VT ln 8 at
the run's temperature. 10 uA is the bandgap core's branch current at
27 degC. The cells are the extracted arrays with `parasitics = "rc"`, whose
npn nets carry no wire resistance (`doc/primitives/npn_cc.md` section 4).
The sizes are npn_s (Nx = 1), npn_m (Nx = 2) and npn_l (Nx = 4). The limit
of rows `npn_dvbe_s`, `_m` and `_l` is −1 to 1 %.

## 2. Runs

The figures were first recorded from `signoff run signoff/primitives.toml`
in the `.ci/run` of a fresh clone at ab624a0 (2026-12-25). They were run
again as `signoff sim signoff/primitives.toml npn` on a fresh clone at
a396a17 (2026-12-25, ngspice-45), which printed the same figures to every
digit given below.

## 3. Figures

The table below lists dVBE and its error against VT ln 8 for each size at
each corner of the primitives' specification.

| corner | VT ln 8 (mV) | npn_s (mV) | npn_s (%) | npn_m (mV) | npn_m (%) | npn_l (mV) | npn_l (%) |
|---|---|---|---|---|---|---|---|
| tt | 53.785 | 55.296 | +2.809 | 55.163 | +2.562 | 55.098 | +2.442 |
| ss_wcs_3v0_hot | 71.345 | 74.552 | +4.495 | 74.382 | +4.256 | 74.299 | +4.140 |
| ff_bcs_3v6_cold | 41.779 | 42.452 | +1.612 | 42.357 | +1.385 | 42.312 | +1.276 |

The worst figure of every size lies at ss_wcs_3v0_hot: +4.495 % (npn_s),
+4.256 % (npn_m) and +4.140 % (npn_l).

## 4. Result

Every size misses the row at every corner, and the error rises with
temperature, from 1.3–1.6 % at −40 degC to 4.1–4.5 % at 125 degC. The kit's
npn13G2 card has nf = 1.018 and tnf = 1.5e-4 /K, so a 1:8 pair at equal
currents reads nf VT ln 8, which alone is 0.8 % high at −40 degC, 1.8 % at
27 degC and 3.3 % at 125 degC. At 10 uA the smallest unit reads highest
(2.81 % against 2.44 % at tt), which points at a current-dependent part on
top of that floor. Attempt 2 lowers the current to separate the two.
