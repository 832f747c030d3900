====================
Hervex design review
====================

This document holds the result of the design reviews held on the Hervex
plan. In the first round, three readers read the plan side by side before any
work was filed. One took ordinary operation, one took limits, errors and mode
changes, and one took the budgets. Together they found DR1–DR13. A second
review found five cases, S1–S5, by reading the plan and the specification
without simulating anything. After the first landing, one reader who had no
part in the changes read the changed plan and found DR14–DR18. A review of
primitives parts 4 to 6 on main found three records to mend, P1–P3, and the
review of primitives part 1 one finding on the pair, Q1. A review of the
amplifier and the core loop found DR19–DR23, and the fifth review, of main
at f2c4dce, three records to mend, F1–F3. A review of the start-up, BGOK
and the VBG buffer found DR24–DR26, and the sixth review, of main at
b77fe89, one record to mend, G1. Each row gives
the failing case, its severity, the fix or the reason for none, and the test
or run that covers it, or says plainly that none does yet.

A finding is rated high where its case breaks a binding row of the
specification or a proof that the specification asks for. Such a proof is a
sign-off, a planted fault caught, an independent check, the ring check's
verdict or a CI run that ends within its 60 minutes. Every other finding,
such as a budget that is overrun but still fits CI, is rated medium. A part that is
not built yet stands in ``signoff/pending`` under the ``unbuilt:`` key given
in its row until it is built.

1. First review (DR1–DR13)
==========================

The first round's thirteen findings and the fix that each one put into the
plan are listed in the table below.

.. list-table:: First review
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR1
     - R2/R1 was set from VBE(T) at a fixed current, although the core
       current is PTAT and also follows rppd's +170 ppm/K through 1/R1. The
       ratio comes out about 5 % high, and VBG drifts about 14 mV over −40
       to 125 °C, which is ≈ 70–75 ppm/°C at tt and ≈ 105 ppm/°C at
       sf_resbcs_hbtwcs.
     - high (``vbg_tc_box``)
     - The hand analysis ``sizing/bandgap.tcl`` reads VBE(T) along the
       core's own current dVBE(T) / R1(T), with R1(T) from the rppd run of
       its unit bar. It gives R2/R1 = 5.7092, where VBE at a fixed 10 µA
       would give 6.2455 (9.4 % high). The ratio is compared with a
       simulated sweep and fails beyond 1 %, and N2/N1 = 74/13 is within
       0.5 % (``doc/bandgap/sizing.md`` sections 2 to 5).
     - tests/sizing.test: ``sizing-sweep-agrees`` runs the study deck
       ``sizing/ratio_sweep.spice`` (least box TC at 5.70907, −0.003 %),
       ``sizing-compare-ratio-high`` and ``-low`` fail a ratio 1.5 % off,
       ``sizing-compare-ratio-inside`` passes 0.9 %, and
       ``sizing-check-ratio_units`` holds N2/N1. The same run's branch
       current and VBG are compared with nf VT ln 8 / R1 and
       VBE1 + (R2/R1) nf VT ln 8 (``sizing-compare-iptat-*``,
       ``sizing-compare-vbg-*``).
   * - DR2
     - xschem writes the schematic ``.subckt bandgap`` into the bench deck,
       and ``$SIGNOFF_NETLIST`` defines the same name again. ngspice keeps
       only one of the two, which may be the pre-layout copy.
     - high (sign-off on the extracted netlist)
     - ``benches/run.tcl`` deletes every subcircuit that
       ``$SIGNOFF_NETLIST`` defines, and its runner test fails if a DUT
       subcircuit survives. Not built yet (``unbuilt:bench_runner``).
     - For the primitive bench deck only. In tests/benches.test,
       ``benches-pair-defines-no-cell`` checks that
       ``build/benches/pair.spice`` defines no subcircuit, and
       ``benches-reader-catches-copy`` checks that the deck reader sees a
       copied cell. None yet for the bandgap runner
       (``unbuilt:bench_runner``).
   * - DR3
     - The npn13G2 PCell draws a substrate tie around every unit. Inside the
       outer box of ``npn_cc`` the check finds 26 separate tap pieces
       instead of one ring and calls a correct array open.
     - high (ring check verdict)
     - ``checks/ringcheck.tcl`` looks only at the band between the declared
       outer and inner boxes, so tap inside the inner box plays no part.
       ``hx::npn_cc`` declares an inner box that holds all 25 PCells and
       the trunks beside them.
     - tests/ringcheck.test: ``ringcheck-npn-cc`` reads ``npn_s`` as built
       and finds each of its 25 units' own tie inside the declared inner
       box, and the ring passes. ``ringcheck-npn13g2-inside`` places the
       kit's npn13G2 device (Magic's generator, two emitters) in a ring,
       and ``ringcheck-inner-ties`` draws four closed tie rings and a loose
       tap square inside a good ring's inner box, one of them touching its
       edge. ``make ringcheck`` in ``.ci/run`` runs the check on
       ``npn_s``, ``npn_m`` and ``npn_l``, and ``make edges`` on
       ``e_npn_min`` and ``e_npn_max``.
   * - DR4
     - The block diagram showed three npn, with a Q3 under R2, but
       ``npn_cc`` holds 1 + 8 active units. LVS would compare 9 devices
       with 10.
     - high (LVS sign-off)
     - The core is a two-transistor Kuijk-style cell made of the unit and
       the 8-unit group of one ``hx::npn_cc`` array, and the ring around
       them holds dummies only. Not built yet (``unbuilt:bandgap``).
     - For the array only: signoff's lvs of ``npn_s``, ``npn_m`` and
       ``npn_l`` in ``signoff/primitives.toml`` matches Q1 and Q8 (its
       eight units merged, 8 nx emitters) against the generated netlists.
       A netlist with one Q8 unit less was reported as a mismatch (7
       emitters against 8). Dummies with every terminal on ``VSUB`` are
       dropped by that lvs, so a netlist with one dummy less still passed.
       None yet for the core, where LVS of the bandgap in
       ``signoff/bandgap.toml`` will carry it.
   * - DR5
     - CACE runs the netlisted bench and never the Tcl trim search. At res
       bcs IPTAT is 11 % high at a fixed code, so the datasheet would show
       a fail where sign-off passes.
     - high (CACE datasheet)
     - ``cace/bandgap.yaml`` takes ``trim`` as a condition and
       characterises IPTAT against code. Figures after trim come only from
       sign-off's search runs, and the datasheet holds both tables, each
       naming its run. Not built yet (``unbuilt:cace``).
     - None yet. The CACE datasheet will carry it.
   * - DR6
     - At release 1 nothing of the bandgap exists. With an empty locked
       pending list every bandgap row fails and so does CI, and only
       ``tool:`` rows could be added.
     - high (CI verdict)
     - The locked ``signoff/pending`` holds a pattern for each configuration
       and check, and the project keys ``unbuilt:``, ``tests:``,
       ``ringcheck:`` and ``kitlvs:``. This is in place.
     - Run ``.ci/run``, whose step ``signoff run signoff/primitives.toml``
       ends SIGNOFF OPEN with every open item on ``signoff/pending``.
       tests/verdict.test checks the test verdict against the ``tests:``
       rows (``verdict-listed-miss``, ``verdict-unlisted-failure``,
       ``verdict-stale-row-passes``), and tests/kitlvs.test the
       ``kitlvs:`` rows (``kitlvs-listed-miss``, ``kitlvs-listed-match``,
       ``kitlvs-listed-other``). The bandgap configuration does not
       exist yet (``unbuilt:bandgap``).
   * - DR7
     - A generator refuses its smallest size and writes nothing. The ring
       check looked only at GDS files that had a ``.rings`` file, found
       nothing to check and exited 0.
     - high (ring check verdict)
     - ``checks/ringcheck.tcl`` is driven by the cell list, and every
       listed cell must have its GDS and a non-empty ``.rings`` file. An
       absent, empty or unparsed input is a failure with a line naming the
       cell, and ``make ringcheck`` builds nothing, so it cannot hide a
       refusal by rebuilding.
     - tests/ringcheck.test: ``ringcheck-whole-unbuilt`` (a listed cell with
       no GDS, exit 1), ``ringcheck-rings-missing``,
       ``ringcheck-rings-empty``, ``ringcheck-rings-comment-only``,
       ``ringcheck-rings-garbled``, ``ringcheck-gds-missing`` and the
       whole-run cases for a missing or empty cell list. The refusal cases
       of tests/params.test (for example ``params-pair-w-below-min``) check
       that a refused call leaves no GDS, netlist or rings file.
   * - DR8
     - On a 1 ms ramp at ss_wcs_3v0_cold the injected start-up current
       crosses the ≈ 7 µA threshold before the amplifier regulates. A BGOK
       taken from that detector chatters, and a check at one instant or at
       the first crossing passes it.
     - high (``bgok_false``, ``startup_bgok``)
     - BGOK is qualified by level with the start-up released (DR25), and
       ``t_bgok`` is its last rising edge. The rows ``bgok_false`` and
       ``bgok_false_slow`` allow 0 µs of high while VBG is more than 5 %
       off, and ``startup_slow`` is judged over 100 µs after the ramp. On
       the block's top these are the project rows ``coreup_bgok``,
       ``coreup_bgok_false``, ``coreup_slow_started`` and
       ``coreup_slow_bgok_false`` at VBGC, and the fault
       ``bgok_stuck_high`` is planted (``doc/bandgap/startup.md``).
     - The benches ``coreup`` and ``coreup_slow`` of
       ``signoff/bandgap.toml`` at every corner (0 µs of false high, BGOK
       high to the end), the fault ``bgok_stuck_high``, caught by
       ``coreup_bgok_false``, and the reader's cases in
       tests/coreupread.test. The locked rows at the VBG pin wait for the
       buffer (``bandgap:spec:startup_bgok``, ``bandgap:spec:bgok_false``,
       ``bandgap:spec:startup_slow``,
       ``bandgap:spec:bgok_false_slow``).
   * - DR9
     - The paper's topology reports 41 dB at 1 kHz in its worst case,
       against the 50 dB row. Because the RC filter's pole must sit near
       50 kHz for settling, it adds less than 0.1 dB at 1 kHz.
     - high (``psrr_1k``)
     - The core mirror is cascoded, and core and buffer each get a 1 kHz
       rejection budget at both supply ends (now ≥ 60 dB, see DR15), checked
       with ``signoff sim --schematic`` before layout. ``sizing/bandgap.tcl``
       sums the two in phase (54.0 dB against 50). The core is drawn with
       a cascode on each mirror leg (``bg_core``), and its VBGC rejection
       at 1 kHz is at least 72.4 dB over the corners at both supply ends
       (``doc/bandgap/core.md`` section 5). The buffer is not built yet
       (``unbuilt:vbg_buffer``).
     - For the budget: ``sizing-check-psrr_1k`` in tests/sizing.test. For
       the core: the row ``core_psrr_1k`` of ``signoff/bandgap.toml``
       (≥ 60 dB at every corner, both supply ends) on the schematic, and
       the 1 kHz ripple transient of ``make corecheck``. None yet for the
       buffer. The ``psrr`` bench will carry the whole
       (``bandgap:spec:psrr_1k``).
   * - DR10
     - The sign-off time was counted in runs. The 50 MHz ripple over 5 τ is
       ≈ 40 k points, or ≈ 7 min a corner, and 896 trim operating points
       solved with ``reset`` come on top. That is ≈ 58 min on 2 cores
       before any fault, so CI could not end within 60 min.
     - high (CI verdict)
     - Budgets are counted in timepoints. The trim search in
       ``benches/trim.tcl`` switches codes with ``alter`` from a warm start,
       ``benches/run.tcl`` saves only the measured nodes, and the stretch
       ripple row runs at tt and both extremes with a bounded window. Not
       built yet (``unbuilt:bench_runner``).
     - None yet. The run time that each bench prints will carry it, once
       ``benches/run.tcl`` is built.
   * - DR11
     - Five MOS corners, three temperatures, three supplies and eight
       benches make 360 CACE runs. Of these, 45 are ripple transients worth
       ≈ 5 CPU-hours, and CI would run them all and never end in time.
     - high (CI verdict)
     - ``cace/bandgap.yaml`` has one ``corner`` condition over the locked
       corners. CI runs CACE at tt only, and ``make datasheet`` runs the
       full datasheet outside CI. Not built yet (``unbuilt:cace``).
     - None yet. The CACE step of ``.ci/run`` at tt will carry it
       (``unbuilt:cace``).
   * - DR12
     - With the kit's 10 % area σ for every npn13G2 instance, 1 + 8 units
       give σ(VBG) ≈ 26 mV, or ±78 mV at 3σ, against the ±8 mV of the
       spread row. The PTAT trim does not move VBG, and units alone
       would need ≈ 45 000 µm².
     - medium (stretch row ``vbg_spread_trim``, see S1)
     - A VBG trim on taps of R2, searched after the PTAT code, is now a
       fixed part of the block (S1), and ``sizing/bandgap.tcl`` sizes it
       from 400 mismatch samples of the kit's cards: σ(VBG) 19.8 mV before
       the trim, a 6-bit code of 4.25 mV on taps of R2a, 3.68 mV at 3 σ
       after it. The PTAT trim reaches −27.4 % to +33.5 % with an LSB of
       0.999 % (``doc/bandgap/sizing.md`` sections 6 and 7). The trims
       themselves are not built yet (``unbuilt:vbg_trim``,
       ``unbuilt:trim_mirrors``).
     - For the sizing: tests/sizing.test ``sizing-npn-sigma`` (the samples
       against VT times the kit's area sigma), ``sizing-check-vbg_spread``,
       ``sizing-check-ptat_lsb``, ``sizing-check-ptat_reach_lo`` and
       ``_hi``. None yet for the block. The ``trim`` bench will carry it
       (``unbuilt:bandgap.vbg_spread_trim``).
   * - DR13
     - At ff_bcs_3v6_hot the listed branches already draw ≈ 184 µA of the
       200 µA row. Tails fed from a constant-gm cell grow ×1.6 at ff and
       hot (T^1.5/R²), and the core and PTAT currents grow ×1.33 with
       temperature.
     - medium (budget margin)
     - Amplifier, buffer and comparator tails are fed from a ZTAT copy, and
       the fast-charge path is switched off once BGOK is high. The branch
       table in ``sizing/bandgap.tcl`` gives 78.9 µA at tt and 95.2 µA at
       ff_bcs_3v6_hot and 125 °C, against 170 µA by design
       (``doc/bandgap/sizing.md`` section 9). The core amplifier is drawn
       with its tail fed at IBIAS and draws at most 7.99 µA on the
       schematic against its line of 8.743 µA at ff_bcs_3v6_hot
       (``doc/bandgap/amplifier.md`` section 5). The rest of the block is
       not built yet (``unbuilt:bandgap``).
     - For the budget: ``sizing-check-idd_ffhot`` in tests/sizing.test.
       For the amplifier: the row ``amp_idd`` of ``signoff/bandgap.toml``
       at every corner and both supply ends, with
       ``sizing-amp-idd-row`` holding its limit to the table's line. None
       yet for the block. The ``load`` bench will carry it
       (``bandgap:spec:idd_loaded``).

2. Second review (S1–S5)
========================

The five cases of the second review were filed as an issue after the first
landing. Every case concerns a part that is not built yet, and each was
resolved as not built yet. Its rule was written into the plan, and the case
stands in ``signoff/pending`` under a key of its own. The cases are listed
in the table below.

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - S1
     - ``vbg_tc_box`` ran at corners only. The npn area mismatch gives
       σ(VBG) ≈ 26 mV at 27 °C. This error is PTAT, ≈ 87 µV/K or
       ≈ 80 ppm/°C a sigma on ≈ 1.08 V, so about half the parts would miss
       50 ppm/°C while every binding row passes.
     - high (``vbg_tc_box`` over mismatch)
     - The 27 °C VBG trim is a fixed part of the block. ``vbg_tc_box`` is
       judged as a project row over the 40 samples at their tabled codes,
       and ``make mc`` does the same over 300. ``sizing/bandgap.tcl`` sets
       its range from the npn, rppd and offset spread and the corners
       (±17 codes of 4.25 mV, 6 bits) and its LSB from the TC row. After
       the trim the worst corner is 34.5 ppm/°C with ±3 σ of offset and
       ±½ LSB (``doc/bandgap/sizing.md`` section 6). The trim is not built
       yet (``unbuilt:vbg_trim``, ``unbuilt:make_mc``).
     - For the sizing: ``sizing-check-vbg_tc_trimmed`` and
       ``sizing-check-vbg_spread`` in tests/sizing.test. None yet for the
       block. The ``tc`` bench over the mismatch samples will carry it
       (``unbuilt:bandgap.vbg_tc_mc``).
   * - S2
     - The filter sat after the buffer, and with the ≈ 12 pF MIM of the
       area budget a 50 kHz pole needs ≈ 265 kΩ in series with the pin. A
       load of 1 µA then costs 265 mV and 4 nA already costs 0.1 %, yet no
       bench loaded VBG and every VBG row passed with an open pin.
     - high (every VBG row)
     - The pin drives a stated load of up to 2 µA DC to VSUB and 5 pF, and
       every VBG bench applies both. The filter sits inside the buffer's
       loop or before the buffer, which keeps the DC output resistance under
       500 Ω. ``sizing/bandgap.tcl`` puts it before the buffer, where the
       load does not move its pole (49.8 kHz at bcs), and counts the 2 µA
       in its branch table. The buffer is not built yet
       (``unbuilt:vbg_buffer``).
     - For the sizing: ``sizing-check-filter_fp`` and
       ``sizing-check-idd_ffhot`` in tests/sizing.test. None yet for the
       pin. The VBG benches with the stated load will carry it
       (``unbuilt:bandgap.vbg_load``).
   * - S3
     - A substrate ring left without its strap to VSUB is still one closed,
       contacted piece of tap. The ring check, LVS (the substrate joins
       every tap) and simulation (no substrate resistance) all pass, while
       on silicon the ring floats.
     - high (ring check verdict)
     - ``checks/ringcheck.tcl`` traces each ring from its contacts to a
       label of its declared net in the top cell through metal and vias
       only. Diffusion, wells and the substrate do not conduct, and the
       ring is reported ``unstrapped`` otherwise
       (``doc/checks/ringcheck.md`` section 2.3).
     - tests/ringcheck.test: ``ringcheck-strap-own-label``,
       ``ringcheck-strap-metal2`` and ``ringcheck-strap-no-via`` (a strap
       through Metal1, Via1 and Metal2 passes, and fails without its
       Via1), ``ringcheck-strap-corner``, ``ringcheck-strap-substrate``
       and ``ringcheck-strap-well`` (a label reached only through the
       substrate, tap diffusion or the well), ``ringcheck-strap-other-net``,
       ``ringcheck-strap-off-metal``, ``ringcheck-strap-two-rings-AB`` and
       ``-BA``, ``ringcheck-strap-no-text``, the ``ringcheck-geom-strap-*``
       and ``ringcheck-labels-*`` cases. The planted fault
       ``ring_unstrapped`` of ``signoff/primitives.toml`` moves pair_l's
       VSUB label off its ring, and ``make ringcheck`` must print
       ``unstrapped``. In that copy signoff's lvs fails too, because pair_l
       has no other VSUB label and the substrate node is left as
       ``untied_substrate``. A block that carries VSUB on another tap
       keeps LVS clean, and there only the ring check sees the fault.
       ``make ringcheck`` in ``.ci/run`` traces every listed cell's ring,
       and ``make edges`` every edge cell's.
   * - S4
     - Only the PTAT mirror was trimmed. IZTAT, a sum of PTAT and VBE/R
       currents, follows rppd to ≈ 9 µA at wcs and ≈ 11 µA at bcs, and a
       wrong mirror ratio giving 7 µA would still pass every row.
     - medium (no locked row holds the IZTAT value)
     - The ZTAT output mirror gets binary groups and a separate code,
       searched last. The trim bench prints ``iztat_err_pct`` against
       10 µA, held by a project row of ±2 % at every corner and sample.
       ``sizing/bandgap.tcl`` sizes the code at 5 bits with an LSB of
       1.49 % (half an LSB 0.74 %), reaching −19.1 % to +29.2 % against a
       need of −13.5 % to +16.5 % (``doc/bandgap/sizing.md`` section 6).
       The trim is not built yet (``unbuilt:ztat_trim``).
     - For the sizing: ``sizing-check-ztat_error`` in tests/sizing.test.
       None yet for the block. The ``trim`` bench will carry it
       (``unbuilt:bandgap.iztat_trim``).
   * - S5
     - On a 1 ms ramp to 3.0 V, BGOK follows VDD up to ≈ 1.4 V before the
       reset can pull it low. Against a fixed 1.5 V level
       ``bgok_false_us`` reads 0, while logic on the same rail sees a valid
       high for hundreds of microseconds.
     - high (``bgok_false_slow``)
     - BGOK counts as high where it exceeds half the instantaneous VDD,
       from 1.0 V of VDD up. The BGOK reader ``benches/coreup_read.tcl``
       has a test waveform in which BGOK follows VDD early in the ramp,
       and it reports the false high.
     - tests/coreupread.test (BGOK following VDD from 1.0 V, and the same
       waveform under 1.0 V, not counted), and the benches ``coreup`` and
       ``coreup_slow``, whose post script is that reader. The locked
       ``startup_slow`` bench at the VBG pin waits for the buffer.

3. Review of the changed plan (DR14–DR18)
=========================================

After the first landing the plan gained a VBG trim and a ZTAT trim, a stated
load on the VBG pin, a BGOK level tied to the instantaneous VDD, five planted
faults, a rule-measurement script in the project and the independent
rebuilds. The reader worked from the requirements, the plan and the locked
rows with hand calculation and three short ngspice runs. The five findings
are listed in the table below.

.. list-table:: Review of the changed plan
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR14
     - The VBG trim corrects a constant error e at VBG through the PTAT
       gain, which leaves a slope of e/300 K. On an idealised core with an
       optimum of 8.3 ppm/°C, 7.3, 14.6 and 21.9 mV give 24.7, 48.8 and
       73.3 ppm/°C. An amplifier σ(Vos) of ≈ 1.7 mV times a gain of ≈ 7
       puts about 9 of 40 samples over 50 ppm/°C.
     - high (``vbg_tc_box`` over mismatch)
     - The input-referred σ(Vos) is held to ≤ 0.5 mV for the core
       amplifier, folding devices included, and to ≤ 1 mV for the buffer,
       by area (≈ 2 500 µm² laid out) or by chopping.
       ``sizing/bandgap.tcl`` carries the offset budget, 0.383 mV for the
       core amplifier and 0.863 mV for the buffer. The constant error they
       leave (σ 2.51 mV at VBG) gives 25.4 ppm/°C at 3 σ after the VBG
       trim (``doc/bandgap/sizing.md`` section 8). The core amplifier
       is drawn: 332 µV over 40 samples on the schematic, against a
       Pelgrom sum of 348 µV at its operating point
       (``doc/bandgap/amplifier.md`` section 6). The buffer is not built
       yet (``unbuilt:vbg_buffer``).
     - For the budget: ``sizing-check-amp_sigma``,
       ``sizing-check-buf_sigma`` and ``sizing-mos-sigma`` (the kit's
       samples against its coefficients) in tests/sizing.test. For the
       core amplifier: the row ``amp_vos_sigma`` of
       ``signoff/bandgap.toml`` (≤ 500 µV over 40 samples) and its second
       route in ``make ampcheck`` (inside the chi-square range), with the
       limit cases of tests/ampcheck.test. None yet for the buffer, whose
       part adds its row. The 40-sample TC row will carry both
       (``unbuilt:bandgap.vbg_tc_mc``).
   * - DR15
     - Two paths of 56 dB each, added in phase, give 50.0 dB before
       parasitics, right at the 1 kHz row. With the filter before the
       buffer, the 1 MHz row rests on the buffer's own rejection of
       28–44 dB, which takes 80–105 µA of loop-gain current and breaks the
       170 µA design line.
     - high (``psrr_1k``, ``psrr_1m``)
     - Core and buffer each get ≥ 60 dB at 1 kHz. ``sizing/bandgap.tcl``
       splits the 1 MHz row between core, filter and buffer and sums them
       in phase. The buffer's output stage rejects supply by construction,
       or the filter capacitor sits at the output of a low-bandwidth
       buffer, and each figure is checked with the VBG load at both supply
       ends. The split of ``sizing/bandgap.tcl`` sums 54.0 dB at 1 kHz.
       At 1 MHz it sums −6 dB of core ripple, 26.1 dB of filter and 40 dB
       of buffer to 29.1 dB, and the buffer's NMOS follower shows a
       gm / gds of 47.3 dB at its worst corner (``doc/bandgap/sizing.md``
       section 10). The buffer is not built yet (``unbuilt:vbg_buffer``).
     - For the budget: ``sizing-check-psrr_1k``, ``sizing-check-psrr_1m``
       and ``sizing-check-follower`` in tests/sizing.test. For the core's
       half: the row ``core_psrr_1k`` (≥ 60 dB, least 72.4 dB) and the
       reported ``core_psrr_1m`` (24.8 to 30.4 dB of rejection at VBGC
       against the split's −6 dB of ripple at the filter) on the
       schematic, with the transient of ``make corecheck``. None yet for
       the buffer. The ``psrr`` bench will carry the whole
       (``bandgap:spec:psrr_1k``, ``bandgap:spec:psrr_1m``).
   * - DR16
     - The VBG trim moves R2/R1 itself. A search on the faulted copy trims
       the extra R2 unit (≈ 14 mV of VBG) away and restores ≈ 8 ppm/°C.
       Even at a held code, one R2 unit of ≈ 23 leaves only ≈ 46 ppm/°C at
       tt, which passes the 50 ppm/°C row.
     - high (planted fault caught)
     - Trimming is done once at 27 °C into the committed table
       ``blocks/bandgap/trim.csv``, which the project row
       ``trim.table_diff_lsb`` holds current at 0. Faults replay at the
       tabled codes. ``r2r1_shift`` moves R1 by one unit instead, where 4 to
       5 units gives −64 mV (≈ 227 ppm/°C) and 4 to 3 gives +106 mV
       (≈ 322 ppm/°C). Not built yet (``unbuilt:trim_table``,
       ``unbuilt:r2r1_shift``).
     - None yet. The replay of ``r2r1_shift`` on the ``tc`` bench will
       carry it (``unbuilt:r2r1_shift``). ``hx::rppd_array`` draws R1 (its
       A) as ``na`` whole bars in series, so one unit is one bar, as
       ``tests/rppd.test`` checks on the netlist of rppd_m
       (``rppd-netlist-m``).
   * - DR17
     - The datasheet IPTAT is m(code)·I_core, and VT ln 8 = 53.8 mV differs
       from the model's dVBE of 55.3 mV. A rebuild without the trim ratio
       gives 9.73 µA at tt (−2.7 %), 8.85 µA at rppd wcs (−11.5 %) and
       10.81 µA at bcs (+8.1 %) against a trimmed 10.0 µA, so the
       independent check fails a correct design.
     - high (independent check)
     - IPTAT is rebuilt as m(code)·dVBE/R1 from the drawn mirror ratio at
       the tabled code, the extracted R1 and the simulated dVBE, and must
       agree within 2 %. Not built yet (``unbuilt:iptat_rebuild``).
     - None yet for the rebuild (``unbuilt:iptat_rebuild``). The drawn
       ratio it needs is read from the layout already: ``make centroids``
       gives each group's finger count from Magic's extraction of the built
       mirror (``doc/primitives/pmos_mirror_centroids.md``), and
       ``tests/centroids.test`` compares the counts and offsets of mirror_s
       with a hand count of its unit order. For R1, ``make ratios``
       (``checks/ratios.tcl``) reads the bars of each rppd array's A and B
       from signoff's extracted netlist and checks the bench's R_A against
       a hand calculation within 5 %
       (``doc/primitives/rppd_array_ratios.md``, ``tests/ratios.test``).
   * - DR18
     - At 10 ms a point the ripple bench's 40 k points take 6.7 min a
       corner. Ripple (20 CPU-min), startup_slow (18), fault replays (up to
       18) and the rest come to ≈ 75–85 CPU-min. That is 37–42 min on
       2 cores against 38, and 50–57 min of CI against 60.
     - medium (budget)
     - Budgets are counted in timepoints. The ripple window is 3 τ after a
       DC start (≈ 20 k points), each fault replays on its cheapest row,
       the three-code search takes ≤ 30 points, and every bench prints its
       run time. Not built yet (``unbuilt:bench_runner``).
     - None yet. The run times printed through ``benches/run.tcl`` will
       carry it (``unbuilt:bench_runner``).

The same reading noted two lesser points. A fault replay in which BGOK
never stays high must print its run length and ``started = 0`` instead of
ending in a bench error, and the bench runner that will do so is not built
yet (``unbuilt:bench_runner``). The rule script was kept in KLayout Python,
because Tcl has no geometry engine over GDS. ``checks/rules.py`` measures
LU.b and the wide-line spacing rules, and ``tests/rulecheck.test``,
``tests/rulereport.test`` and ``tests/rulekit.test`` cover it
(``doc/checks/rules.md``).

4. Review of primitives parts 4 to 6 (P1–P3)
============================================

The review of primitives parts 4 to 6 (the rppd array, the npn array and
the kit LVS peer) was held on main at 5f25c87. A fresh clone ran ``.ci/run``
green, ``make kitlvs`` reported a 1 % width change and a gate swap on
pair_m as mismatches, the rppd hand calculation was repeated and the npn
dVBE was simulated again on a plain pair. Three records were not plain.
They are listed in the table below.

.. list-table:: Review of primitives parts 4 to 6
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - P1
     - The kit's LVS deck purges every device whose terminals share one net
       from the layout side only, a defect of the deck recorded in the
       kit's tracker ("LVS update removed shorted dummies only in
       KLayout"). The rows ``kitlvs:rppd_*`` did not say that it is the
       tool's fault, and why the npn dummies survive had not been traced.
       The trace shows that the peer cannot see the rppd dummy bars at
       all: rppd_s drawn with two dummy bars a side passes under its row.
     - medium (peer LVS, no binding row)
     - The three rows start with ``tool:`` and cite the report. The npn
       dummies survive because each lies in a PCell instance, where its
       terminals are separate pins when the purge runs
       (``doc/checks/kitlvs.md`` section 3). The drawn dummy bars are
       counted in the GDS by ``tests/rppd.test``. The deck is not changed.
     - tests/kitlvs.test: ``kitlvs-tool-row-quoted``,
       ``kitlvs-tool-row-changed``, ``kitlvs-tool-row-match`` and
       ``kitlvs-npn-dummy-count``. ``kitlvs-rppd-dummy-count`` fails and is
       listed in ``signoff/pending``. tests/rppd.test:
       ``rppd-drawn-dummies-rppd_s``, ``_m``, ``_l`` and
       ``rppd-drawn-dummies-more``. ``tests/probes/kitlvs.sh`` case
       ``npn_s_flat``, run outside CI.
   * - P2
     - Signoff's pex prints "0 resistors of wiring" for npn_s, npn_m and
       npn_l under ``parasitics = "rc"``, so the dVBE rows run on netlists
       with capacitance only, and no pending row said so.
     - medium (the dVBE rows are out of reach already)
     - Rows ``pexrc:npn_s``, ``_m`` and ``_l`` with ``tool:`` reasons. The
       hand estimate of the emitter path in ``doc/primitives/npn_cc.md``
       section 4 stands in (8.8, 9.2 and 10.2 ohm). ``make pexrc`` reads the
       pex items of the sign-off report and fails a row whose cell gains
       wire resistors, and a cell without any that has no row.
     - ``make pexrc`` in ``.ci/run``, and tests/pexrc.test.
   * - P3
     - The two analysis runs that put the npn dVBE floor in the device
       model (equal collector currents, and a card edited to nf = 1.0 and
       tnf = 0) were made in a scratch folder and not committed.
     - medium (record of an out-of-reach row)
     - ``tests/probes/npn_ideality.sh`` makes the edited card from the
       kit's file at run time and prints both cases at three currents. The
       datasheet and the three ``npn_dvbe`` rows quote its run.
     - ``tests/probes/npn_ideality.sh``, run outside CI
       (``doc/primitives/npn_cc.md`` section 3).

5. Review of primitives part 1 (Q1)
===================================

The review of primitives part 1 tried the first landing as a new user would
and asked mostly for repairs to files. One of its items is a finding on the
design, listed in the table below.

.. list-table:: Review of primitives part 1
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - Q1
     - A one-row A B B A pair ends on D1 columns, and both dummies put
       their drains on D1. D1 therefore carries one column more than D2,
       and on the extracted pair_m its capacitance is 19.06 fF against
       14.25 fF (+29 %). A user who takes the pair as symmetric in drain
       load would be wrong.
     - medium (no row limits the drain load)
     - The pair bench reports ``cd1``, ``cd2`` and ``cd_mismatch`` of every
       size, and the datasheet states the inequality. The ``rows 2`` form of
       ``hx::nmos_pair`` and ``hx::pmos_pair`` draws a second row, B A A B,
       mirrored above the first, so that D1 and D2 carry the same
       diffusion, end columns, dummies and wiring. The project rows
       ``ppair_cd_mismatch_l`` and ``pairx_cd_mismatch_m`` hold its two
       cells within ±2 % at every corner.
     - ``signoff run signoff/primitives.toml``, rows
       ``ppair_cd_mismatch_l`` and ``pairx_cd_mismatch_m``.
       tests/ppair_bench.test: ``ppair-cd-pairx-extracted`` (pairx_m
       within 2 % on its extracted netlist), ``ppair-cd-pair-m-extracted``
       (the one-row pair_m still shows cd1 above cd2) and
       ``ppair-cd-swapped-drains`` (a deck with the drains swapped flips
       the sign). tests/pairrows.test: ``pairrows-hand-pairx_m`` reads the
       two rows' ends and dummy drains from Magic's extraction, and
       ``pairrows-planted-rows-swapped`` fails a copy that swaps the rows.
       ``make pairrows`` reads every listed pair in ``.ci/run``.

6. Review of the amplifier and the core loop (DR19–DR23)
========================================================

The plan gained the order of work on the schematic and the rows of the
amplifier and the core loop. One reader who had no part in the change read
the requirements, the plan, the locked rows and the two work orders, with
hand calculation and short ngspice runs of a rough folded cascode and a
rough core. The five findings are listed in the table below, and after
them C1, a finding filed later against the drawn core. The amplifier and
the core loop are drawn and proved on their schematics; the layout comes
later.

.. list-table:: Review of the amplifier and the core loop
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR19
     - Unity feedback holds the amplifier's output at the input common
       mode. At 0.45 V the NMOS cascode is in triode and the gain reads
       37.7 dB (ff, 125 °C), 44.0 dB (tt) and 45.8 dB (ss, −40 °C),
       against 87.8–106.6 dB with the output near VDD − 1 V. A 1 GH
       feedback inductor read at 0.1 Hz reads 79.3 dB for 87.8.
     - high (amplifier gain row, and through it ``vbg_tc_box``)
     - A bench source in series with the feedback sets the output at the
       mirror's gate level for the corner, through a DC-holding element
       of at least 100 times the output resistance (1e15 H read at
       1 mHz). The bench ``amp`` does so: a diode-connected copy of one
       core leg carries the branch current dVBE / R1 of the corner, and
       the series source holds the output at its gate level, 2.16 to
       2.96 V over the corners and supplies. The least gain is 87.7 dB
       (ff_wcs_3v0_cold, 3.6 V, 0.45 V) (``doc/bandgap/amplifier.md``
       section 4).
     - The row ``amp_gain`` of ``signoff/bandgap.toml`` (≥ 80 dB at every
       corner, both supply ends, common mode 0.45, 0.70 and 0.95 V) on
       the schematic; ``make ampcheck`` sets the gain at tt beside gm of
       the input times the output resistance from the operating point
       (within 0.01 dB at 3.0 and 3.6 V), with the limit cases of
       tests/ampcheck.test; ``amp-bench-elements`` in tests/amp.test
       holds the 1e15 H element and ``amp-bench-title`` the title line.
   * - DR20
     - A 330 µm² PMOS pair gives 0.35 mV, and a 200 µm² NMOS sink 0.70 mV
       times a gm ratio of 0.63–0.94, so 0.56–0.75 mV before the load
       mirror. A 40-sample sigma spreads ±11 %, so passing on 95 % of
       seeds needs a true 0.42 mV.
     - high (``vbg_tc_box`` over mismatch, through DR14)
     - The amplifier is sized for a true sigma ≤ 0.42 mV with pair, sinks
       and load mirror at their gm ratios, sinks of ≈ 700 µm² or less
       folding current, about 5 000 µm² laid out. ``sizing/bandgap.tcl``
       takes a 400 µm² PMOS input pair and 700 µm² sinks of four
       10 × 17.5 µm devices in series (gm ratio 0.31), raised by the 7 to
       9 % by which the kit's samples exceed its coefficients. That gives
       0.383 mV at ff, 125 °C (``doc/bandgap/sizing.md`` section 8). The
       amplifier as drawn gives 332 µV over 40 samples; its gate area is
       3 439 µm² and the sizing's drawn estimate 8 481 µm²
       (``doc/bandgap/amplifier.md`` sections 3 and 6).
     - For the sizing: ``sizing-check-amp_sigma`` and
       ``sizing-mos-sigma`` in tests/sizing.test. For the amplifier: the
       row ``amp_vos_sigma`` and the sigma route of ``make ampcheck``.
   * - DR21
     - The gate node of the core mirror also drives the PTAT copy at full
       code, the ZTAT copy, the tail copies and the start-up detector,
       about 2.5 times the mirror alone. On the rough core the 1 kHz
       rejection fell 7.9 dB from 2 to 5 pF (45.3 to 37.4 dB), so 60 dB
       becomes ≈ 52, and with the buffer's 60 dB in phase 49.1 dB against
       the locked 50.
     - high (``psrr_1k``)
     - The amplifier and core benches load the node with every copy's gate
       capacitance from ``sizing/``. The bench ``amp`` loads it with
       ``bg(pg_cap)``, 3.377 pF for 377 mirror units, to VDD. The bench
       ``core`` holds the core's own 200 units in the cell and loads
       ``PG`` with the other 177 units' share, 1.585 pF, to VDD.
     - For the amplifier: ``amp-bench-elements`` in tests/amp.test holds
       the load at ``bg(pg_cap)``, and the unity-gain route of
       ``make ampcheck`` reads it through gm / (2 pi C). For the core:
       the bench's load is held by tests/core.test, and the rows
       ``core_pm`` and ``core_psrr_1k`` are judged with it.
   * - DR22
     - Signoff replaces the bench's copy of a cell and lets a bench probe
       inner nets, not insert a source. A break at an amplifier input
       leaves the positive path through Q1 closed, so the opened circuit
       is unstable, and a second method at the same break cannot catch a
       swapped sign.
     - high (loop stability of the core)
     - ``AOUT`` and ``PG`` are two pins of the core cell joined by its
       parent, the loop gain is read by Tian's method at that break, the
       second route is a small step on IBIAS or VDD, and the loop gain's
       real part at 1 Hz must be positive. ``bg_core`` has the two pins,
       the bench ``core`` joins them through Tian's probe, and the phase
       margin is 68.1 to 71.6°, the gain margin 32.8 to 36.7 dB and the
       sign of Re T(1 Hz) positive at every corner and supply end. The
       second route injects a current step at the joined node instead of
       stepping IBIAS or VDD: those reach the loop through paths with
       zeros of their own, while the injected step's response follows
       −T/(1+T) (``doc/bandgap/core.md`` section 7).
     - The rows ``core_pm``, ``core_gm`` and ``core_t1_sign`` of
       ``signoff/bandgap.toml`` on the schematic; the step route of
       ``make corecheck`` (phase margin within 5°, crossover within a
       ratio of 0.8 to 1.25), with the limit cases of
       tests/corecheck.test.
   * - DR23
     - With the bench's 5 µA tail the amplifier stays alive in the zero
       state and drives the core out of it, so the zero-state test proved
       nothing. A branch current read from the supply passes in the zero
       state on the amplifier's own 20 µA.
     - high (start-up proof)
     - The zero-state copy sets IBIAS to 0 with a nodeset at the zero state
       and must fail the branch-current row at every corner. The branch
       current is read across R2a. The bench ``core`` reads it as the
       voltage across R2a over a bench reference string of the same bars,
       and the fault ``core_zero_state`` sets IBIAS to 0 with a nodeset at
       the zero state: all 18 runs (nine corners, two supply ends) read
       −0.001 to +0.0004 µA. The block's start-up removes the zero state
       (DR24).
     - The fault ``core_zero_state`` of ``signoff/bandgap.toml``
       (``tests/faults/core_zero_state.patch``, caught by the row
       ``core_ibranch``), and the zero-state line of ``make corecheck``,
       which fails unless every one of the 18 runs lies outside the row;
       tests/corecheck.test holds its reader's cases. The block's DC run
       without nodeset is the bench ``coredc`` (DR24).
   * - C1
     - The stretch row ``ripple_50m``'s ripple couples onto A and B through
       the amplifier's input pair and is rectified into a DC shift of VBGC.
     - medium (stretch row)
     - None: a stretch row gates nothing.
     - None yet (``unbuilt:bandgap.ripple_50m``).

7. Fifth review, of main at f2c4dce (F1–F3)
===========================================

The fifth review tried main at f2c4dce on a fresh clone with an empty HOME,
as a new user would. It found three records to mend, listed in the table
below.

.. list-table:: Fifth review
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - F1
     - The locked ``primitives.limits.toml`` gained ``out_of_reach`` with
       the three recorded attempts on each of ``npn_dvbe_s``, ``_m`` and
       ``_l``, and the project's copy lacked it, so ``signoff lock``
       failed.
     - high (the lock is part of every sign-off)
     - The locked file is copied unchanged. The three
       ``primitives:spec:npn_dvbe_*`` rows stay in ``signoff/pending``
       with their best figures, and the three ``pexrc:npn_*`` rows stay as
       the project's, now confirmed by the locked list.
     - ``signoff lock``, which ``signoff run`` calls in ``.ci/run``.
   * - F2
     - ``checks/sigma.tcl`` carried its own ln Γ (Lanczos) and regularised
       incomplete gamma, a second copy of what tcllib already installs
       for ``.ci/run``.
     - medium (stretch rows only)
     - The quantile search bisects tcllib's
       ``math::statistics::cdf-chisquare``, 200 steps as before. On
       ``tests/fixtures/sigma/report.json`` the old and new script print
       the same lines and table.
     - tests/sigma.test: ``sigma-range-30`` (0.743873 and 1.255639 within
       1e-5), ``sigma-range-30-off``, ``sigma-chi2-df29`` (16.047 and
       45.722 within 5e-4), ``sigma-chi2-df29-off`` (0.01 off fails),
       ``sigma-chi2-df2`` and ``sigma-chi2-bad``; ``make sigma`` in
       ``.ci/run``.
   * - F3
     - README, ``doc/checks/kitlvs.md``, ``doc/primitives/npn_cc.md``,
       this table, ``tests/fixtures/pexrc/README.md`` and the headers of
       the kit LVS and ratio cases said that runs and files were made by
       hand, where they were run outside CI or written directly.
     - medium (records only)
     - Reworded to "run outside CI" and "written directly, not
       generated". Hand calculations keep their name.
     - None by test. The stop hook points at such lines.

8. Review of the start-up, BGOK and the VBG buffer (DR24–DR26)
==============================================================

Before the start-up and buffer parts were filed, one reader who had no part
in the plan read the requirements, the plan, the earlier findings and the
sizing datasheet as built, with hand calculation and short ngspice runs of
rough circuits made from the sizes. The three findings are listed in the
table below. Neither part is built yet, so no test or run covers them.

.. list-table:: Review of the start-up, BGOK and the VBG buffer
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR24
     - The sizing's start-up line (2.00 µA tt, 2.19 µA ff hot) scales with
       the ZTAT current, which is zero in the zero state. The 4-unit
       detector copy against an unbiased sink sits at 2.97–2.99 V at tt
       and at every MOS corner at 125 °C, so a zero core reads as running
       and the zero state stays a DC solution.
     - high (``startup_bgok``, ``bgok_false``)
     - Threshold, injection gate, BGOK logic and fast-charge switch are fed
       from an always-on bias (a long PMOS with its gate at VSUB, or rppd
       from VDD, about 0.2 µA) on its own line of the current table. Zero
       core current must read "not started" at every corner, leakage at
       125 °C included, in a DC run without nodeset at every corner and a
       1 ms ramp from 0 V at ff and ss, 125 °C. Built: two sg13_hv_pmos
       0.5 × 50 µm with their gate at VSUB carry 0.27 to 0.73 µA over the
       corners (0.46 µA at tt, its own line in the sizing's branch table);
       the detector's threshold is a quarter of it, 1.7 to 4.6 µA in leg
       terms against at least 7.06 µA of a running leg, and the detector
       copy sits under a copy of the core cascodes' gate, so it reads the
       legs blocked at low supply (``doc/bandgap/startup.md`` section 4).
     - The bench ``coredc`` (row ``coredc_branch_ua``, at least 5 µA, no
       ``.nodeset``, 7.06 µA least) and ``coreup_slow`` (row
       ``coreup_slow_started``, every corner, ff and ss at 125 °C
       included) of ``signoff/bandgap.toml``, and the fault
       ``startup_removed``, caught by ``coreup_bgok``. Where ngspice's
       stepping fails, ``coredc`` takes its op by transient with the
       supplies ramped from 0 (sf_resbcs_hbtwcs_3v0_hot).
   * - DR25
     - At ss_wcs_3v0_cold a leg carries 5 µA at VDD = 1.06 V and 7 µA at
       1.16 V with the gates pulled low, so the detector fires near 1.1 V,
       while the VBG pin is within 5 % only at 2.12 V. On the 1 ms ramp
       that window lasts about 340 µs, while the 10 µs ramp leaves about
       46 µs for any hold time.
     - high (``bgok_false_slow``)
     - BGOK is qualified by level: a supply-good term (VDD divided and
       compared with VBGC near 2.5 V, with hysteresis) and the detector,
       after a deglitch of a few µs, never a hold long enough to wait out
       a slow ramp. Built: 24 rhigh bars with the tap 10 above VSUB, rising
       at VBGC × 24 / 10 (2.480 to 2.531 V), falling at VBGC × 23 / 10,
       and a 16 × 16 µm MIM charged by a bias copy (3.3 µs at tt).
     - The row ``coreup_slow_bgok_false`` of ``signoff/bandgap.toml`` at
       every corner, 0 µs at ss_wcs_3v0_cold included, and ``make
       startcheck``, which compares both thresholds from DC sweeps with a
       slow ramp up and down and ``t_bgok`` at tt with the ramp's time to
       the threshold plus the deglitch (tests/startcheck.test). The locked
       ``bgok_false_slow`` at the VBG pin waits for the buffer
       (``bandgap:spec:bgok_false_slow``).
   * - DR26
     - The buffer as sized (NMOS pair 40/4 µm, PMOS load 8/10 µm, follower
       20/2 µm) gives 54.8 dB (ss, −40 °C, 3.0 V) to 56.5 dB (ff, 125 °C,
       3.6 V) at 1 kHz, set by the input pair's gds while the diode side
       follows VDD. With a 60 dB core in phase the row reads 51.0 dB, and
       it fails below a 57.4 dB core.
     - high (``psrr_1k``)
     - Cascodes on both input drains (74.8–78.8 dB at 1 kHz in the rough
       run). The buffer's own rejection of at least 60 dB at 1 kHz at both
       supply ends is a project row. Not built yet
       (``unbuilt:vbg_buffer``).
     - None yet (``unbuilt:vbg_buffer``, ``bandgap:spec:psrr_1k``).

9. Sixth review, of main at b77fe89 (G1)
========================================

The sixth review tried main at b77fe89 on a fresh clone with an empty HOME
beside a copy of ``shared/``. ``.ci/run`` was green in 7 min 6 s on 8 cores
with four listed misses. It found one record to mend, listed in the table
below.

.. list-table:: Sixth review
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - G1
     - The spec check of ``signoff run signoff/primitives.toml`` printed an
       error for each of ``npn_dvbe_s``, ``_m`` and ``_l``, because the
       rows' ``out_of_reach`` held sentences where signoff reads the paths
       of three attempt records. The rows errored instead of standing as
       out of reach.
     - high (the sign-off's spec check)
     - The locked limits file now names
       ``doc/primitives/npn_dvbe_attempts/attempt_1.md`` to
       ``attempt_3.md``, and the project's copy was copied from it
       unchanged. Each record gives its change, command, clone, the
       figure of each size at each corner and the worst. Attempts 2 and 3
       were run again on a fresh clone at a396a17 for the figures that had
       not been recorded. The three ``primitives:spec:npn_dvbe_*`` rows
       stay in ``signoff/pending`` with their best figures.
     - ``signoff run signoff/primitives.toml`` in ``.ci/run``, whose spec
       check prints each row as unmet and recorded as out of reach, and
       ``signoff lock``.
