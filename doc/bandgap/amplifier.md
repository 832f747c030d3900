# Core amplifier (bg_amp)

## 1. Design

`bg_amp` holds the bandgap core's two sensing nodes equal. Its output drives
the gates of the core's PMOS mirror (the node `PG` of part 3), so the
output sits one VSG of a mirror unit below VDD: 0.64 to 0.84 V below it
over the corners. Its inputs sit at VBE, 0.60 to 0.81 V over the corners
(`doc/bandgap/sizing.md` section 11), which leaves an NMOS input pair with
no headroom when hot, so the input pair is sg13_hv_pmos.

It is a folded cascode with one output:

- `IBIAS` is the pin where the block's ZTAT copy will sink 0.5 uA
  (`bg(amp_iref)`) out of the cell. The diode MBP carries it, and the tail
  MT, eight fingers of MBP's device, gives 4 uA.
- The input pair M1 (gate `INP`) and M2 (gate `INN`) carry 2 uA a side into
  the folding nodes F1 and F2. `INP` is the non-inverting input: `OUT`
  falls when `INN` rises.
- The folding sinks MS1 and MS2 take 3 uA each, so 1 uA a side flows up
  through the NMOS cascodes MCN1 and MCN2. Each sink is a stack of four
  10 / 17.5 um devices (700 um2 a side, sized for the offset budget, DR20).
- The PMOS load ML1 and ML2 is a wide-swing cascoded mirror: the loads'
  gates sit on LG, the drain of the cascode MCP1, and the cascodes' gates
  on VCP. A plain stacked-diode mirror would need the output a VSG plus an
  overdrive below VDD, more than the mirror's gate level leaves; this form
  needs only the two devices' saturation voltages.
- Four bias branches of 0.5 uA each make up the sizing's 2 uA of bias
  (`bg(amp_ibias)`): MBP itself; MB1 into MSR, one 2.5 um finger of the
  sinks' device in a stack of six, the sinks' current density, so VBN
  gives the sinks 3 uA; MB2 into the long diode MDN (1 / 100 um as four
  25 um devices), which sets VCN so that the folding nodes sit at 0.62 to
  0.90 V; and MB3, a copy of MSR on VBN, into the diode MDP, which sets VCP.

No element is ideal, and no instance of an own subcircuit carries `m`: the
stacks repeat one device. The supply current is 4 uA of tail, 2 x 1 uA of
folding current and 2 uA of bias, 8 uA at tt, the amplifier's line of the
sizing's branch table.

The schematic `blocks/bandgap/bg_amp.sch` is typed out by
`blocks/bandgap/bg_amp_sch.tcl`, because its stacks repeat one device as
many times as `blocks/bandgap/sizes.tcl` counts. Every width, length and
finger count in it is a `tcleval` of the `bg` array, which
`blocks/netlist.sh` reads from `sizes.tcl` before xschem netlists it; open
it with `xschem --tcl 'source blocks/bandgap/sizes.tcl'
blocks/bandgap/bg_amp.sch`. `make blocks` writes both to `build/`, `make
netlists` copies the netlist to `netlists/bg_amp.spice`, and
`signoff/bandgap.toml` compares the committed schematic and netlist with
the built ones (`[[rebuilt]]`). The sizes come from `sizing/bandgap.tcl`
(`make sizing`), whose checks hold the ratios: four bias branches of
`amp_iref`, the tail and the sinks at their references' current density.

## 2. Ports

The cell's pins are listed in the subcircuit's order.

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSUB | supply | substrate and ground |
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | drives the core mirror's gates and every copy on them |
| IBIAS | bias | 0.5 uA sunk out of the cell by the block's ZTAT copy |

## 3. Devices

Widths are totals over the fingers; a stack is that many devices in
series, each of the length given. Areas are W L of one side or device
(stacks counted whole). Currents are at tt, 27 degC.

| devices | type | W / L (um), fingers, stack | W L (um2) | current |
|---|---|---|---|---|
| M1, M2 | sg13_hv_pmos | 80 / 5, 8 | 400 a side | 2 uA |
| MS1, MS2 | sg13_hv_nmos | 10 / 17.5, 4, x 4 | 700 a side | 3 uA |
| MCN1, MCN2 | sg13_hv_nmos | 4 / 4, 1 | 16 | 1 uA |
| ML1, ML2 | sg13_hv_pmos | 8 / 20, 2 | 160 a side | 1 uA |
| MCP1, MCP2 | sg13_hv_pmos | 8 / 2, 2 | 16 | 1 uA |
| MT | sg13_hv_pmos | 16 / 10, 8 | 160 | 4 uA |
| MBP, MB1, MB2 | sg13_hv_pmos | 2 / 10, 1 | 20 each | 0.5 uA |
| MSR, MB3 | sg13_hv_nmos | 2.5 / 17.5, 1, x 6 | 262.5 each | 0.5 uA |
| MDN | sg13_hv_nmos | 1 / 25, 1, x 4 | 100 | 0.5 uA |
| MDP | sg13_hv_pmos | 1 / 10, 1 | 10 | 0.5 uA |

The gate area is 3 439 um2 in all. The sizing's drawn-area estimate of the
amplifier with its ring allowance is 8 481 um2 (`area.amp` of `make
sizing`, Table 12 of `doc/bandgap/sizing.md`).

## 4. Bench

The bench `amp` (`benches/amp.sch`, typed out by `benches/amp_sch.tcl`
from the sizes) holds the amplifier open loop at the level the core holds
it, at every corner, at both supply ends and at the common modes 0.45,
0.70 and 0.95 V, the sensing nodes' range with margin.

- **Output level (DR19).** A diode-connected copy of one core leg (100
  mirror units, `bg(ptat_nref)`) carries the branch current dVBE / R1,
  where dVBE is read from Q1 and eight Q2 at 10 uA each and R1 is the 13
  rppd bars of the core. Its gate is the mirror's level for that corner,
  temperature and supply. The source ELEV in the feedback path sets OUT
  minus FB to that level minus the common mode, so the amplifier holds OUT
  at the level while INN follows INP. The DC-holding inductor LFB (1e15 H)
  is 6e12 ohm at 1 mHz, where the gain is read, several hundred times the
  output resistance (about 1e10 ohm at 3.0 V); a capacitor of 1 F ties INN
  to the common mode in ac. The deck's title line says that these
  elements, the branch-current source and the load are the bench's.
- **Load (DR21).** CL is the gate load of every device that will hang on
  the output node, 377 mirror units (core legs, PTAT copy at full code,
  the ZTAT generator's PTAT part and the start-up detector), 3.377 pF at tt
  (`bg(pg_cap)`), from OUT to VDD, where those PMOS gates' channels and
  wells lie. The figures of sections 5 to 8 come from runs with the
  earlier 374 units and 3.35 pF, before the ZTAT generator's PTAT part
  grew from 32 to 35 units.
- **Figures.** `gain_db` at 1 mHz; `ugf_khz` and `phase_ugf_deg` where the
  gain crosses 0 dB; `vos_uv`, V(INP) - V(INN) at the operating point;
  `idd_ua`, the current from VDD with IBIAS's own; `cmrr_1k_db` and
  `psrr_1k_db`, the differential gain at 1 kHz over the gain from the
  common mode and from VDD; `out_v`, `fold_v` and `ibranch_ua`, the level,
  the output side's folding node and the branch current.

With CL to VDD the output follows VDD at 1 kHz, so the supply rejection
reads close to the differential gain at 1 kHz. The rejection that the
locked row needs is the core's and the buffer's, measured on the core in
part 3 and at the VBG pin in part 5.

## 5. Rows

Project rows of `signoff/bandgap.toml`, binding at every corner on the
schematic now and on the extraction once the layout exists. Every figure
below is from `signoff run signoff/bandgap.toml` on the schematic at
commit f85407f, and the run of `.ci/run` on a fresh clone at e47d6a7
printed the same values; the rows' own items stand in `signoff/pending`
until the layout exists ("layout in a later part").

| row | limit | worst on the schematic | where |
|---|---|---|---|
| amp_gain | at least 80 dB | 87.7 dB | ff_wcs_3v0_cold, 3.6 V, 0.45 V |
| amp_vos | within +-100 uV | +6.8 uV | ff_wcs_3v0_cold, 3.6 V, 0.45 V |
| amp_vos_sigma | at most 500 uV | 332 uV | tt, 40 samples, 0.70 V |
| amp_idd | at most 8.743 uA | 7.99 uA | ff_bcs_3v6_hot, 3.6 V |

The limit of `amp_idd` was set to the sizing's amplifier line at
ff_bcs_3v6_hot (`branch.ffhot.amp`, 8.74287 uA, its 8 uA scaled as the
ZTAT current that feeds the tail). With the ZTAT generator's converter
run at Q3's own current, that line is now 8.75498 uA, and the row keeps
its 8.743 uA, so `tests/sizing.test` sizing-amp-idd-row, which holds the
two equal to four digits, stands as a listed miss in `signoff/pending`.
The bench's IBIAS is a fixed 0.5 uA, not scaled.

Per corner, least gain at each supply end over the three common modes, the
spread of the offset over all six points and the greatest supply current:

| corner | gain, 3.0 V (dB) | gain, 3.6 V (dB) | offset (uV) | supply current (uA) |
|---|---|---|---|---|
| tt | 110.2 | 92.0 | +0.8 to +4.1 | 7.98 |
| ss_wcs_3v0_hot | 104.5 | 96.5 | +1.5 to +2.6 | 7.99 |
| ss_wcs_3v0_cold | 112.2 | 93.2 | +0.7 to +3.5 | 7.97 |
| ff_bcs_3v6_cold | 110.1 | 88.1 | +0.7 to +6.4 | 7.97 |
| ff_bcs_3v6_hot | 97.2 | 89.4 | +1.7 to +4.6 | 7.99 |
| sf_resbcs_hbtwcs_3v0_hot | 100.5 | 92.7 | +1.5 to +3.4 | 7.99 |
| fs_reswcs_hbtbcs_3v6_cold | 111.5 | 91.0 | +0.7 to +4.6 | 7.97 |
| ff_wcs_3v0_cold | 109.8 | 87.7 | +0.7 to +6.8 | 7.97 |
| ss_bcs_3v6_hot | 105.4 | 97.6 | +1.3 to +2.3 | 7.99 |

Reported, not binding (the loop's margins are the core's rows in part 3):

| corner | unity gain (kHz) | phase there (deg) | CMRR 1 kHz (dB) | PSRR 1 kHz (dB) | output level 3.0 / 3.6 V (V) | fold node (V) | branch current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 988 to 992 | -120.6 to -120.5 | 134 | 63.1 | 2.246 / 2.846 | 0.722 to 0.723 | 9.99 |
| ss_wcs_3v0_hot | 804 to 807 | -119.9 to -119.7 | 130 | 61.2 | 2.272 / 2.872 | 0.896 to 0.897 | 12.39 |
| ss_wcs_3v0_cold | 1132 to 1146 | -121.0 to -121.0 | 136 | 64.2 | 2.160 / 2.760 | 0.653 to 0.654 | 7.09 |
| ff_bcs_3v6_cold | 1154 to 1170 | -121.4 to -121.4 | 136 | 64.5 | 2.257 / 2.857 | 0.621 to 0.622 | 8.34 |
| ff_bcs_3v6_hot | 821 to 823 | -120.2 to -120.1 | 131 | 61.5 | 2.357 / 2.957 | 0.850 to 0.851 | 14.67 |
| sf_resbcs_hbtwcs_3v0_hot | 817 to 819 | -120.1 to -120.0 | 130 | 61.4 | 2.331 / 2.931 | 0.885 to 0.886 | 14.69 |
| fs_reswcs_hbtbcs_3v6_cold | 1138 to 1152 | -121.1 to -121.1 | 136 | 64.3 | 2.187 / 2.787 | 0.629 to 0.630 | 7.07 |
| ff_wcs_3v0_cold | 1154 to 1170 | -121.4 to -121.4 | 135 | 64.5 | 2.267 / 2.867 | 0.621 to 0.622 | 7.09 |
| ss_bcs_3v6_hot | 804 to 807 | -119.9 to -119.7 | 130 | 61.2 | 2.251 / 2.851 | 0.896 to 0.897 | 14.67 |

The phase column is the open-loop gain's phase at its unity-gain
frequency, 0 deg at DC; in unity feedback alone it would leave 58.6 to
60.3 deg of margin, before the core's own poles.

**Gain and supply.** The gain is 18 to 22 dB lower at 3.6 V than at 3.0 V
at the cold and typical corners, and 8 dB lower hot. At 3.6 V the NMOS
cascode's drain sits about 2.1 V over its source, and its drain-to-bulk
avalanche current (PSP's `iavl`, 0.11 nA at tt) grows with the output
voltage: a conductance of 0.67 nS at tt, beside a cascoded output
resistance of about 1e10 ohm. The model's `gds` leaves it out.
`make ampcheck` counts it, and its hand figure then agrees with the bench
within 0.01 dB at both supply ends (section 7).

## 6. Offset against the sizing's budget

The offset sigma is set beside the budget it was sized for below.

| figure | value | source |
|---|---|---|
| design limit, true sigma (DR20) | 0.42 mV | `amp_sigma_max` of `sizing/bandgap.tcl` |
| sizing's budget, tt / ff 125 degC | 0.380 / 0.383 mV | `amp.tt.sigma`, `amp.ffhot.sigma` of `make sizing`, with the kit samples' factors 1.089 (PMOS) and 1.069 (NMOS) |
| Pelgrom sum at the bench's operating point | 348 uV | `make ampcheck`: pair, sinks and load at their gm ratios, the kit's A_VT and factuo, no factor |
| 40 samples | 332 uV | row amp_vos_sigma, tt at 3.3 V, 0.70 V |
| row | 500 uV | DR14 |

The 40-sample sigma is 0.955 of the Pelgrom sum, inside the 95 %
chi-square range 0.779 to 1.221 of 40 samples. The input pair gives most
of it (0.347 mV of the sizing's 0.380), the sinks at a gm ratio of 0.31
and the load at 0.15 the rest.

## 7. Second routes

`make ampcheck` (`checks/ampcheck.tcl`) reads the schematic figures of the
last `signoff run signoff/bandgap.toml` at tt, 27 degC, 0.70 V and sets
each beside a hand calculation from the operating point of its own decks
(which include `netlists/bg_amp.spice` with the output held at the bench's
level) or a second simulation. Each limit catches a factor of 2 or a
swapped sign, and `tests/ampcheck.test` holds a case just past each one.
The run at commit f85407f gave the figures below, and the run of
`.ci/run` at e47d6a7 printed the same lines.

| comparison | bench | second route | limit |
|---|---|---|---|
| DC gain, 3.0 V | 110.33 dB | 110.34 dB: gm of the input times the output resistance from gm, gmb and gds of the sink stack, the cascodes and the load, with the cascodes' avalanche conductance | +-3 dB |
| DC gain, 3.6 V | 92.04 dB | 92.04 dB, the same | +-3 dB |
| unity-gain frequency, 3.0 V | 991.6 kHz | 1 435 kHz, gm / (2 pi CL) of the input at 30.2 uS and 3.35 pF; ratio 0.691 | ratio 0.6 to 1.25 |
| supply rejection at 1 kHz, 3.0 V | 63.11 dB | 61.97 dB, from a transient in unity feedback with 10 mV of 1 kHz ripple on VDD | +-1.5 dB |
| offset sigma, 40 samples | 332.4 uV | 348.1 uV Pelgrom sum; ratio 0.955 | chi-square range 0.779 to 1.221 |

The transient's figure was 61.94 dB until commit ddb9bc4, where `meas`
had rounded the output's extremes to seven digits; the check now takes
them from the whole kept window, and the run of `.ci/run` at ddb9bc4
printed 61.97 dB, with every other line unchanged.

The unity-gain frequency sits at 0.69 of gm / (2 pi C) because the load
mirror's pole and zero (the gate node LG) and the folding nodes take part
of the gain near 1 MHz, which the phase of -120 deg shows too; the limit
is set for that and still fails a factor of 2 either way.

## 8. Crossings

The rows run each of the nine corners at both supply ends, so the
crossings that the ranges allow are inside them: slow and cold at 3.0 and
3.6 V (ss_wcs_3v0_cold), fast and hot at 3.0 V (ff_bcs_3v6_hot run at
3.0 V), and passives against transistors (ff_wcs_3v0_cold,
ss_bcs_3v6_hot, and sf, fs with the HBT corners crossed). The least gain,
87.7 dB, is the fast-and-cold crossing at 3.6 V. No further run was made
outside CI for this cell.

## 9. Planted fault and limits

- The fault `amp_load_skew` of `signoff/bandgap.toml` widens ML2 by 5 % in
  a copy of the netlist (`tests/faults/amp_load_skew.patch`); the
  systematic offset row fails on the schematic. The fault
  `amp_netlist_edited` widens MCN2 in the committed netlist alone
  (`tests/faults/amp_netlist_edited.patch`), and the rebuilt check fails.
- No layout yet: drc, lvs and pex of `bg_amp` wait for it, and signoff
  marks them N/A while no cell has a layout.
- The bench feeds IBIAS from an ideal 0.5 uA source; the ZTAT copy that
  will feed it comes in part 4, whose zero-state test sets it to 0 (DR23).
- The bench finds its DC point without a nodeset at every corner. While
  the cell was designed, scratch decks (not committed) took the branch
  current from an ideal loop around Q1 and Q2 instead; ngspice's default
  solver then failed to find the DC point at fs_reswcs_hbtbcs_3v6_cold at
  both supply ends and at ss_wcs_3v0_cold at 3.6 V, while the amplifier
  alone in the same feedback, at fs and -40 degC, 3.0 V, converged. The
  core of part 3 closes a loop around this amplifier, and its DC point is
  part 3's to prove.
