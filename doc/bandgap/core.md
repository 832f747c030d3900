# Core loop (bg_core)

## 1. Design

`bg_core` is the bandgap's Kuijk cell around the amplifier `bg_amp`. Two
legs of the cascoded PMOS mirror feed the top node TOP. R2a runs from TOP
down to node A on Q1, one npn13G2 of Nx = 1, and R2b from TOP down to node
B, which feeds R1 and Q2, eight npn13G2 of Nx = 1 as separate instances so
that each carries its own mismatch draw. The amplifier holds B (its `INP`)
at A (its `INN`), so the branch current is dVBE / R1 and the voltage at a
point k units of R2a above A is VBE1 + (k / N1) dVBE.

R1, R2a and R2b are strings of the rppd unit bar (1 × 1.385 µm). R1 has
N1 = 13 bars. R2a and R2b both have n2_top = 105 bars, so the two branch
currents stay equal whichever tap is used. The node k units above A is
the net R2A_k, and the taps n2_low = 42 to 105 are the 64 codes of the VBG
trim. Until the trim's switches are drawn, the pin `VBGC` is the tap of
the nominal code, 74 units above A (N2 = 74 of `doc/bandgap/sizing.md`
section 5), and the taps carry no current.

Each mirror leg is 100 mirror units (`bg(ptat_nref)`, one kit device with
m = 100) under a cascode MC1 or MC2 (10 / 1 µm). The cascodes' gate VCP is
referred to VSUB, as the top node is: MCR, a copy of the amplifier's
reference device on `IBIAS`, drives 0.5 µA into two stacked NMOS diodes,
which set VCP at 0.96 to 1.53 V over the corners. A gate bias taken from
`PG` was tried first. It opened a second path from `PG` around the loop,
and at ss_wcs_3v0_hot, 3.0 V the solver found a second operating point
with the mirror in triode and the loop gain's real part negative. The
bias from `IBIAS` has no such path, so the `AOUT` and `PG` break opens
every loop of the cell (DR22).

The amplifier's output `AOUT` and the mirror's gates `PG` are separate
pins, joined by the parent. The dominant pole is at `PG`: the core's own
200 units, the copies of later parts and the compensation capacitor CC, a
40 × 40 µm cap_cmim (2.41 pF at cap_typ) from `PG` to VDD with its bottom
plate on VDD. Without CC the phase margin was 59.9° at ff_wcs_3v0_cold
(3.0 V) on a scratch copy of the cell, under the 60° row, and with a
30 × 30 µm MIM 64.6°; the 40 × 40 µm square leaves about 8° for the
extraction.

No element is ideal, and no instance of an own subcircuit carries `m`.
The schematic `blocks/bandgap/bg_core.sch` and its symbol are typed out by
`blocks/bandgap/bg_core_sch.tcl`, because the strings and the npn group
repeat one device as `blocks/bandgap/sizes.tcl` counts. Every width,
length, finger count and unit count is a `tcleval` of the `bg` array,
read by `blocks/netlist.sh`. `make blocks` and `make netlists` write
`netlists/bg_core.spice`, which holds the cell's own devices and places
`bg_amp`, and `signoff/bandgap.toml` compares the committed views with the
built ones. The cascodes, their bias and CC are rows of the design table
of `sizing/bandgap.tcl` (`core_cas`, `core_cas_ref`, `core_cas_diode`,
`core_cas_stack`, `core_cc_side`).

## 2. Ports

The cell's pins are listed in the subcircuit's order.

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSUB | supply | substrate and ground |
| VBGC | output | the core's reference, the tap of R2a at the nominal VBG code |
| IBIAS | bias | 0.5 µA sunk out of the cell for the amplifier, mirrored to the cascode bias |
| AOUT | output | the amplifier's output |
| PG | input | the mirror's gates, joined to AOUT by the parent; the PTAT and ZTAT copies of later parts hang on it |

## 3. Devices

Widths are totals over the fingers. Currents are at tt, 27 °C.

| devices | type | size | current |
|---|---|---|---|
| MP1, MP2 | sg13_hv_pmos | 100 units of 1 / 3 µm, 2 fingers | 10 µA each |
| MC1, MC2 | sg13_hv_pmos | 10 / 1 µm, 2 fingers | 10 µA each |
| MCR | sg13_hv_pmos | 2 / 10 µm | 0.5 µA |
| MCD_1, MCD_2 | sg13_hv_nmos | 10 / 1 µm, diode-connected | 0.5 µA |
| CC | cap_cmim | 40 × 40 µm | 2.41 pF |
| Q1 | npn13G2 | Nx = 1 | 10 µA |
| Q2_1 to Q2_8 | npn13G2 | Nx = 1 each | 10 µA together |
| R1 | rppd | 13 bars of 1 × 1.385 µm | 10 µA |
| R2a, R2b | rppd | 105 bars of 1 × 1.385 µm each | 10 µA each |
| XAMP | bg_amp | `doc/bandgap/amplifier.md` | 8 µA |

The core draws 20 µA through its legs, 0.5 µA of cascode bias and the
amplifier's 8 µA. The sizing's branch table counts the cascode bias as a
line of its own (`doc/bandgap/sizing.md` Table 10).

## 4. Bench

The bench `core` (`benches/core.sch`, typed out by `benches/core_sch.tcl`
from the sizes) closes the loop with `AOUT` and `PG` joined through
Tian's probe, a 0 V source VTIAN from `AOUT` to `PG` and a current source
IIT into `AOUT`. Both carry only the ac stimulus. Its title line says that
the probe, the .nodeset, IBIAS's 0.5 µA source, the load capacitor and
the reference string are the bench's.

- **Operating point.** A bandgap has a second, zero-current state, and
  the start-up lives in the block's top (`doc/bandgap/startup.md`). This
  cell's bench has none, so a bench-only `.nodeset` steers
  the solver to the wanted state: the sensing nodes at 0.66 V (between
  their hot and cold levels), TOP at 1.17 V, VBGC at 1.04 V, VCP at 1.3 V,
  and `PG` 0.75 V below VDD. It finds the wanted state at every corner,
  supply end and mismatch sample.
- **Load (DR21).** CL from `PG` to VDD is the gate capacitance of the 177
  mirror units outside the core (PTAT copy at full code, the ZTAT
  generator's PTAT part, the start-up detector), 1.585 pF of the sizing's
  3.377 pF for 377 units; the core's 200 units are in the cell. The
  figures below come from the run at ddb9bc4, with 1.559 pF for the
  earlier 174 units.
- **Branch current (DR23).** `ibranch_ua` is the voltage across R2a (TOP
  to A) over R2a's resistance at the run's corner and temperature, which
  the bench reads from a reference string of 105 bars of the same unit
  carrying 10 µA. It is never read from the supply current, which the
  amplifier's own 8 µA would carry, or from a device's operating point.
- **Loop gain.** T is formed from Tian's two ac runs (voltage injection in
  VTIAN, then current injection in IIT) at the `AOUT` and `PG` break, which
  opens every loop of the cell. `t1_sign` is the sign of Re T at 1 Hz,
  1 for negative feedback; `pm_deg` is 180° plus the phase of T where
  |T| = 1; `gm_db` is −|T| where the phase reaches −180°; `ugf_khz` is the
  crossover.
- **Rejection.** `psrr_1k_db` and `psrr_1m_db` are −20 log |v(VBGC) /
  v(VDD)| with VDD ac 1.
- **Temperature.** Two dc sweeps from 25 °C, up to 125 °C and down to
  −40 °C in 5 °C steps, give VBGC's least and greatest value and its value
  at 27 °C (between the sweep's points), and from them the box TC before
  any trim. A sweep that starts cold at −40 °C found no operating point on
  some mismatch samples, so each sweep starts near the point the
  `.nodeset` finds.
- **Core off.** Below 1 µA of branch current the bench prints the DC
  figures only. Every other row then fails for want of its figure, and
  the ac and dc runs do not search for an operating point at every point.

A run takes about 4 s, and `signoff/bandgap.toml` cuts a run off after 2
minutes.

## 5. Rows

Project rows of `signoff/bandgap.toml`, binding at every corner and at
both supply ends on the schematic now and on the extraction once the
layout exists. Every figure below is from `signoff run
signoff/bandgap.toml` on the schematic in the run of `.ci/run` on a fresh
clone at commit ddb9bc4; the rows' own
items stand in `signoff/pending` until the layout exists ("layout in a
later part").

| row | limit | worst on the schematic | where |
|---|---|---|---|
| core_pm | at least 60° | 68.1° | ff_wcs_3v0_cold, 3.0 V |
| core_gm | at least 10 dB | 32.8 dB | ff_wcs_3v0_cold, 3.6 V |
| core_t1_sign | 1 | 1 at every corner | |
| core_psrr_1k | at least 60 dB | 72.4 dB | ff_wcs_3v0_cold, 3.6 V |
| core_ibranch | at least 5 µA | 7.06 µA | fs_reswcs_hbtbcs_3v6_cold, 3.0 V |

The figures of each corner are listed in the table below (3.0 / 3.6 V
where they differ). The gain margin and the 1 MHz rejection are the lesser
of the two supply ends.

| corner | VBGC (V) | branch current (µA) | phase margin (deg) | gain margin (dB) | crossover (kHz) | 1 kHz (dB) | 1 MHz (dB) | box TC (ppm/°C) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0413 | 9.99 | 69.7 / 69.8 | 34.6 | 419 | 86.1 / 76.4 | 27.2 | 8.88 |
| ss_wcs_3v0_hot | 1.0479 | 12.40 | 71.6 / 71.5 | 36.3 | 321 | 86.5 / 82.2 | 28.2 | 17.98 |
| ss_wcs_3v0_cold | 1.0450 | 7.08 | 69.2 / 69.3 | 33.4 | 481 / 478 | 83.8 / 77.1 | 25.2 | 17.98 |
| ff_bcs_3v6_cold | 1.0369 / 1.0370 | 8.33 | 68.1 / 68.2 | 33.2 | 511 / 507 | 86.2 / 73.1 | 26.5 | 17.30 |
| ff_bcs_3v6_hot | 1.0343 | 14.69 | 70.6 | 36.1 | 340 / 341 | 90.3 / 77.3 | 29.6 | 17.30 |
| sf_resbcs_hbtwcs_3v0_hot | 1.0546 | 14.72 | 71.4 | 36.6 | 325 | 90.4 / 80.2 | 29.8 | 33.87 |
| fs_reswcs_hbtbcs_3v6_cold | 1.0334 | 7.06 | 68.3 / 68.4 | 32.9 | 504 / 500 | 83.7 / 75.3 | 24.8 | 32.59 |
| ff_wcs_3v0_cold | 1.0450 / 1.0451 | 7.08 | 68.1 / 68.2 | 32.8 | 504 / 500 | 83.8 / 72.4 | 24.8 | 17.99 |
| ss_bcs_3v6_hot | 1.0343 | 14.69 | 71.6 / 71.5 | 36.7 | 325 / 326 | 90.1 / 84.1 | 29.9 | 17.32 |

**Rejection and supply.** The 1 kHz rejection is 7 to 13 dB lower at
3.6 V than at 3.0 V, while the loop's crossover is the same at both. The
amplifier's NMOS cascodes sit about 2.1 V over their sources at 3.6 V,
and their avalanche current, which grows with the output voltage and so
with VDD (`doc/bandgap/amplifier.md` section 5), is a path from the supply
into the dominant node that the loop must reject. The least figure, 72.4 dB,
leaves 12.4 dB over the row and over the 60 dB that the sizing gives the
core at 1 kHz (`doc/bandgap/sizing.md` section 10).

**1 MHz.** The sizing's split of the locked 1 MHz row allows the core
−6 dB of ripple at the filter, and the core rejects 24.8 to 29.9 dB at
1 MHz, 18.8 dB better than its share.

**Mismatch.** Over the 40 samples at tt (3.3 V) VBGC spreads with a sigma
of 21.0 mV, inside the sizing's 18 to 26 mV before any trim (plan §5), and
its untrimmed box TC runs from 7.5 to 155 ppm/°C; the VBG trim of part 5
is there to correct that. The phase margin over the samples is 68.9 to
70.4°, the 1 kHz rejection 82.9 to 86.3 dB and the branch current 8.92 to
10.98 µA.

## 6. Temperature

The untrimmed box TC of VBGC at each corner combination is set beside the
sizing's hand figure (Table 6 of `doc/bandgap/sizing.md`) below.

| corner (hbt, res) | bench, 3.0 V (ppm/°C) | sizing (ppm/°C) |
|---|---|---|
| tt (typ, typ) | 8.88 | 8.93 |
| ss_wcs_3v0_hot (wcs, wcs) | 17.98 | 17.95 |
| ff_bcs_3v6_hot (bcs, bcs) | 17.30 | 17.37 |
| sf_resbcs_hbtwcs_3v0_hot (wcs, bcs) | 33.87 | 33.79 |
| fs_reswcs_hbtbcs_3v6_cold (bcs, wcs) | 32.59 | 32.66 |

The two agree within 0.08 ppm/°C. The sizing builds VBG from VBE and dVBE
of the kit's npn along the core's own current with an ideal amplifier; the
bench adds the amplifier's offset (under 7 µV) and the rppd bars' own
temperature and voltage terms, which leave little. The corners with
crossed HBT and resistor corners are the ones the VBG trim must bring
under the locked 50 ppm/°C.

## 7. Second routes

`make corecheck` (`checks/corecheck.tcl`) reads the schematic figures of
the last `signoff run signoff/bandgap.toml` at tt, 27 °C, 3.0 V and sets
each beside a hand calculation from separate runs of the kit's devices or
a second simulation of its own decks, which include `netlists/bg_amp.spice`
and `netlists/bg_core.spice` under the bench's load and `.nodeset` (read
from `benches/core.sch`). Each limit catches a factor of 2 or a swapped
sign, and `tests/corecheck.test` holds a case just past each one. The
figures below are from the run of `make corecheck` in the run of
`.ci/run` at commit ddb9bc4.

| comparison | bench | second route | limit |
|---|---|---|---|
| VBGC | 1041.288 mV | 1041.283 mV: VBE1 + (74 / 13) dVBE, from Q1 and eight Q2 run apart at the bench's branch current (VBE1 726.525 mV, dVBE 55.295 mV) | ±0.5 mV |
| branch current | 9.9889 µA | 9.9887 µA: dVBE / (13 × 425.83 Ω), one rppd bar run apart | ratio 0.98 to 1.02 |
| phase margin | 69.71° | 67.83°: second-order margin of a step response with 2.72 % overshoot | ±5° |
| crossover | 419.5 kHz | 397.6 kHz, from the same response's first peak | ratio 0.8 to 1.25 |
| 1 kHz rejection | 86.07 dB | 86.02 dB, from 10 mV of 1 kHz ripple on VDD in a transient (1.0 µV peak to peak at VBGC) | ±1.5 dB |

The step is a 2 nA current step into `PG`, read as the amplifier's output
current in the 0 V source that joins `AOUT` to `PG`, which follows
−T/(1+T) of the step. A step on IBIAS or VDD, as the work order proposed,
also rings at the loop's poles, but reaches the loop through paths with
zeros of their own (the amplifier's bias, the feedthrough of CC and CL),
which blur the second-order reading; a voltage step in series at the
break moved `AOUT` by the step and left `PG` still. A copy of the cell
with the amplifier's inputs swapped latched at VBGC 2.25 V, and the check
failed on it. The transient is run at two reltols (1e-7 and 1e-8), which
agree within 0.01 dB, so the 1 µV ripple is resolved.

## 8. Zero state

The fault `core_zero_state` of `signoff/bandgap.toml` patches a copy of
the bench (`tests/faults/core_zero_state.patch`): IBIAS's source is 0, as
the block's tail copy will be in the zero state, and the `.nodeset` puts
VBGC at 0 V, `PG` at VDD and VCP at 0 V. With the amplifier unbiased
nothing drives the core out of that state, and the branch current read
across R2a is −0.001 to +0.0004 µA in all 18 runs, nine corners at two
supply ends, so `core_ibranch` fails everywhere. `make corecheck` reads
the fault's report and fails unless every run lies outside the row.

The zero state's floating nodes (the amplifier's output, VCP and the
folding nodes, held only by leakage) make its operating point hard to
find. The copy also sets ngspice's `noopiter`, which starts gmin stepping
from the `.nodeset` at once. With the first Newton pass, scratch runs of
the operating point alone found none within two to three minutes in one to
four of the 18 runs, whichever partial `.nodeset` was tried, and a replay
of the fault timed out at ss_bcs_3v6_hot, 3.0 V.

## 9. Crossings

The rows run each of the nine corners at both supply ends, so slow and
cold at 3.6 V and fast and hot at 3.0 V are inside them. The crossings of
transistors against passives and of the skewed corners at the other
temperature were run once outside CI with `signoff sim
tests/probes/core_crossings.toml core --schematic --corner NAME`, on the
files of commit ddb9bc4, with the results below (3.0 / 3.6 V).

| crossing | mos, res, hbt, temperature | VBGC (V) | branch current (µA) | phase margin (deg) | gain margin (dB) | 1 kHz (dB) | 1 MHz (dB) | box TC (ppm/°C) |
|---|---|---|---|---|---|---|---|---|
| x_ss_cold_passives_fast | ss, bcs, bcs, −40 °C | 1.0369 / 1.0370 | 8.33 | 69.2 / 69.3 | 33.9 / 33.8 | 86.2 / 78.0 | 26.9 / 27.4 | 17.32 / 17.37 |
| x_ff_hot_passives_slow | ff, wcs, wcs, 125 °C | 1.0479 | 12.40 | 70.6 / 70.5 | 35.8 / 35.7 | 86.6 / 76.1 | 27.9 / 28.4 | 17.99 / 17.90 |
| x_sf_cold | sf, bcs, wcs, −40 °C | 1.0487 | 8.36 | 69.0 / 69.1 | 33.8 | 86.2 / 74.9 | 26.8 / 27.4 | 33.87 / 33.76 |
| x_fs_hot | fs, wcs, bcs, 125 °C | 1.0279 | 12.38 | 70.8 | 35.9 / 35.8 | 86.4 / 79.7 | 28.0 / 28.5 | 32.59 / 32.67 |
| x_ss_cold_res_fast_hbt_slow | ss, bcs, wcs, −40 °C | 1.0487 | 8.36 | 69.8 / 69.9 | 34.3 / 34.2 | 86.3 / 78.0 | 27.1 / 27.7 | 33.86 / 33.78 |
| x_ff_hot_res_slow_hbt_fast | ff, wcs, bcs, 125 °C | 1.0279 | 12.38 | 70.0 | 35.5 / 35.4 | 86.6 / 76.1 | 27.8 / 28.2 | 32.57 / 32.68 |

Every crossing meets every row, with 9.0° of phase margin, 14.9 dB of
1 kHz rejection and 3.33 µA of branch current to spare at the least. The
same command also ran the bench's 40 mismatch samples at each crossing, at
its 3.0 V: the least phase margin was 68.2° (x_sf_cold), the least
1 kHz rejection 83.2 dB and the least branch current 7.46 µA. The VBGC
sigma of those samples is 16.1 to 16.3 mV cold and 28.2 to 28.4 mV hot,
since the npn's area mismatch enters through dVBE, which grows with
temperature. Nothing was mended.

## 10. Limits

- No layout yet: drc, lvs and pex of `bg_core` wait for it, and each row's
  own item stands in `signoff/pending`.
- The bench feeds IBIAS from an ideal 0.5 µA source and finds the wanted
  state through its `.nodeset`. The block's own tail copy and start-up are
  in its top, whose bench `coredc` solves the DC point without a nodeset
  (`doc/bandgap/startup.md`).
- The VBG trim's switches on the R2a taps come in part 5; `VBGC` is wired
  to the nominal tap.
- The cascode bias copies the amplifier's reference, so its 0.5 µA follows
  the ZTAT current that will feed IBIAS.
- Under the stretch row `ripple_50m`'s 100 mV, 50 MHz square ripple on VDD
  the core fails: the ripple coupled onto A and B through the amplifier's
  input pair is rectified into a DC shift of VBGC and of the branch
  current, which no filter or buffer after the core removes.
