# npn13G2 common-centroid array (hx::npn_cc)

## 1. Design

`hx::npn_cc` places 25 units of the kit's npn13G2 in a 5 × 5 array inside a
substrate guard ring. Q1 is the unit at the centre, Q8 the eight units
around it, and the sixteen units of the outer ring are dummies with
collector, base and emitter on `VSUB`. Every unit is the same PCell cell,
placed by translation only, so the centroids of Q1 and Q8 coincide and every
active unit has the same neighbours on all four sides. The units abut on
their own Activ rings, and the pitch is the PCell's Activ width and height
(6.3 × 6.71 um at Nx = 1, 1.85 um wider for each further emitter).

The device is drawn by the kit's SG13_dev PCell and never by Hervex.
`klayout/npn13g2.py` (`make npn`) writes it for the given Nx to
`build/npn/npn13G2_NxN.gds`, with a small `.geom` file that lists the
PCell's box, its Activ, its pins C, B (Metal1) and E (Metal2) and each
emitter window as KLayout read them from the cell. The generator reads the
GDS into Magic after `gds readonly true`, so the device's layers reach the
output exactly as the PCell drew them, and places its wiring on the pins of
the `.geom` file. A missing or unreadable GDS or `.geom` stops the generator
with an error that names the file and `make npn`.

Each unit is wired in the same way. The collector goes up and the base down
on a Metal1 stub to a Metal2 track in the channel between two unit rows, one
track for each net of that row. The emitter leaves the PCell's Metal2 plate
through four Via2, rises on a 0.9 um Metal3 stub and lands through four Via3
on a 0.9 um Metal4 track. The tracks end on Metal3 trunks left and right of
the array, one trunk for each port, and the `VSUB` tracks run on to the
ring's Metal1 on both sides. Every via on the emitter path is doubled or
quadrupled because one SG13G2 via is about 9 ohm, while the base and
collector carry only their own device's current to a diode node.

The PCell draws its own substrate tie around every unit. The ring's inner
box is drawn around all 25 PCells and the trunks, so those ties lie inside
it and the ring check, which reads only the band between the outer and the
inner box, sees one closed ring (DR3).

The ports are listed in the table below. They are labelled on the left
trunks (Metal3) and on the ring's left side (Metal1).

| port | net |
|---|---|
| C1, B1, E1 | collector, base and emitter of Q1, the single unit |
| C8, B8, E8 | collector, base and emitter of Q8, eight units in parallel |
| VSUB | substrate ring, the PCells' own ties and every dummy terminal |

## 2. Cells

The three signed-off sizes of `cells/primitives.tcl` are given below. Area
and wiring capacitance come from the sign-off run named in section 3.

| cell | Nx | tap_w (um) | emitters Q1 / Q8 | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| npn_s | 1 | 0.6 | 1 / 8 | 1782.6 | 131.6 |
| npn_m | 2 | 0.6 | 2 / 16 | 2119.4 | 164.0 |
| npn_l | 4 | 1 | 4 / 32 | 2884.1 | 228.7 |

The netlist written from the parameters holds one `XQ1`, eight `XQ8_k` and
sixteen `XD` lines of `npn13G2 Nx=N`. Signoff's lvs merges the eight Q8
units into one device of 8 Nx emitters and drops the dummies, whose
terminals are all on `VSUB`. A netlist with one Q8 unit left out was
reported as a mismatch (7 emitters against 8), and one with a dummy left
out still matched, so signoff's lvs does not hold the dummy count.
`tests/npn.test` does, and so does the kit's LVS deck, which keeps the
dummies because each sits in a PCell instance (`make kitlvs`,
`doc/checks/kitlvs.md` section 3). An npn_s netlist one dummy short fails
there (`kitlvs-npn-dummy-count` in `tests/kitlvs.test`).

## 3. dVBE

The bench `npn` (`benches/npn_cc.sch`, written directly, not generated, netlisted by
`make benches`) feeds 10 uA from VDD into each side of each size, Q1 and Q8
diode-connected (collector and base on one node) with the emitters and
`VSUB` on ground. 10 uA is the bandgap core's branch current at 27 degC.
VT is k T / q at the run's temperature, from a B source on `temper`. The
figures are listed below.

| figure | meaning |
|---|---|
| vtln8_mv | VT ln 8 at the run's temperature |
| dvbe_X_mv | V(Q1) − V(Q8) of size X |
| dvbe_err_X_pct | 100 (dvbe / (VT ln 8) − 1), rows npn_dvbe_s, _m, _l |

The limit of the three rows is −1 to 1 %, and every size misses it at every
corner. The kit's npn13G2 card has nf = 1.018 and tnf = 1.5e-4 /K, and its
collector current goes as exp(VBE / (nf VT)), so any 1:8 pair at equal
currents reads nf VT ln 8. That alone is 1.8 % high at 27 degC, 3.3 % at
125 degC and 0.8 % at −40 degC. The rows are therefore out of reach with
the kit's model. They stand in `signoff/pending` with their best figures,
and the limits file names the three attempts below, each recorded in a
file of its own with its command, its clone and the figure of each size at
each corner.

| record | attempt | worst, npn_s / _m / _l (%) |
|---|---|---|
| `npn_dvbe_attempts/attempt_1.md` | 10 uA a side, the bench as built | 4.495 / 4.256 / 4.140 |
| `npn_dvbe_attempts/attempt_2.md` | 1 uA a side (`--at ibias=1u`) | 4.095 / 4.090 / 4.111 |
| `npn_dvbe_attempts/attempt_3.md` | 100 nA a side, and the plain-pair probe `tests/probes/npn_ideality.sh` | 4.330 / 4.524 / 4.847 |

Every worst figure lies at ss_wcs_3v0_hot. Lowering the current removes
the part that grows with current density, but not the floor, and the probe
puts that floor in the model card's nf. The probe's diode case at 10 uA
gives the same 2.809 % as the bench on the extracted npn_s, whose wiring
carries no resistance (section 4). The card has self-heating (selft = 1),
which is why the probe's follower keeps VCB at 0 as the diode does,
because a fixed collector voltage would heat Q1 eight times as much as a
Q8 unit and change dVBE at 10 uA.

The crossings were run once outside CI on the fresh clone at ab624a0,
with `--at temp=-40` and `--at temp=125` over all three process corners.
ss_wcs at −40 degC gives 1.98 % (npn_s) and ff_bcs at 125 degC 4.31 %,
both inside the span of attempt 1's corners (1.28 to 4.50 %). The bench's
supply only feeds its two current sources.

## 4. Emitter wiring

Signoff's extraction gives the npn13G2 nets no wire resistance, so the
figures of section 3 carry none. Its pex prints "0 resistors of wiring" for
the three arrays under `parasitics = "rc"`, because Magic's resistance
extraction does not serve a cell with no MOS. That is a limit of the tool,
and each cell stands in `signoff/pending` as `pexrc:npn_s`, `pexrc:npn_m`
and `pexrc:npn_l`, with a reason that starts with `tool:`. `make pexrc`
(`checks/pexrc.tcl`, in `.ci/run` after sign-off) reads the pex items of
the sign-off report and fails a row whose cell gains wire resistors, and a
listed cell without any that has no row. The hand estimate below stands in
for the extraction. By hand, with the kit's 88 mohm per square
for Metal2 to Metal4 and 9 ohm a via, Q1's emitter path in npn_s is four
Via2 (2.25 ohm), the Metal3 stub (0.15 ohm), four Via3 (2.25 ohm), 19.2 um
of 0.9 um Metal4 to the left E1 trunk (1.88 ohm) and four Via3 onto the
trunk (2.25 ohm), about 8.8 ohm in all, or 88 uV at 10 uA. Each Q8 unit
carries 1.25 uA, and its own vias and its share of the E8 tracks and trunk
add about 20 uV. On silicon the array therefore adds about +70 uV to dVBE at
10 uA, +0.13 % at 27 degC, on top of the model's figure.

The emitter track of Q1 is longer in the wider units of npn_m and npn_l.
Measured in the built GDS between the Via3 arrays on Q1 and on the left
E1 trunk, it is 19.2, 23.8 and 33.1 um in npn_s, npn_m and npn_l. With
the same vias that gives about 8.8, 9.2 and 10.2 ohm on Q1's emitter
path, the figures that the three `pexrc:` rows quote.

## 5. Centroids

`make emitters` (`checks/emitters.tcl`) reads every emitter window of each
built GDS, finds its net by the metal connected to it, and writes the
centroids of Q1's and Q8's emitters and their offset to
`doc/primitives/npn_cc_centroids.md`, which sign-off compares with the one it
builds. For npn_s the two centroids lie at (2 px, 2 py) = (12.6, 13.42) um,
the centre of the array, which `tests/emitters.test` compares with the
reader's figures as a hand calculation from the placement.

## 6. Checks

Drc (the kit's KLayout deck), lvs and pex pass on the three cells in
`signoff run signoff/primitives.toml`, and `make ringcheck` finds each
ring closed and contacted. `tests/ringcheck.test` (`ringcheck-npn-cc`)
reads npn_s as built, finds each unit's own tie inside the declared inner
box and the ring passing. The parameter-edge cells `e_npn_min` (Nx = 1,
tap_w 0.32) and `e_npn_max` (Nx = 10, tap_w 5) go through drc, lvs and the
ring check in `make edges`, and passed all three in the run of section 3.

When Magic writes an array it reports 24 problems as feedback entries, each
on an edge where neighbouring PCells abut (in npn_s the first lies at x 3.12
to 3.18 um, y 23.74 to 30.42 um). A probe read them as pSD entries "parent
and child disagree on CIF". The PCells are written as the kit drew them,
and the kit's KLayout deck finds no error in the GDS, so the entries are
left as they are.
