# ============================================================================
# Makefile
# Hervex flow: primitives, benches, tests, sign-off
# ============================================================================

# ---- Kit and tools ---------------------------------------------------------

# KIT, not PDK: the machine's environment sets PDK to another kit, and
# Hervex is drawn for SG13G2 only (hervex/build.tcl refuses any other tech).
PDK_ROOT ?= /opt/pdk
KIT      ?= ihp-sg13g2
KITRC    := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(KITRC)
CELLS    := $(shell tclsh flow/list_cells.tcl)
HERVEX   := $(wildcard hervex/*.tcl) flow/make_cell.tcl cells/primitives.tcl
export PDK_ROOT

# The kit's KLayout PCells: KLAYOUT_PATH makes the library SG13_dev known.
KLAYOUT_KIT := $(PDK_ROOT)/$(KIT)/libs.tech/klayout
NPN_CELLS   := $(shell tclsh flow/list_cells.tcl hx::npn_cc)
NPN_NX      := $(sort $(shell tclsh flow/list_cells.tcl hx::npn_cc nx))
NPN_GDS     := $(NPN_NX:%=build/npn/npn13G2_Nx%.gds)

.PHONY: all kit npn primitives blocks netlists ringcheck ringbench kitlvs centroids pairrows emitters ratios rules rules-cases rules-kit reports benches signoff signoff-bandgap ampcheck corecheck startcheck pexrc sigma sizing sizing-sweep test edges clean
all: signoff

# A kit name that is not under PDK_ROOT stops here, before Magic starts.
kit:
	@test -f "$(KITRC)" || { echo "no kit '$(KIT)' under $(PDK_ROOT): $(KITRC) is missing" >&2; exit 1; }

# ---- The kit's npn13G2 PCell -----------------------------------------------

# One KLayout run for each Nx that a listed cell of hx::npn_cc uses (NPN_NX
# names others): build/npn/npn13G2_NxN.gds and its .geom, read by the
# generator.
npn: $(NPN_GDS)

# Each run has a temporary folder of its own, because the kit's PCell
# library writes and deletes fixed file names there (via_stack_code_pre.py)
# when it loads, and runs side by side under make -j collided in /tmp.
build/npn/npn13G2_Nx%.gds: klayout/npn13g2.py | kit
	@test -d "$(KLAYOUT_KIT)" || { echo "no kit KLayout folder $(KLAYOUT_KIT)" >&2; exit 1; }
	@rm -rf build/npn/tmp_Nx$* && mkdir -p build/npn/tmp_Nx$*
	TMPDIR=$(CURDIR)/build/npn/tmp_Nx$* KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -rd nx=$* -rd out=build/npn -r klayout/npn13g2.py
	@rm -rf build/npn/tmp_Nx$*

# ---- Primitives ------------------------------------------------------------

primitives: $(CELLS:%=build/gds/%.gds)

# One Magic run a cell: the GDS, build/netlists/CELL.spice and
# build/rings/CELL.rings are written together. An npn array also waits for
# the npn13G2 PCells.
build/gds/%.gds: $(HERVEX) | kit
	HX_CELLS=$* $(MAGIC) flow/make_cell.tcl </dev/null >build/$*.make.log 2>&1 || { cat build/$*.make.log; exit 1; }

$(CELLS:%=build/gds/%.gds): | build
$(NPN_CELLS:%=build/gds/%.gds): $(NPN_GDS)
build:
	mkdir -p build

# ---- Bandgap cells ---------------------------------------------------------

# The bandgap's cell schematics and symbols, typed out by their generators
# from blocks/bandgap/sizes.tcl (build/blocks, compared with the committed
# copies in sign-off), and their subcircuit netlists, netlisted by xschem
# from the committed schematics with the sizes read in (blocks/netlist.sh).
# A cell's netlist holds its own devices only; signoff supplies the cells
# it places.
BLOCK_CELLS := bg_amp bg_core bg_ztat bg_startup bandgap
BLOCK_SIZES := blocks/bandgap/sizes.tcl
blocks: $(BLOCK_CELLS:%=build/blocks/%.sch) $(BLOCK_CELLS:%=build/netlists/%.spice)

build/blocks/%.sch: blocks/bandgap/%_sch.tcl blocks/bandgap/parts.tcl benches/sch.tcl $(BLOCK_SIZES) | build
	tclsh $< build/blocks

build/netlists/%.spice: blocks/bandgap/%.sch $(BLOCK_SIZES) blocks/netlist.sh | build
	sh blocks/netlist.sh $< $@

build/netlists/bg_core.spice: blocks/bandgap/bg_amp.sym
build/netlists/bandgap.spice: blocks/bandgap/bg_core.sym blocks/bandgap/bg_ztat.sym blocks/bandgap/bg_startup.sym

# committed copies of the generated netlists, both forms, and the bandgap
# cells' schematic netlists
netlists: primitives blocks
	cp $(CELLS:%=build/netlists/%.spice) $(CELLS:%=build/netlists/%.cdl) netlists/
	cp $(BLOCK_CELLS:%=build/netlists/%.spice) netlists/

# ---- Ring check ------------------------------------------------------------

# Every listed cell's rings closed, contacted and strapped, read from the
# built GDS. It builds nothing: a cell not built is a failure, never a
# skip. Magic's own output goes to RC_BUILD/ringcheck.out, and the check's
# lines are its report. HX_LIST and HX_BUILD (with RC_BUILD equal) pick
# another list.
RC_BUILD  ?= build
RC_REPORT := $(RC_BUILD)/ringcheck/report.txt
ringcheck: kit | build
	@rm -f $(RC_REPORT)
	@$(MAGIC) checks/ringcheck.tcl </dev/null >$(RC_BUILD)/ringcheck.out 2>&1; st=$$?; \
	if [ -f $(RC_REPORT) ]; then cat $(RC_REPORT); else echo "ringcheck: no report (Magic's output: $(RC_BUILD)/ringcheck.out)"; tail -n 20 $(RC_BUILD)/ringcheck.out; st=1; fi; \
	exit $$st

# The ring check's run time on plain and notched rings of 50, 200 and 500
# um, bounded search beside the grid search it replaced; a benchmark,
# outside `make test`
ringbench: kit | build
	$(MAGIC) tests/ringbench.tcl </dev/null 2>&1 | grep -E '^(ring |plain |notched |ringbench:)'

# ---- The kit's KLayout LVS deck --------------------------------------------

# The kit's run_lvs.py (deep mode) on every listed cell's GDS against its
# committed netlist in the deck's form, netlists/CELL.cdl, as peer of
# signoff's lvs. One run folder a cell, build/kitlvs/CELL, and KL_JOBS runs
# side by side. Like the ring check it builds nothing, so a cell not built
# fails. A run still going after KL_HANG seconds is stopped and fails: a
# guard against a hung run, about a hundred times a cell's run time here,
# not a budget. checks/kitlvs.tcl reads each run's comparison database and
# the kitlvs: rows of signoff/pending.
KL_DECK    := $(PDK_ROOT)/$(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py
PYTHON_EXE ?= /opt/eda/bin/python3
KL_JOBS    ?= $(shell nproc)
KL_HANG    ?= 600
kitlvs: kit | build
	@test -f "$(KL_DECK)" || { echo "kitlvs: no kit LVS deck $(KL_DECK)" >&2; exit 1; }
	@command -v "$(PYTHON_EXE)" >/dev/null || { echo "kitlvs: no Python $(PYTHON_EXE) (PYTHON_EXE)" >&2; exit 1; }
	@rm -rf build/kitlvs
	@$(MAKE) --no-print-directory -j$(KL_JOBS) $(CELLS:%=build/kitlvs/%/run.rc)
	@tclsh checks/kitlvs.tcl build/kitlvs netlists signoff/pending $(CELLS)

# The exit status goes to run.rc whatever it is; the reader judges it.
build/kitlvs/%/run.rc:
	@mkdir -p $(@D)
	@st=0; timeout $(KL_HANG) $(PYTHON_EXE) $(KL_DECK) --layout=build/gds/$*.gds \
	    --netlist=netlists/$*.cdl --topcell=$* --run_dir=$(@D) --run_mode=deep \
	    >$(@D)/run.out 2>&1 || st=$$?; echo $$st >$@

# ---- Centroid checks in Magic ----------------------------------------------

# $(call magic_check,NAME,REPORT) runs checks/NAME.tcl in Magic, which builds
# nothing, so a cell not built fails. It prints REPORT on success, else the
# check's lines (build/NAME/check.txt), else the tail of Magic's own output
# (build/NAME.out).
define magic_check
@rm -f $(2) build/$(1)/check.txt
@HX_BUILD=build $(MAGIC) checks/$(1).tcl </dev/null >build/$(1).out 2>&1; st=$$?; \
if [ $$st -eq 0 ] && [ -f $(2) ]; then cat $(2); \
elif [ -f build/$(1)/check.txt ]; then cat build/$(1)/check.txt; st=1; \
else echo "$(1): no report (Magic's output: build/$(1).out)"; tail -n 20 build/$(1).out; st=1; fi; \
exit $$st
endef

# Group centroids of every listed mirror, read from the built GDS
CN_REPORT := build/centroids/pmos_mirror_centroids.md
centroids: kit | build
	$(call magic_check,centroids,$(CN_REPORT))

# Finger rows and side centroids of every listed pair, read from the built GDS
PR_REPORT := build/pairrows/pair_rows.md
pairrows: kit | build
	$(call magic_check,pairrows,$(PR_REPORT))

# Q1 and Q8 emitter centroids of every listed npn array, read from the
# emitter windows of the built GDS and the nets of the metal over them
EM_REPORT := build/emitters/npn_cc_centroids.md
emitters: kit | build
	$(call magic_check,emitters,$(EM_REPORT))

# ---- rppd array ratios -----------------------------------------------------

# The drawn ratio of every listed rppd array, read from signoff's extracted
# netlists, against the bench rppd at tt and a hand calculation. It builds
# no cell: signoff extract and sim fail on a cell or bench not built.
RT_DIR    := build/ratios
RT_REPORT := $(RT_DIR)/rppd_array_ratios.md
RT_CELLS  := $(shell tclsh flow/list_cells.tcl hx::rppd_array)
RT_LOG    := build/signoff/primitives.sim.rppd/spec/rppd/tt/run.log
ratios: kit | build
	@mkdir -p $(RT_DIR); rm -f $(RT_REPORT) $(RT_LOG)
	@signoff extract signoff/primitives.toml $(RT_CELLS) >$(RT_DIR)/extract.out 2>&1 || { cat $(RT_DIR)/extract.out; exit 1; }
	@signoff sim signoff/primitives.toml rppd --corner tt >$(RT_DIR)/sim.out 2>&1 || { cat $(RT_DIR)/sim.out; exit 1; }
	@tclsh checks/ratios.tcl build/extracted $(RT_LOG) $(RT_DIR)

# ---- LU.b and wide-line spacing ----------------------------------------------

# checks/rules.py measures every listed cell's built GDS, one run a cell,
# RL_JOBS side by side. Each run's lines go to build/rules/CELL.rules and
# its exit status to CELL.rc, whatever it is, and checks/rules.tcl judges
# them all and writes the margin table. It builds nothing, so a cell not
# built fails.
RL_DIR    := build/rules
RL_REPORT := $(RL_DIR)/rules.md
RL_JOBS   ?= $(shell nproc)
RL_RUN     = $(shell git describe --always --dirty 2>/dev/null || echo unknown) $(shell date -u +%Y-%m-%d)
rules: kit | build
	@command -v "$(PYTHON_EXE)" >/dev/null || { echo "rules: no Python $(PYTHON_EXE) (PYTHON_EXE)" >&2; exit 1; }
	@rm -f $(RL_DIR)/*.rules $(RL_DIR)/*.rc $(RL_REPORT)
	@mkdir -p $(RL_DIR)
	@$(MAKE) --no-print-directory -j$(RL_JOBS) $(CELLS:%=$(RL_DIR)/%.rc)
	@tclsh checks/rules.tcl $(RL_DIR) "$(RL_RUN)" $(CELLS)

$(RL_DIR)/%.rc:
	@st=0; $(PYTHON_EXE) checks/rules.py --kit $(KIT) --top $* build/gds/$*.gds \
	    >$(RL_DIR)/$*.rules 2>&1 || st=$$?; echo $$st >$@

# The test cases of checks/rules.py, drawn by their generator, and the kit
# deck's verdict on them. Signoff fails on the cases drawn past a limit, so
# its exit status is not taken; tests/rulekit.test reads its report.
RL_CASES := $(RL_DIR)/cases
rules-cases: | build
	$(PYTHON_EXE) tests/cases/rules/make_cases.py $(RL_CASES)

rules-kit: rules-cases
	@signoff run tests/cases/rules/cases.toml --only drc >$(RL_DIR)/kit.out 2>&1; tail -n 1 $(RL_DIR)/kit.out
	@test -f build/signoff/rule_cases/report.json || { cat $(RL_DIR)/kit.out; echo "rules-kit: signoff wrote no report" >&2; exit 1; }

# committed copies of the generated reports
reports: centroids pairrows emitters ratios rules
	cp $(CN_REPORT) doc/primitives/pmos_mirror_centroids.md
	cp $(PR_REPORT) doc/primitives/pair_rows.md
	cp $(EM_REPORT) doc/primitives/npn_cc_centroids.md
	cp $(RT_REPORT) doc/primitives/rppd_array_ratios.md
	cp $(RL_REPORT) doc/primitives/rules.md

# ---- Benches and sign-off --------------------------------------------------

benches: build/benches/pair.spice build/benches/ppair.spice build/benches/mirror.spice build/benches/mirror.sch \
         build/benches/rppd.spice build/benches/rppd.sch build/benches/npn_cc.spice \
         build/benches/amp.spice build/benches/amp.sch build/benches/core.spice build/benches/core.sch \
         build/benches/coreup.spice build/benches/coreup_slow.spice build/benches/coredc.spice \
         build/benches/coreup.sch

build/benches/%.spice: benches/%.sch benches/netlist.sh
	bash benches/netlist.sh $< $@

# The mirror bench is typed out from the listed mirrors. The committed copy
# in benches/ is netlisted; this one is compared with it in sign-off.
build/benches/mirror.sch: benches/mirror_sch.tcl benches/sch.tcl cells/primitives.tcl $(HERVEX) | build
	tclsh benches/mirror_sch.tcl build/benches

# The rppd bench likewise, from the listed arrays' ratios
build/benches/rppd.sch: benches/rppd_sch.tcl benches/sch.tcl cells/primitives.tcl $(HERVEX) | build
	tclsh benches/rppd_sch.tcl build/benches

# The amplifier bench likewise, from blocks/bandgap/sizes.tcl
build/benches/amp.sch: benches/amp_sch.tcl benches/sch.tcl $(BLOCK_SIZES) | build
	tclsh benches/amp_sch.tcl build/benches

# and the core loop's
build/benches/core.sch: benches/core_sch.tcl benches/sch.tcl blocks/bandgap/parts.tcl $(BLOCK_SIZES) | build
	tclsh benches/core_sch.tcl build/benches

# and the block's start-up benches, one generator for the three
build/benches/coreup.sch build/benches/coreup_slow.sch build/benches/coredc.sch build/benches/bandgap_cell.sym &: \
		benches/startup_sch.tcl benches/sch.tcl blocks/bandgap/parts.tcl $(BLOCK_SIZES) | build
	tclsh benches/startup_sch.tcl build/benches

# The centroid and ratio reports are built first, because sign-off compares
# them with the committed ones, and the kit's LVS deck runs as its peer.
signoff: primitives blocks benches
	$(MAKE) --no-print-directory centroids pairrows emitters ratios kitlvs
	signoff run signoff/primitives.toml
	$(MAKE) --no-print-directory pexrc sigma

# The bandgap's cells so far, on their schematics (no layout yet)
signoff-bandgap: blocks benches
	signoff run signoff/bandgap.toml
	$(MAKE) --no-print-directory ampcheck corecheck startcheck

# The amplifier bench's figures of the last bandgap sign-off run at tt
# against a hand calculation or checks/ampcheck.tcl's own decks (gain,
# unity-gain frequency, 1 kHz supply rejection, offset sigma). It runs no
# sign-off, so a run without those figures fails.
AC_VALUES := build/signoff/bandgap/spec/values.csv
ampcheck: kit | build
	@KIT=$(KIT) tclsh checks/ampcheck.tcl $(AC_VALUES) build/ampcheck

# The core loop bench's figures of the last bandgap sign-off run at tt and
# 3.0 V against a hand calculation from the kit's npn13G2 and rppd, and
# against checks/corecheck.tcl's own step and ripple decks of bg_core
# (VBGC, branch current, phase margin, crossover, 1 kHz supply rejection),
# and the zero-state fault's copy, which must fail the branch-current row
# at every corner. Like ampcheck it runs no sign-off.
corecheck: kit | build
	@KIT=$(KIT) tclsh checks/corecheck.tcl $(AC_VALUES) build/corecheck \
	    build/signoff/bandgap/faults/core_zero_state/run/report.json

# The start-up cell's supply-good thresholds at tt from checks/startcheck.tcl's
# own DC sweeps of VDD up and down and its supply ramp, against each other
# and a hand calculation from the divider, and the coreup bench's t_bgok of
# the last bandgap sign-off run against the ramp time to the rising
# threshold plus the deglitch capacitor's charge time. Like corecheck it
# runs no sign-off.
startcheck: kit | build
	@KIT=$(KIT) tclsh checks/startcheck.tcl $(AC_VALUES) build/startcheck

# Wire resistors of every listed cell, read from the pex items of the last
# signoff run's report, against the pexrc: rows of signoff/pending. It runs
# no extraction, so a report without pex fails.
PX_REPORT := build/signoff/primitives/report.json
pexrc:
	@tclsh checks/pexrc.tcl $(PX_REPORT) signoff/pending $(CELLS)

# Offset sigma of every listed pair, read from the sigma rows of the last
# signoff run's report, against the Pelgrom estimate from the kit's hv
# mismatch library. It runs no simulation, so a report without the rows
# fails. The table is committed as doc/primitives/pair_offset_sigma.md.
SG_REPORT := build/sigma/pair_offset_sigma.md
sigma:
	@tclsh checks/sigma.tcl $(PX_REPORT) $(KIT) $(SG_REPORT)

# ---- Bandgap sizing --------------------------------------------------------

# The hand analysis from short ngspice runs of the kit's models. It prints
# its table (also build/sizing/table.txt) and writes
# blocks/bandgap/sizes.tcl, which is committed, and the study deck
# sizing/ratio_sweep.spice is typed out again from the sizes.
sizing: kit | build
	KIT=$(KIT) tclsh sizing/bandgap.tcl
	tclsh sizing/ratio_sweep.tcl deck

# The study deck's R2/R1 sweep against the table of `make sizing`
sizing-sweep: kit | build
	KIT=$(KIT) tclsh sizing/ratio_sweep.tcl run build/sizing/sweep build/sizing/table.txt

# ---- Tests -----------------------------------------------------------------

# The tests run in Magic's Tcl because the generator tests draw.
# tests/verdict.tcl then judges the log against the tests: rows of
# signoff/pending and prints "N passed, N failed".
test: kit primitives benches
	$(MAGIC) tests/all.tcl </dev/null >build/tests.out 2>&1 || { cat build/tests.out; exit 1; }
	tclsh tests/verdict.tcl build/tests/tcltest.log signoff/pending

# cells at the edges of every parameter range, through signoff's drc and lvs
# and the ring check
EDGE_LIST  := tests/cases/edges/cells.tcl
EDGE_CELLS := $(shell HX_LIST=$(EDGE_LIST) tclsh flow/list_cells.tcl)
EDGE_NX    := $(sort $(shell HX_LIST=$(EDGE_LIST) tclsh flow/list_cells.tcl hx::npn_cc nx))
edges: kit | build
	$(MAKE) --no-print-directory npn NPN_NX="$(EDGE_NX)"
	HX_LIST=$(EDGE_LIST) HX_BUILD=build/edges HX_CELLS="$(EDGE_CELLS)" $(MAGIC) flow/make_cell.tcl </dev/null >build/edges.make.log 2>&1 || { cat build/edges.make.log; exit 1; }
	signoff run tests/cases/edges/edges.toml --only drc,lvs
	HX_LIST=$(EDGE_LIST) HX_BUILD=build/edges $(MAKE) --no-print-directory ringcheck RC_BUILD=build/edges

clean:
	rm -rf build
