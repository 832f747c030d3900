# npn13G2 dVBE, attempt 3: 100 nA a side, and a plain pair

## 1. Attempt

The bench `npn` was run with 100 nA a side (`--at ibias=100n`) on the
extracted arrays of attempt 1 (`attempt_1.md`), a hundred times below the
bench's current. Beside it, the probe `tests/probes/npn_ideality.sh` runs a
plain 1:8 pair of npn13G2 (Nx = 1, Q8 as eight instances) with no layout,
at 27 degC and hbt_typ, at 100 nA, 1 uA and 10 uA. It compares the diode
connection with equal collector currents (a unity follower copies each
collector onto its base and supplies the base current, so VCB stays 0 as in
the diode case). It then repeats both with a copy of the kit's card that
the script edits to nf = 1.0 and tnf = 0 in a temporary folder. The limit
is −1 to 1 %.

## 2. Runs

The worst figures of the arrays were first recorded from
`signoff sim signoff/primitives.toml npn --at ibias=100n` on the fresh
clone at ab624a0 (2026-12-25), and the probe's lines from
`bash tests/probes/npn_ideality.sh`, run outside CI at 5f25c87
(2026-12-25), both in `doc/primitives/npn_cc.md` section 3. The figure of
each size at each corner had not been recorded, so the bench command was
run again on a fresh clone at a396a17 (2026-12-25, ngspice-45). Its worst
figures equal the recorded ones. The probe was run on the same clone and
printed the same lines as at 5f25c87.

## 3. Figures

The table below lists dVBE and its error against VT ln 8 for each size at
each corner, from the bench run at a396a17.

| corner | VT ln 8 (mV) | npn_s (mV) | npn_s (%) | npn_m (mV) | npn_m (%) | npn_l (mV) | npn_l (%) |
|---|---|---|---|---|---|---|---|
| tt | 53.785 | 55.044 | +2.341 | 55.044 | +2.341 | 55.046 | +2.345 |
| ss_wcs_3v0_hot | 71.345 | 74.435 | +4.330 | 74.573 | +4.524 | 74.803 | +4.847 |
| ff_bcs_3v6_cold | 41.779 | 42.276 | +1.189 | 42.275 | +1.188 | 42.275 | +1.189 |

The worst figure of every size lies at ss_wcs_3v0_hot: +4.330 % (npn_s),
+4.524 % (npn_m) and +4.847 % (npn_l).

The probe's error against VT ln 8 (53.785 mV) is given in the table below.

| card | connection | 100 nA (%) | 1 uA (%) | 10 uA (%) |
|---|---|---|---|---|
| kit (nf 1.018, tnf 1.5e-4) | diode | +2.341 | +2.376 | +2.809 |
| kit | follower | +2.320 | +2.366 | +2.803 |
| edited (nf 1.0, tnf 0) | diode | +0.520 | +0.554 | +0.967 |
| edited | follower | +0.501 | +0.545 | +0.961 |

## 4. Result

At 100 nA the tt and cold figures hardly move from attempt 2, while the hot
figures rise again and grow with the array's size (4.33 % at Nx = 1 to
4.85 % at Nx = 4), so a lower current makes the worst corner worse. A
rise with the emitter area at 125 degC fits a leakage current that is no
longer small against 100 nA. The cause was not traced further.

The plain pair with the kit's card gives the same figures as the extracted
arrays at tt (2.341 % at 100 nA, 2.809 % at 10 uA against npn_s). Equal
collector currents move the error by 0.021 % at most, so the base current
is not the cause. The edited card removes about 1.8 % at every current,
which is the nf term, and leaves 0.50–0.97 %. The floor therefore lies in
the device model. With nf = 1.018 and tnf = 1.5e-4 /K no placement, wiring
or bias of the array meets ±1 % at 27 degC or 125 degC, and the three rows
stay in `signoff/pending` as out of reach.
