# Bandgap sizing (sizing/bandgap.tcl)

## 1. Design

The core is a Kuijk cell of two npn13G2. Q1 is one Nx = 1 instance and Q2
is eight, so the density ratio n is 8. A cascoded PMOS mirror feeds the top
node, R2a runs from there to node A on Q1, and R2b to node B, which feeds
Q2 through R1. The amplifier holds A and B equal, so the branch current is
I = dVBE / R1 and VBG = VBE1 + (R2/R1) dVBE. R1, R2a and R2b are strings of
one rppd unit bar, and R2a = R2b keeps the two branch currents equal.

`sizing/bandgap.tcl` (tclsh) reads every device figure it needs from short
ngspice runs of the kit's corner libraries, one thread each, and prints a
table of `name = value unit` lines. It writes the same table to
`build/sizing/table.txt` and the block's sizes to
`blocks/bandgap/sizes.tcl`, which the schematic and the layout read.
`make sizing` runs it and types out the study deck of section 4 again from
the sizes. A missing kit, a missing model library, an ngspice run that
fails or prints no value, and a value that is no number each stop the
script with a line that names it, and then no table and no sizes file are
written.

Every figure below comes from the run of `make sizing` at commit 60de753
(77 ngspice runs, about 20 s), and those of section 4 from
`make sizing-sweep` at the same commit, unless a table says otherwise.
Commit 2b4a9d4 added the amplifier's tail, cascode and bias devices to the
design table and split each sink into four fingers of 2.5 µm; Tables 6, 9
and 12 and the figures of sections 8 and 11 are from the run of
`make sizing` at that commit, and every other figure was printed unchanged
by it. Commit ddb9bc4 added the core mirror's cascodes, their gate bias
and the loop's compensation MIM; Tables 10 and 12 are from the run of
`make sizing` at that commit, which printed every other figure unchanged.
Commit 744d408 added the ZTAT generator as drawn, with Q3 at its own
current, and the start-up cell with BGOK and its always-on bias. Tables 7,
10, 12, 13 and 14 and the figures of sections 6, 9, 11, 12 and 13 are from
`make sizing` at that commit (93 ngspice runs, about 27 s), which printed
every other figure as the run before the change did.
The design choices (currents, device sizes, limits of the budgets) are the
table at the top of the script.

## 2. R2/R1

VBE of one npn13G2 is read from −40 to 125 °C along the core's own
current, I(T) = dVBE(T) / R1(T) with R1(T) from the rppd run of its bar.
The current starts at VT ln 8 / R1 and is set again from the simulated
dVBE until it moves less than 10⁻⁵ (three passes at tt). R2/R1 is the
ratio that gives VBG zero least-squares slope over the range. The figures
of the core at tt are listed in Table 1.

| figure | value |
|---|---|
| R1 (13 units, res typ, 27 °C) | 5537.3 Ω |
| branch current at −40, 27, 125 °C | 7.651, 9.986, 13.444 µA |
| dVBE at 27 °C | 55.295 mV, 1.028 × VT ln 8 |
| nf of the npn13G2 card | 1.018 |
| R2/R1, zero least-squares slope | 5.7092 |
| R2/R1 of least box TC, same table | 5.7069 |
| R2/R1 from VBE at a fixed 10 µA | 6.2455 |
| VBG at 27 °C at 5.7092 | 1.04221 V |
| box TC at 5.7092, before any trim | 7.65 ppm/°C |

R1 is 13 bars for the unit counts of section 5, and the 5 nm grid of the
bar's length leaves the branch current at 9.986 µA. A ratio taken from
VBE at a fixed current would be 9.4 % high (DR1). The unit bar is short
(1.385 µm), and its head resistance cancels most of rppd's sheet
coefficient (−3.5 ppm/K for the bar against +170 ppm/K for the sheet), so
here the difference comes almost wholly from the PTAT current's own slope.

The reference paper, Precision CMOS bandgap reference with autocalibration,
section IV.A, gives R2/R1 = 10.25 for its 65 nm process and names neither
its density ratio nor its VBE slope. In the form of section II of the
paper, 10.25 would need a density ratio of 3.18 with this process's
npn13G2, or a VBE slope of −1.99 mV/K at n = 8, where the npn13G2 shows
−1.11 mV/K along the core current. The paper's ratio therefore belongs to
its own devices and is not used here.

## 3. VBE along the core current

VBE of Q1 at each HBT corner, with R1 at res typ, is listed in Table 2.

| hbt | −40 °C (V) | 27 °C (V) | 125 °C (V) | least-squares slope (mV/K) |
|---|---|---|---|---|
| typ | 0.798469 | 0.726517 | 0.615211 | −1.1111 |
| bcs | 0.793682 | 0.720304 | 0.606864 | −1.1327 |
| wcs | 0.804676 | 0.734575 | 0.626036 | −1.0831 |

## 4. Second route: the ratio sweep

`sizing/ratio_sweep.spice` is a study deck typed out by
`sizing/ratio_sweep.tcl` from `blocks/bandgap/sizes.tcl`. It holds Q1,
the eight Q2 instances and R1, R2a and R2b as strings of the rppd unit
bar. Its amplifier, a 1 kS transconductor that only sources current into
the top node, is ideal in this deck only. R2/R1 is swept over ±3 % of the
hand ratio in 0.1 % steps by the width of R2's bars, which keeps their
length and so their head resistance and temperature coefficient. Each
point is a DC temperature sweep, and the box TC is taken on the hand
analysis's temperatures. The runner fails when the least TC lies at either
end of the sweep. Its comparison with the hand table is listed in Table 3.

| figure | hand | sweep | difference | limit |
|---|---|---|---|---|
| R2/R1 of least box TC | 5.70924 | 5.70907 | −0.003 % | ±1 % |
| branch current at 27 °C, nf VT ln 8 / R1 | 9.888 µA | 9.989 µA | +1.02 % | ±2 % |
| VBG at 27 °C, VBE1 + (R2/R1) nf VT ln 8 at N2/N1 | 1.03819 V | 1.04128 V | +0.30 % | ±1 % |
| least box TC | 7.655 ppm/°C | 7.654 ppm/°C | −0.01 % | ±10 % |

The sweep's box TC is 8.91 ppm/°C at the unit counts' 5.6923. The current and VBG checks use the card's nf, and the rest
of the 2.8 % by which dVBE exceeds VT ln 8 remains. `tests/sizing.test`
runs the sweep and holds each comparison, with cases just past each limit
(a ratio 1.5 % off either way, a current, VBG or TC past its limit, twice
the current, the TC or the PTAT term, and the PTAT term subtracted), which
fail. The TC row of Table 3 is from `make sizing-sweep` at commit 1db534f,
which added that comparison, and the other rows read the same there.

## 5. Resistor units

The unit counts are the least N1 from 13 (the VBG trim's LSB, section 6)
whose nearest N2 gives R2/R1 within 0.5 %, as listed in Table 4.

| figure | value |
|---|---|
| unit bar, rppd | w 1 µm, l 1.385 µm, 1.385 squares, 425.95 Ω |
| N1, N2 | 13, 74 units |
| N2/N1 | 5.6923, −0.30 % of 5.7092 |
| VBG at 27 °C at N2/N1 | 1.04127 V |

## 6. Trims

The VBG code taps R2a. Code c takes VBG at n2_low + c units above node A,
and R2a and R2b are both n2_top units, so the taps carry no current into
the loop and the switches add no error. The code changes the PTAT gain,
which corrects value and slope together for a PTAT error. Its range holds
every corner's error at 27 °C and 3 σ of the mismatch spread (npn, rppd
ratio and offsets) about it. The trimmed TC of each corner is the worse of
±3 σ of the constant offset error (section 8) and ±½ LSB of rounding. The
VBG trim is listed in Table 5.

| figure | value |
|---|---|
| LSB | 4.253 mV (dVBE / N1) |
| bits, nominal code | 6, 32 |
| n2_low, n2_top | 42, 105 units |
| needed range | ±69.8 mV, ±17 codes |
| 3 σ of the rounding | 3.68 mV, against ±8 mV of `vbg_spread_trim` |

The box TC before and after the VBG trim at each corner combination of the
locked corners is listed in Table 6.

| corner (hbt, res) | error at 27 °C before the trim (mV) | box TC before (ppm/°C) | box TC after, worst (ppm/°C) |
|---|---|---|---|
| tt (typ, typ) | −0.94 | 8.93 | 33.02 |
| ss_wcs_3v0_hot (wcs, wcs) | 5.22 | 17.95 | 33.56 |
| ff_bcs_3v6_hot (bcs, bcs) | −5.12 | 17.37 | 34.48 |
| sf_resbcs_hbtwcs_3v0_hot (wcs, bcs) | 10.07 | 33.79 | 32.72 |
| fs_reswcs_hbtbcs_3v6_cold (bcs, wcs) | −9.78 | 32.66 | 33.29 |

The PTAT output is (nbase + code) / nref units of the core leg's unit, so
an LSB under 1 % at the typical current needs about 100 units a leg. The
range must reach the core currents of every corner combination at 27 °C
and 3 σ of the IPTAT mismatch (5.1 %) either way.

The ZTAT generator sums a PTAT part and a VBE / R part on node ZN. A copy
of a × ptat.nref mirror units on the gate PG feeds the collector of Q3,
one npn13G2 at Nx = 1, whose emitter sits on ZN. An NMOS follower from
VDD holds Q3's base ZB, and R3 runs from ZB to ZN. ZN therefore carries
a I_core + VBE3 / R3, where VBE3 is Q3's VBE at its own current
a I_core(T), about VT ln(1/a) below Q1's. ZN is the drain and gate of an
NMOS diode of 20 units, and the amplifier's tail copy sinks from IBIAS
through round(0.5 µA × 20 / I_ZTAT) units of the same device under a
cascode of as many units with its gate on ZB.

For each R3 near the one of zero least-squares slope, a is the count of
units nearest 10 µA at 27 °C, and the R3 of least box TC is taken. The
first fit takes VBE1 at the core current (32 units, 40 bars). Each of four
passes then runs Q3 at the last fit's a and fits again, and units or a
bar count that still move in the last pass stop the script. The output
mirror has a code of its own, sized for half an LSB under the ±2 % row.
The ZTAT generator and both trims are listed in Table 7.

| figure | PTAT | ZTAT |
|---|---|---|
| PTAT part a, units | | 0.35, 35 units |
| R3, rppd 0.5 × 5 µm | | 40 bars, 107.2 kΩ |
| VBE3 at 27 °C, least-squares slope | | 0.69854 V, −1.2096 mV/K |
| generator current at 27 °C, tt | | 10.013 µA |
| box TC of the generator before trim, tt | | 32.2 ppm/°C |
| the amplifier's tail copy | | 1 unit of 20, 0.501 µA |
| bits | 6 | 5 |
| nref, nbase (units) | 100, 75 | 67, 52 |
| LSB at the typical current | 0.999 % | 1.495 % |
| reach of the codes | −27.4 % to +33.5 % | −19.4 % to +28.7 % |
| needed | −21.9 % to +26.0 % | −13.9 % to +17.0 % |
| nominal code | 25 | 15 |

The generator's box TC is 32.2 ppm/°C against the 60 ppm/°C row, and it
was 21.6 ppm/°C with VBE1 in the converter. The fit holds the current to
the unit count nearest 10 µA before it seeks the least TC, so the step of
one unit (1 % of the current) bounds how close it comes.

At the highest core current the PTAT LSB is 1.26 %. The mirror unit is two
fingers of sg13_hv_pmos 0.5 × 3 µm at 99.9 nA, with VSG − VTH = 80 mV and
gm/Id = 11.6 /V at tt. hx::pmos_mirror takes nref up to 64 in one finger
row, so the output mirrors at these counts stand in `signoff/pending` as
`unbuilt:trim_mirrors`.

## 7. Mismatch budget

The kit's npn13G2 mismatch card draws one area factor of 10 % sigma for
each instance, whatever its Nx, so Q2 is eight Nx = 1 instances. The
sigmas come from one operating point with 400 independent copies of Q1, of
Q2 and of the unit bar under the kit's mismatch libraries (seed 4711). VBG
moves by R2/R1 + VT / dVBE = 6.16 for each volt of dVBE error, because
the branch current follows dVBE. The budget is listed in Table 8.

| figure | samples | hand | after the trims |
|---|---|---|---|
| σ(VBE1) | 2.621 mV | 2.586 mV (VT × 0.1) | |
| σ(VBE2), eight instances | 0.958 mV | 0.914 mV | |
| σ(dVBE) | 2.799 mV | | 2.799 mV (no trim moves it) |
| σ of one unit bar | 1.42 % | | |
| σ(R2/R1), 13 and 74 units | 0.43 % | | |
| σ(VBG) | 19.8 mV | | 1.23 mV (VBG code rounding) |
| σ(IPTAT) | 5.08 % | | 0.29 % (PTAT code rounding) |

## 8. Offset budget

The input-referred sigma of the core amplifier counts the PMOS input pair,
the NMOS folding sinks and the PMOS load at their gm ratios to the input,
from the kit's A_VT and factuo coefficients over each device's W L and gm
from operating points at tt, 27 °C and at ff, 125 °C. The kit's samples
of the input device and the sink (400 each) lie 8.9 % and 6.9 % above that
estimate, so the budget is raised by those factors. The sinks are stacks
of four 10 × 17.5 µm devices, so their gm ratio stays near 0.31. The
budget is listed in Table 9. The amplifier as drawn, with its tail,
cascodes and bias devices, is `doc/bandgap/amplifier.md`.

| figure | core amplifier | buffer |
|---|---|---|
| input pair, a side | sg13_hv_pmos 80 / 5 µm, 8 fingers, 400 µm², 2 µA | sg13_hv_nmos 40 / 4 µm, 8 fingers, 160 µm², 2 µA |
| sinks or load, a side | sg13_hv_nmos 10 / 70 µm (4 × 17.5, 4 fingers), 700 µm², 3 µA | sg13_hv_pmos 8 / 10 µm, 80 µm², 2 µA |
| load, a side | sg13_hv_pmos 8 / 20 µm, 160 µm², 1 µA | |
| gm of the input, tt / ff hot | 29.8 / 23.9 µS | |
| gm ratio of sinks, load (tt) | 0.312, 0.151 | |
| σ(Vos), tt / ff hot | 0.380 / 0.383 mV | 0.860 / 0.863 mV |
| design limit | 0.42 mV true sigma (DR20) | 1 mV |

A constant error at VBG (the core offset times 6.16 and the buffer's
offset, σ 2.51 mV) is turned into slope by the VBG trim, and 3 σ of it
leaves 25.4 ppm/°C at tt after the trim. Table 6 includes it at every
corner.

## 9. Branch currents

Tails are copies of the ZTAT generator's current, which moves 9 % at
ff_bcs_3v6_hot and 125 °C, and the PTAT output is trimmed at 27 °C. The
always-on bias and the supply-good divider are taken from kit runs at each
column's corner, temperature and supply (3.3 V at tt, 3.6 V at
ff_bcs_3v6_hot). The table leaves out the rise of the other branches with
supply voltage, which the `load` bench will measure. The branch currents
are listed in Table 10.

| branch | tt, 27 °C (µA) | ff_bcs_3v6_hot, 125 °C (µA) |
|---|---|---|
| core, two legs | 19.97 | 29.37 |
| PTAT output | 10.00 | 13.49 |
| ZTAT output | 10.00 | 9.99 |
| ZTAT generator, PTAT part (Q3) | 3.50 | 5.14 |
| VBE3/R3 converter | 6.52 | 5.82 |
| core amplifier (tail 4, folding 2 × 1, bias 2) | 8.00 | 8.75 |
| core mirror cascode bias | 0.50 | 0.55 |
| buffer (tail 4, follower 10) | 14.00 | 15.32 |
| VBG load | 2.00 | 2.00 |
| start-up cascode-gate copy | 0.10 | 0.11 |
| always-on bias, 4.875 × the stack's current | 2.23 | 2.21 |
| supply-good divider | 0.85 | 1.55 |
| bias references | 3.00 | 3.28 |
| total | 80.66 | 97.58 |

The total is 97.6 µA at ff_bcs_3v6_hot against the 170 µA design line and
the 200 µA row. The two ZTAT lines sum to the generator's current. The
start-up cascode-gate copy is a fifth of the amplifier's 0.5 µA reference
and follows IBIAS. The always-on line counts the branches that conduct
once BGOK is high at their ratios to the stack's current (section 13). The
start-up detector then draws only the threshold sink's current, which
that line holds, and the deglitch charge carries nothing because its node
sits at VDD. The core mirror's cascode bias, a copy of the amplifier's
0.5 µA reference into two stacked NMOS diodes, was added with the core
loop (`doc/bandgap/core.md`).

## 10. Supply rejection split

At 1 kHz core and buffer get 60 dB each, which sum in phase to 54.0 dB
against the 50 dB row. The filter of rppd and cap_cmim sits before the
buffer, so the VBG pin's load (2 µA, 5 pF) does not move its pole. Its
MIM is the square of least drawn area together with its bars for a pole
under 50 kHz at bcs. The buffer's output stage is an NMOS follower with
its gate node referred to VSUB, whose rejection rests on gm / gds and not
on loop gain. The 1 MHz split is listed in Table 11.

| figure | value |
|---|---|
| filter | 27 bars of rppd 0.5 × 50 µm, cap_cmim 62 × 62 µm (5.20 pF at bcs) |
| pole, least R and C at bcs | 49.8 kHz |
| time constant, greatest R and C at wcs | 4.91 µs |
| filter attenuation at 1 MHz | 26.1 dB |
| core ripple at the filter (budget) | −6 dB |
| buffer's own rejection (budget) | 40 dB |
| follower gm / gds, least of tt, ss, ff at −40 and 125 °C | 47.3 dB |
| sum in phase | 29.1 dB, against the 25 dB row |

The gm / gds figure is the follower's low-frequency drain rejection. Its
capacitive paths at 1 MHz are left to the `psrr` bench.

## 11. Input pair headroom

The sensing nodes lie between 0.604 V (hot) and 0.806 V (cold) over the
corner combinations. An NMOS pair of the input's size at 2 µA would leave
its tail node 0.105 V above ground at the worst corner, against 0.3 V for
the tail device, so the input pair is sg13_hv_pmos. Its VSG is least at
ff, 125 °C (0.534 V). At 3.0 V it leaves the tail source 1.06 V above its
0.3 V, and the fold node a window of 0.54 V between the input's VG + VTH
and the sinks' saturation voltage.

The gate load of the amplifier's output is 377 mirror units (core legs,
PTAT copy at full code, the ZTAT generator's PTAT part and a four-unit
start-up detector), 3.38 pF at tt. The amplifier and core benches load the
node with it (DR21).

## 12. Area estimate

Each finger is counted as its length plus 1.0 µm by its width plus
1.5 µm, each rppd or rhigh bar as its width plus 2 µm by its length plus
3 µm, and a ring and routing allowance of 1.5 is put on both. Each MIM
counts 1.2 times its area. Q3 counts one cell of npn_s, a 25th of its
measured area. The start-up cell's comparator pair and load count two
devices each and its logic eight devices of each kind. The estimate is
listed in Table 12.

| part | um² |
|---|---|
| npn array (npn_s as signoff measured it at ab624a0) | 1 783 |
| rppd: R1, R2a, R2b, R3 and the filter | 10 967 |
| MIM: the filter's and the core's 40 × 40 µm compensation | 6 533 |
| PTAT and ZTAT mirrors, 523 units, cascodes and switches as 0.25 more | 15 690 |
| core amplifier: pair, sinks, load, cascodes, tail and bias devices | 8 481 |
| buffer | 1 260 |
| core mirror cascodes and their gate bias | 205 |
| ZTAT generator's Q3, one npn | 71 |
| ZTAT follower, diode, the tail copy and its cascode | 386 |
| always-on bias: stack, diodes and the branches it feeds | 1 034 |
| start-up detector, its cascode and gate copy, injection and boost | 238 |
| BGOK comparator, hysteresis, logic and output | 329 |
| supply-good divider, 24 rhigh bars of 0.5 × 50 µm | 4 770 |
| deglitch MIM, 16 × 16 µm | 307 |
| total | 52 052 |

The estimate is 30.1 % over the 40 000 µm² of the stretch row `area`. The
amplifier's count grew from 5 928 µm² when its tail, cascodes and bias
devices were drawn (`doc/bandgap/amplifier.md`) and its sinks were split
into four fingers of 2.5 µm to match their reference, and the core loop
added its compensation MIM and cascodes (`doc/bandgap/core.md`). The
start-up cell added 6 677 µm², 4 770 µm² of it the divider's bars. The
sizing's own check of it fails and stands in `signoff/pending` as
`tests:sizing:sizing-check-area`, and the row itself waits for the layout.

## 13. Start-up, BGOK and the always-on bias

The start-up cell runs from an always-on bias that needs no other
current. A stack of two sg13_hv_pmos 0.5 × 50 µm with its gate at VSUB
and its well at VDD feeds an NMOS diode of two 1 × 10 µm units, node NB.
NB and a PMOS diode fed from it bias the cell's branches. The detector is
a four-unit copy of the core leg on PG under a cascode whose gate copies
the core cascodes' gate, from a fifth of the amplifier's reference into
two stacked diodes at the core's current density, and the threshold sink
on NB loads it. Until the detector reads the core running, a switch
pulls PG down through a limiter on NB and a second one boosts IBIAS
through its own limiter. BGOK rises once the core runs and the supply is
good, after the deglitch MIM has charged. The branches of
the always-on bias once BGOK is high are listed in Table 13.

| branch | devices | ratio to the stack's current |
|---|---|---|
| bias diode | 2 × sg13_hv_nmos 1 / 10 µm | 1 |
| PMOS diode | 2 × sg13_hv_nmos 1 / 10 µm into 2 × sg13_hv_pmos 1 / 10 µm | 1 |
| comparator tail | 4 × sg13_hv_pmos 1 / 10 µm | 2 |
| second-stage load | sg13_hv_pmos 1 / 10 µm | 0.5 |
| detector's threshold sink | sg13_hv_nmos 1 / 20 µm | 0.25 |
| comparator output pull-down | sg13_hv_nmos 1 / 40 µm | 0.125 |
| sum | | 4.875 |

The stack's gate sits at VSUB, so its VSG is the whole supply and not
VDD − V_NB. In the square law the stack carries
I = (KP / 2) (W / L) [(VDD − |VT|)² − (V_NB − |VT|)²], with W / L the
stack's 0.5 / 100 µm. The second term applies only while V_NB exceeds
|VT|, when the stack's drain end leaves saturation. KP and |VT| are fitted
to one 0.5 × 50 µm unit at tt and 27 °C with its drain at VSUB, at VSG of
2.8 and 3.3 V, the second the stack's own VSG. The check
`su_bias_hand` holds the hand figure within 30 % of the run's. The
supply-good comparator sets its tap 10 of the divider's 24 rhigh bars
above VSUB against VBGC. The hysteresis switch shorts the top bar while
the supply is good, so BGOK falls at VBGC × 23 / 10. The run, the hand
check and the thresholds are listed in Table 14.

| figure | value |
|---|---|
| stack current, tt, 27 °C, 3.3 V | 0.4575 µA, NB at 0.8107 V |
| stack current, ff, 125 °C, 3.6 V | 0.4537 µA, NB at 0.6915 V |
| one unit at VSG 2.8 and 3.3 V | 0.6279 and 0.9167 µA |
| KP, \|VT\| of the fit | 21.79 µA/V², 0.3996 V |
| hand figure at tt | 0.4491 µA, −1.8 % of the run, against ±30 % |
| rhigh bar 0.5 × 50 µm, res typ at 27 °C and res bcs at 125 °C | 162.2 kΩ, 96.8 kΩ |
| supply-good threshold, rising | 2.499 V (VBGC 1.0413 V × 24 / 10) |
| supply-good threshold, falling | 2.395 V (VBGC × 23 / 10) |

The fitted |VT| extrapolates the square law over 2.8 to 3.3 V of VSG, so
it stands for the device in that range only. The rising threshold lies
0.5 V under the 3.0 V least supply.

## 14. Limits

- The branch table holds no supply dependence beyond the runs of the
  always-on bias and the divider at each column's supply, and the
  buffer's 1 MHz figure is gm / gds only.
- A series stack is simulated as one device of the whole length.
- The trims are analysed at 27 °C on the hand tables. The trim bench and
  its table are later parts.
- The area estimate rests on the rough pitches of section 12.
