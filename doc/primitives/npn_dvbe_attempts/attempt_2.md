# npn13G2 dVBE, attempt 2: 1 uA a side

## 1. Attempt

The bench `npn` was run with its current lowered from 10 uA to 1 uA a side
(`--at ibias=1u`), to remove the part of the error that grows with current
density (series resistance and high injection in the smaller units). The
layout, the extracted arrays, the diode connection and the corners are
those of attempt 1 (`attempt_1.md`). The limit is −1 to 1 %.

## 2. Runs

The worst figures were first recorded from
`signoff sim signoff/primitives.toml npn --at ibias=1u` on the fresh clone
at ab624a0 (2026-12-25), in `doc/primitives/npn_cc.md` section 3. The
figure of each size at each corner had not been recorded, so the same
command was run again on a fresh clone at a396a17 (2026-12-25,
ngspice-45). Its worst figures equal the recorded ones.

## 3. Figures

The table below lists dVBE and its error against VT ln 8 for each size at
each corner, from the run at a396a17.

| corner | VT ln 8 (mV) | npn_s (mV) | npn_s (%) | npn_m (mV) | npn_m (%) | npn_l (mV) | npn_l (%) |
|---|---|---|---|---|---|---|---|
| tt | 53.785 | 55.063 | +2.376 | 55.049 | +2.352 | 55.043 | +2.340 |
| ss_wcs_3v0_hot | 71.345 | 74.267 | +4.095 | 74.264 | +4.090 | 74.278 | +4.111 |
| ff_bcs_3v6_cold | 41.779 | 42.289 | +1.221 | 42.280 | +1.199 | 42.275 | +1.188 |

The worst figure of every size lies at ss_wcs_3v0_hot: +4.095 % (npn_s),
+4.090 % (npn_m) and +4.111 % (npn_l). These are the best worst-corner
figures of the three attempts, and `signoff/pending` carries them.

## 4. Result

At 1 uA the three sizes agree within 0.04 % at tt and at ff_bcs_3v6_cold,
so the current-dependent part of attempt 1 is gone. What remains is
2.34–2.38 % at 27 degC and about 4.1 % at 125 degC for every size, close to
the nf term of the model card (1.8 % and 3.3 %). A floor that is the same
for Nx = 1, 2 and 4 does not come from the array's placement or wiring.
Attempt 3 lowers the current once more and checks the floor on a pair
with no layout.
