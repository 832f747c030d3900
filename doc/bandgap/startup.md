# Start-up, BGOK and the self-biased tail

## 1. Design

The block's top `bandgap` closes the core on itself. It places `bg_core`
with `AOUT` joined to `PG`, the ZTAT generator `bg_ztat` and the start-up
cell `bg_startup`. The amplifier's bias pin `IBIAS` is sunk by a copy of
the ZTAT current, so the amplifier and the core cascodes' gate carry no
current in the zero state, and the start-up has to take the core out of
it.

`bg_ztat` draws the sizing's PTAT part, 35 mirror units on `PG`, into the
collector of Q3, one npn13G2 whose emitter sits on node ZN. An NMOS
follower from VDD holds Q3's base ZB, and R3, 40 rppd bars of 0.5 × 5 µm,
runs from ZB to ZN, so it carries VBE(Q3) / R3. ZN's NMOS diode of 20
units carries the sum, about 10 µA, which the ZTAT output will copy in a
later part. The amplifier's 0.5 µA reference is one unit of that diode
under a cascode whose gate is ZB. Q3 runs at its own current, the PTAT
part, and `sizing/bandgap.tcl` fits the PTAT units and the R3 bars to that
(`doc/bandgap/sizing.md` section 6). The circuit needs no amplifier of its
own, and the generator's current is the sizing's line exactly, because
both parts flow into ZN.

`bg_startup` runs from an always-on bias: two long sg13_hv_pmos of
0.5 × 50 µm in series, their gate at VSUB, into an NMOS diode NB. It
exists with the core off and is never a copy of the core or ZTAT current
(DR24). A PMOS diode fed from NB biases the cell's PMOS branches. The
detector is a four-unit copy of a core leg on `PG` under a cascode whose
gate copies the core cascodes' gate, from a fifth of the amplifier's
reference into two stacked diodes at the core's current density. The
copy therefore conducts only where the legs do. A first version without
the cascode read the core as running near 1 V of VDD on the 1 ms ramp,
while the cascodes still blocked the legs. The copy's threshold is a sink
of a quarter of the bias current on NB.

While the detector reads "not started", the signal INJ pulls `PG` down
through a limiter on NB and sinks a boost current from `IBIAS` through a
second limiter. The boost charges the amplifier's bias nodes, whose
folding sinks' gates take about 20 µs to charge at the nominal 0.5 µA and
held the core at 74 % of its current for that long in a first trial.
Both switches are fully off once the core runs.

BGOK is qualified by level (DR25). A PMOS comparator compares VDIV, the
tap 10 bars above VSUB of a 24-bar rhigh divider from VDD, with VBGC, and
reads the supply good above VBGC × 24 / 10. While the supply is good a
PMOS switch shorts the divider's top bar, so the supply must fall to
VBGC × 23 / 10 before it reads short again. READY is the NOR of INJ and
"supply short". While READY is high a bias copy charges the deglitch MIM
(16 × 16 µm), and a low READY clears it at once. A Schmitt trigger on
the MIM and an inverter on VDD drive BGOK at full swing, so BGOK rises a
few µs after READY and falls with it.

No element is ideal, and no instance of an own subcircuit carries `m`.
The schematics and symbols are typed out by `blocks/bandgap/bg_ztat_sch.tcl`,
`blocks/bandgap/bg_startup_sch.tcl` and `blocks/bandgap/bandgap_sch.tcl`,
because R3 and the divider repeat one bar as `blocks/bandgap/sizes.tcl`
counts. Every size is a `tcleval` of the `bg` array, and the sizes are the
`ztat_*` and `su_*` rows of the sizing's design table.

## 2. Ports

The top's pins are listed below; the trim pins and the VBG output come
with later parts.

| pin | direction | function |
|---|---|---|
| VDD | inout | supply, 3.0 to 3.6 V |
| VSUB | inout | ground and substrate |
| VBGC | inout | the core's VBG tap at the nominal trim code |
| BGOK | out | high once the core runs and the supply is good, full swing on VDD |

The cells' own pins are `bg_ztat VDD VSUB PG IBIAS` and
`bg_startup VDD VSUB PG VBGC IBIAS BGOK`.

## 3. Devices

The devices of the two new cells are listed below; widths are totals over
the fingers, and a count of units is the kit device's `m`.

| cell | device | size | function |
|---|---|---|---|
| bg_ztat | MZQ | 35 × sg13_hv_pmos 1 / 3 µm, ng 2 | PTAT part, on PG |
| bg_ztat | Q3 | npn13G2, Nx = 1 | VBE of the converter |
| bg_ztat | MZF | sg13_hv_nmos 10 / 1 µm, ng 2 | follower on ZB |
| bg_ztat | R3 | 40 rppd bars 0.5 × 5 µm | VBE(Q3) / R3 |
| bg_ztat | MZD | 20 × sg13_hv_nmos 2 / 2 µm | ZN's diode |
| bg_ztat | MTS, MTC | 1 × sg13_hv_nmos 2 / 2 µm each | IBIAS's copy and its cascode |
| bg_startup | MAB_1, MAB_2 | sg13_hv_pmos 0.5 / 50 µm, gate on VSUB | always-on bias |
| bg_startup | MNB, MNP, MPB | 2 × 1 / 10 µm each | bias diodes and copy |
| bg_startup | MDET, MDC | 4 mirror units, cascode 0.4 / 1 µm | detector copy |
| bg_startup | MCRS, MCDS_1, MCDS_2 | 0.4 / 10 µm, 2 / 1 µm | copy of the cascodes' gate |
| bg_startup | MTH | sg13_hv_nmos 1 / 20 µm | detector threshold |
| bg_startup | MINJ, MINL | 1 / 1 µm over 4 / 1 µm | injection into PG |
| bg_startup | MBW, MBL | 1 / 1 µm over 16 / 1 µm | boost of IBIAS |
| bg_startup | RD_1 to RD_24 | rhigh 0.5 × 50 µm | supply divider |
| bg_startup | MSA, MSB, MLA, MLB, MST | pair 10 / 2 µm, load 2 / 4 µm, tail 4 units | supply-good comparator |
| bg_startup | MPD, MSO, MSL, MHY | 1 / 40, 1 / 2, 1 / 10, 1 / 1 µm | pull-down, second stage, hysteresis |
| bg_startup | MR1 to MR6, MG1 to MG3 | 1 / 1 µm, MG1 1 / 10 µm | READY and the deglitch charge |
| bg_startup | CDG | cap_cmim 16 × 16 µm | deglitch |
| bg_startup | MT1 to MT6, MO1, MO2 | 1 / 1 µm, output 4 / 0.5 and 2 / 0.5 µm | Schmitt trigger and output |

## 4. Thresholds

The always-on bias sets the detector's threshold and the deglitch time,
and VBGC sets the supply-good thresholds. Their spread over the nine
corners at each corner's own supply is listed below. The bias currents
come from a run of the stack and its diode alone, once outside CI (the
sizing's own run gives 0.4575 µA at tt). The threshold is expressed as
the leg current at which the four-unit copy meets the sink, 25 / 4 of the
bias current, beside the branch current of `coredc`. The supply-good
figures are the hand thresholds from `coredc`'s VBGC.

| corner | bias (µA) | detector threshold, leg (µA) | branch current (µA) | supply good rising / falling (V) |
|---|---|---|---|---|
| tt, 3.3 V | 0.463 | 2.90 | 9.99 | 2.499 / 2.395 |
| ss_wcs_3v0_hot | 0.267 | 1.67 | 12.40 | 2.515 / 2.410 |
| ss_wcs_3v0_cold | 0.422 | 2.64 | 7.08 | 2.508 / 2.404 |
| ff_bcs_3v6_cold | 0.732 | 4.57 | 8.33 | 2.489 / 2.385 |
| ff_bcs_3v6_hot | 0.462 | 2.88 | 14.69 | 2.482 / 2.379 |
| sf_resbcs_hbtwcs_3v0_hot | 0.300 | 1.87 | 14.73 | 2.531 / 2.426 |
| fs_reswcs_hbtbcs_3v6_cold | 0.663 | 4.14 | 7.06 | 2.480 / 2.377 |
| ff_wcs_3v0_cold | 0.494 | 3.08 | 7.08 | 2.508 / 2.404 |
| ss_bcs_3v6_hot | 0.402 | 2.52 | 14.69 | 2.482 / 2.379 |

The running core exceeds the threshold by at least 1.7 times
(fs_reswcs_hbtbcs_3v6_cold), and at 125 °C the threshold's 67 nA in the
copy lies far above the leakage of a PMOS with its gate at VDD, so zero
core current reads "not started" at every corner. The rising threshold
lies at least 0.47 V under the 3.0 V least supply.

## 5. Benches

The three benches place the block on its own supply, with 100 fF on BGOK
and, for the branch current, a string of 105 rppd bars of the unit held
at 0.5 V by VREF, so that 0.5 V / |i(VREF)| is R2a's resistance at the
run's corner. `benches/startup_sch.tcl` types them out. No bench holds a
`.nodeset` or `.ic`. The operating point is ngspice's `op` from no initial
guess with `reltol=1e-5 rshunt=1e12 itl1=1000`. Where its Newton, gmin and
source stepping all fail, `optran 1 1 1 20n 100u 50u` makes ngspice find
the point by a transient with the supplies ramped from 0 over 50 µs. In
the runs of section 6 that fallback was taken at sf_resbcs_hbtwcs_3v0_hot
only, where the stepping fails in the npn13G2 model near zero supply.
The transients integrate with Gear's method, because trapezoidal steps
collapsed at ss_wcs_3v0_cold and ff_wcs_3v0_cold where the deglitch
switch and the npn pair turn on.

| bench | supply | run | figures |
|---|---|---|---|
| coreup | 0 to vdd in 10 µs | 100 µs, steps of at most 20 ns | t_bgok_us, t_settle_us, bgok_false_us, started, ibranch_ua at the end |
| coreup_slow | 0 to vdd in 1 ms | 1.1 ms, steps of at most 200 ns | started over the 100 µs after the ramp, bgok_false_us over the whole run |
| coredc | vdd | DC | vbgc_v, branch_ua, bgok_v |

The transients first solve the DC point at vdd with VDD's ramp altered to
a constant, then restore the ramp and run. They write the waveforms, and
`benches/coreup_read.tcl` reads them as the bench's post script. BGOK
counts as high where it exceeds half the instantaneous VDD, from 1.0 V of
VDD up (S5). `t_bgok_us` is the last rising edge after which BGOK stays
high to the end, `t_settle_us` the time after which VBGC stays within
0.1 % of its DC point, and `bgok_false_us` the time BGOK is high while
VBGC is more than 5 % from that point. Where BGOK is not high at the end,
`t_bgok_us` prints the run length and `started` prints 0, so a miss is a
failing figure. `tests/coreupread.test` holds the reader's cases.

## 6. Rows

The project rows bind at every corner on the schematic until the locked
`startup` rows are judged at the VBG pin in part 5. The figures below come
from the sign-off of `.ci/run` on a fresh clone at 744d408; `signoff sim`
of each bench on the same netlists printed the same.

| row | limit | worst | at |
|---|---|---|---|
| coreup_bgok | at most 50 µs | 17.07 µs | ss_wcs_3v0_hot |
| coreup_settle | at most 50 µs | 26.71 µs | ss_wcs_3v0_hot |
| coreup_bgok_false | 0 µs | 0 µs | every corner |
| coreup_slow_started | 1 | 1 | every corner |
| coreup_slow_bgok_false | 0 µs | 0 µs | every corner |
| coredc_branch_ua | at least 5 µA | 7.06 µA | fs_reswcs_hbtbcs_3v6_cold |

Per corner, the 10 µs ramp's figures and the DC point are listed below.

| corner | t_bgok (µs) | t_settle (µs) | VBGC at DC (V) | branch at DC (µA) |
|---|---|---|---|---|
| tt, 3.3 V | 12.74 | 21.84 | 1.0413 | 9.99 |
| ss_wcs_3v0_hot | 17.07 | 26.71 | 1.0479 | 12.40 |
| ss_wcs_3v0_cold | 14.11 | 24.86 | 1.0450 | 7.08 |
| ff_bcs_3v6_cold | 10.49 | 18.24 | 1.0370 | 8.33 |
| ff_bcs_3v6_hot | 11.59 | 17.41 | 1.0343 | 14.69 |
| sf_resbcs_hbtwcs_3v0_hot | 16.01 | 13.47 | 1.0546 | 14.73 |
| fs_reswcs_hbtbcs_3v6_cold | 11.10 | 21.09 | 1.0334 | 7.06 |
| ff_wcs_3v0_cold | 12.38 | 21.97 | 1.0450 | 7.08 |
| ss_bcs_3v6_hot | 12.43 | 20.30 | 1.0343 | 14.69 |

On the 1 ms ramp BGOK rises between 678 µs (fs_reswcs_hbtbcs_3v6_cold,
3.6 V) and 888 µs (ss_wcs_3v0_cold, 3.0 V), as the supply passes its
threshold, and stays low while VBGC is off by more than 5 % at every
corner, the detector's early reading at ss_wcs_3v0_cold included (DR25).
Each run's branch current at the end equals its DC point's.

## 7. Second routes

`make startcheck` (`checks/startcheck.tcl`, tests in
`tests/startcheck.test`) compares the new kinds of figure with a second
route at tt, and `make sizing` compares the always-on bias with its hand
formula. The comparisons are listed below.

| figure | first route | second route | limit |
|---|---|---|---|
| always-on bias, tt | 0.4575 µA, kit run of the stack | 0.4491 µA, square law with KP and VT fitted to one unit | ±30 % |
| supply good, rising | 2.5150 V, DC sweep of VDD up | 2.5167 V, 1 ms ramp up | 20 mV |
| supply good, falling | 2.4170 V, DC sweep of VDD down | 2.4148 V, 1 ms ramp down | 20 mV |
| hysteresis | 98.0 mV (DC), 101.9 mV (ramp) | rising above falling on both routes | more than 50 mV |
| t_bgok, tt | 12.74 µs, `coreup` | 10.92 µs: 7.62 µs to 2.515 V on the ramp plus C V / I = 386.6 fF × 2.011 V / 235.3 nA = 3.30 µs | ratio 0.75 to 1.25 |

The thresholds lie within 0.7 % (rising) and 0.9 % (falling) of the hand
figures VBGC × 24 / 10 and VBGC × 23 / 10. The hand t_bgok is 14 % short
of the bench's, most likely because the deglitch starts charging while
VDD still ramps and MG1 then carries less than at 3.3 V.

## 8. Planted faults

Two faults of `signoff/bandgap.toml` are patches applied to a copy, and
the build netlists `bg_startup` again.

| fault | patch | must fail |
|---|---|---|
| startup_removed | the injection switch MINJ removed | spec:coreup_bgok/schematic |
| bgok_stuck_high | the output inverter's gates on VSUB, so BGOK follows VDD | spec:coreup_bgok_false/schematic |

In the CI run at 744d408 `startup_removed` was caught at all nine
corners: without MINJ the boost alone leaves the core at zero, BGOK never
rises and `t_bgok_us` reads the run length, 100 µs. `bgok_stuck_high`
gave figures at eight corners, but at ff_bcs_3v6_cold the reader refused
two rows that wrdata had printed with the same time, so that run gave no
value and the fault counted as not caught. The reader now drops the
earlier row of such a pair (`tests/coreupread.test`
coreupread-time-same), and on that run's own file it reads 4.83 µs of
false high.

## 9. Crossings

The `coreup` bench was run once outside CI at the crossing corners of
`tests/probes/core_crossings.toml` (each at 3.0 V): ss at −40 °C with
passives and npn fast, ff at 125 °C with passives and npn slow, sf at
−40 °C, fs at 125 °C, and ss cold and ff hot with the resistors and the
npn of opposite senses. The figures are listed below.

| corner | t_bgok (µs) | t_settle (µs) | false high (µs) | started | VBGC at DC (V) | branch at DC (µA) |
|---|---|---|---|---|---|---|
| x_ss_cold_passives_fast (ss, −40 °C, res, cap and npn bcs) | 13.41 | 23.43 | 0 | 1 | 1.0369 | 8.33 |
| x_ff_hot_passives_slow (ff, 125 °C, res, cap and npn wcs) | 15.86 | 22.76 | 0 | 1 | 1.0479 | 12.40 |
| x_sf_cold (sf, −40 °C, res bcs, npn wcs) | 13.01 | 22.41 | 0 | 1 | 1.0487 | 8.36 |
| x_fs_hot (fs, 125 °C, res wcs, npn bcs) | 16.17 | 25.27 | 0 | 1 | 1.0279 | 12.38 |
| x_ss_cold_res_fast_hbt_slow (ss, −40 °C, res bcs, npn wcs) | 13.79 | 23.29 | 0 | 1 | 1.0487 | 8.36 |
| x_ff_hot_res_slow_hbt_fast (ff, 125 °C, res wcs, npn bcs) | 15.59 | 20.80 | 0 | 1 | 1.0279 | 12.38 |

Every row met at every crossing, and nothing was mended. The run was
`signoff sim tests/probes/core_crossings.toml coreup --schematic --corner
NAME` on the committed netlists, once for each corner.

## 10. Limits

- No layout yet: each row's own item waits for the block's layout and
  stands in `signoff/pending`.
- The top's `PG` carries 239 mirror units (the core's 200, the ZTAT
  generator's 35, the detector's 4). The PTAT output mirror's 138 units
  come with part 6, so the start-up figures hold for the lighter node.
- The benches judge VBGC; the locked `startup` and `startup_slow` rows
  judge the VBG pin once the buffer and its filter exist (part 5), and
  the fast-charge switch of the filter is not drawn yet.
- Continued from an earlier sweep within one ngspice run, a DC sweep of
  VDD from 3.0 V down found VBGC at 1.1255 V instead of 1.0413 V, with
  unequal drops on R1's bars, which points to a spurious solution in the
  resistor model rather than a second state of the circuit. It was not
  established; `make startcheck` runs each sweep direction in its own
  deck, and no bench of the block meets that state.
- The supply-good comparator alone reads "good" below about 2.05 V,
  where VBGC itself is low and VDIV lies above it. READY is then held low
  by INJ, because the cascoded detector reads the legs blocked.
