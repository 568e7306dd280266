# ============================================================================
# Makefile   builds, benches and tests of the VFC macro
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/vfc.toml
CORNER  ?= typ
BENCH   ?= transfer
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export TMPDIR   := /tmp

COUNTER_NETLIST := build/counter/vfc_counter.spice

.PHONY: all setup build counter decks test transfer bench nl-tight signoff pending plots clean

all: build

# ---- build -----------------------------------------------------------------
build: counter decks layout

counter: $(COUNTER_NETLIST)

$(COUNTER_NETLIST): rtl/vfc_counter.sv flow/synth_counter.tcl flow/counter_spice.py
	mkdir -p build/counter
	yosys -q -c flow/synth_counter.tcl -l build/counter/synth.log
	$(PYTHON) flow/counter_spice.py --json build/counter/vfc_counter.json --out $@

# The nl decks are committed; signoff compares them with this fresh copy.
decks: build/decks/nl.sp

build/decks/nl.sp: bench/make_nl.py
	$(PYTHON) bench/make_nl.py build/decks

# ---- layout ----------------------------------------------------------------
# vfc_amp from the kit's Magic generators, with EXTBlock added over rppd
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
AMP_GDS    := build/layout/vfc_amp.gds

.PHONY: layout layout-plot
layout: $(AMP_GDS)

$(AMP_GDS): layout/vfc_amp.tcl layout/extblock.py
	rm -rf build/layout/work
	mkdir -p build/layout/work
	cd build/layout/work && magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../../layout/vfc_amp.tcl < /dev/null > magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/work/vfc_amp.gds $@

layout-plot: $(AMP_GDS)
	$(PYTHON_EXE) doc/plots/plot_layout.py $(AMP_GDS) doc/plots/vfc_amp_layout.png

# ---- set-up ----------------------------------------------------------------
setup: build/.python

build/.python:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	mkdir -p build && touch $@

# ---- tests -----------------------------------------------------------------
test: setup build
	$(PYTHON) -m pytest -q tests

# ---- benches ---------------------------------------------------------------
transfer: build
	signoff sim $(CONFIG) transfer --corner $(CORNER) --out build/sim/transfer

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

# nl at typ with reltol and the maximum step ten times tighter (about 1.5 h)
nl-tight: build
	signoff sim $(CONFIG) nl --corner typ -D nl_deck=nl_tight \
	  -D nl_windows=bench/nl_windows.csv --out build/sim/nl_tight

# nl at trim codes 0 and 127 at the three corners, one run each (about half
# an hour of CPU a run); the datasheet records the figures. Code 127 holds
# each level longer, because its full scale falls to 0.65 MHz at slow_cold.
NL_CODES_CORNERS ?= typ slow_cold fast_hot
.PHONY: nl-codes
nl-codes: build
	for corner in $(NL_CODES_CORNERS); do \
	  signoff sim $(CONFIG) nl --corner $$corner --at code=0 \
	    --out build/sim/nl_code0_$$corner || exit 1; \
	  signoff sim $(CONFIG) nl --corner $$corner --at code=127 \
	    -D nl_deck=nl_low -D nl_windows=bench/nl_low_windows.csv \
	    --out build/sim/nl_code127_$$corner || exit 1; \
	done

# terms of the transfer bow at the three corners, on the schematic (doc/notes/62)
.PHONY: residual
residual: build
	for corner in typ slow_cold fast_hot; do \
	  signoff sim $(CONFIG) rin_vc residual --corner $$corner --schematic --out build/sim/residual_$$corner || exit 1; \
	done

# power-up with VDDL ramped ahead of VDDA, at typ
.PHONY: powerup-vddl-first stuck
powerup-vddl-first:
	signoff sim $(CONFIG) powerup --corner typ --at vddl_first=1 --out build/sim/powerup_vddl_first

# VDDL stepped down to 0.3 V and up again in 5 us levels while the macro
# converts at VIN = 1.0 V, at the three corners, on the schematic: the level
# at which it powers down, the level at which it comes back, and IDDA and
# FOUT at each level, written to build/vddl_steps/CORNER/table.md. Not a CI
# bench, so it runs from a configuration written under build/.
VDDL_STEPS_DIR    := build/vddl_steps
VDDL_STEPS_CONFIG := $(VDDL_STEPS_DIR)/vfc_vddl_steps.toml
VDDL_STEPS_POST   := python3 bench/vddlsteps.py $$SIGNOFF_DIR/vddl_steps.dat --step 5e-6 --count 29 --table $$SIGNOFF_DIR/table.md

.PHONY: vddl-steps
vddl-steps:
	mkdir -p $(VDDL_STEPS_DIR)
	printf 'include = "$(CONFIG)"\n' > $(VDDL_STEPS_CONFIG)
	printf '[[bench]]\nname = "vddl_steps"\ndeck = "bench/vddl_steps.sp"\nminutes = 90\n' >> $(VDDL_STEPS_CONFIG)
	printf 'post = "%s"\n' '$(VDDL_STEPS_POST)' >> $(VDDL_STEPS_CONFIG)
	for corner in typ slow_cold fast_hot; do \
	  signoff sim $(VDDL_STEPS_CONFIG) vddl_steps --corner $$corner --out $(VDDL_STEPS_DIR)/run_$$corner || exit 1; \
	  table=$(VDDL_STEPS_DIR)/run_$$corner/spec/vddl_steps/$$corner/table.md; \
	  test -s $$table || { echo "vddl_steps $$corner: no $$table"; exit 1; }; \
	  mkdir -p $(VDDL_STEPS_DIR)/$$corner && cp $$table $(VDDL_STEPS_DIR)/$$corner/table.md; \
	done

# The loop restarted from the two states in which reltol=1e-3 runs stopped
# (doc/notes/38). These decks are not CI benches, so they run from a
# configuration written under build/.
STUCK_CONFIG := build/stuck/vfc_stuck.toml

stuck:
	mkdir -p build/stuck
	printf 'include = "$(CONFIG)"\n' > $(STUCK_CONFIG)
	printf '[[bench]]\nname = "stuck"\ndeck = "bench/stuck.sp"\n' >> $(STUCK_CONFIG)
	printf '[[bench]]\nname = "stuck_dump"\ndeck = "bench/stuck_dump.sp"\n' >> $(STUCK_CONFIG)
	signoff sim $(STUCK_CONFIG) stuck --corner typ --out build/sim/stuck
	signoff sim $(STUCK_CONFIG) stuck_dump --corner typ --out build/sim/stuck_dump

# rhigh, rppd and Rin's chain at code 64 at the three corners, on the
# schematic: tempco over -40 to 85 C, voltage coefficient and noise at
# full-scale current. A DC operating point that fell back to a transient one
# fails the target, because signoff sim does not print that note.
CHAIN_CORNERS := typ slow_cold fast_hot
CHAIN_OUT     ?= build/sim/chain_check

.PHONY: chain-check
chain-check:
	for corner in $(CHAIN_CORNERS); do \
	  signoff sim $(CONFIG) chain_check --corner $$corner --out $(CHAIN_OUT)/$$corner || exit 1; \
	  log=$(CHAIN_OUT)/$$corner/spec/chain_check/$$corner/run.log; \
	  test -s $$log || { echo "chain_check $$corner: no $$log"; exit 1; }; \
	  if grep -q "Transient op started" $$log; then \
	    echo "chain_check $$corner: an operating point fell back to a transient one"; exit 1; \
	  fi; \
	done

# whole-circuit test-mode words against the counter bench, at typ
.PHONY: counter-agree vref-source loop-plot
counter-agree:
	signoff sim $(CONFIG) counter_agree --corner typ --out build/sim/counter_agree

# VREF current and full scale with 50, 200, 1k and 10k ohm at VREF, at typ
vref-source:
	signoff sim $(CONFIG) vref_source --corner typ --out build/sim/vref_source

# loop gain in PH1 and PH2 at typ, with vfc_amp extracted
loop-plot: layout
	signoff sim $(CONFIG) amp_ac --corner typ --out build/sim/loop_gain
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots/plot_loopgain.py build/sim/loop_gain/spec/amp_ac/typ/loop_gain.dat doc/plots/loop_gain.png

# error and noise model at typ: transfer table, error terms and figures
MODEL_RUN := build/sim/model/spec/model/typ

.PHONY: model model-plot
model: layout
	signoff sim $(CONFIG) model --corner typ --out build/sim/model
	@cat $(MODEL_RUN)/command.log

model-plot: model
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots/plot_noise.py $(MODEL_RUN)/noise_gate.csv doc/plots/noise_gate.png

# full scale from the trim bench's short deck (f64_mhz) against the fs deck
# (f_fs_mhz) at the three corners, one corner at a time
TRIM_COMPARE := build/sim/trim_compare

.PHONY: trim-compare
trim-compare: build
	for corner in typ slow_cold fast_hot; do \
	  signoff sim $(CONFIG) fs trim --corner $$corner --out $(TRIM_COMPARE)/$$corner || exit 1; \
	  grep -H '^f_fs_mhz =\|^f64_mhz =' $(TRIM_COMPARE)/$$corner/spec/fs/$$corner/run.log \
	    $(TRIM_COMPARE)/$$corner/spec/trim/$$corner/command.log || exit 1; \
	done

# The benches whose records were shortened, and the benches whose operating
# points changed, against their long forms (bench/nl_long.sp, bench/long/ and
# bench/model/model_fs_long.sp) at the corners where they run. Each run is
# kept in build/short_compare/runs and is not repeated. The table with both
# figures, their difference and the CPU seconds of each run goes to
# build/short_compare/table.md, and a figure outside its tolerance fails the
# target. About 26,000 CPU seconds in all; the model bench runs two
# simulations at once.
SHORT_DIR  := build/short_compare
SHORT_JOBS ?= 2

.PHONY: short-compare
short-compare: build
	$(PYTHON) bench/short_compare.py --dir $(SHORT_DIR) --jobs $(SHORT_JOBS)

# ---- test counter ----------------------------------------------------------
# testbenches in Icarus, and the stock OpenROAD flow at the slow and fast
# corners (about 75 s on 3 threads)
.PHONY: counter-tb counter-flow
counter-tb:
	signoff sim $(CONFIG) counter_tb --corner typ --out build/sim/counter_tb

counter-flow:
	signoff sim $(CONFIG) counter_flow --corner typ --out build/sim/counter_flow

# ---- crossings -------------------------------------------------------------
# Each block's shortest bench at the four crossings of the corners, outside CI:
# slow and hot, fast and cold at 3.0 V, and the passives crossed against the
# transistors from a configuration written under build/. Figures go to
# build/crossings/table.md, and a run that gives none makes the target fail.
# Every run is on the schematic.
CROSS_DIR     := build/crossings
CROSS_CONFIG  := $(CROSS_DIR)/vfc_cross.toml
CROSS_JOBS    ?= 3
CROSSINGS     := slow_hot fast_cold ss_bcs ff_wcs
CROSS_BENCHES := startup amp_ac amp_offset comp_tb oneshot_tb ls_tb switch_tb fs trim_chain trim
CROSS_RUNS    := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),$(CROSS_DIR)/$(c)/$(b).txt))
CROSS_INPUTS  := $(wildcard design/*.spice) $(CONFIG)

# each run keeps its command, what it printed and its exit status
cross_run = mkdir -p $(@D); { echo '$$ $(1)'; $(1) 2>&1; echo "exit $$?"; } > $@.part; mv $@.part $@

.PHONY: crossings crossings-config
crossings-config: $(CROSS_CONFIG)

$(CROSS_CONFIG): bench/make_crossings.py $(CONFIG) signoff/vfc.limits.toml
	$(PYTHON) bench/make_crossings.py $(CONFIG) $@
	signoff validate $@

crossings: build crossings-config
	$(MAKE) -j $(CROSS_JOBS) $(CROSS_DIR)/table.md

$(CROSS_DIR)/table.md: $(CROSS_RUNS) bench/crossings_table.py
	$(PYTHON) bench/crossings_table.py $(CROSS_DIR) --crossings $(CROSSINGS) \
	  --benches $(CROSS_BENCHES) --config $(CONFIG) --out $@

$(CROSS_DIR)/slow_hot/%.txt: bench/%.sp $(CROSS_INPUTS)
	$(call cross_run,signoff sim $(CONFIG) $* --corner slow_cold --at temp=85 --samples 0 --schematic --out $(CROSS_DIR)/slow_hot/$*)

$(CROSS_DIR)/fast_cold/%.txt: bench/%.sp $(CROSS_INPUTS)
	$(call cross_run,signoff sim $(CONFIG) $* --corner fast_hot --at temp=-40 --at vdd=3.0 --samples 0 --schematic --out $(CROSS_DIR)/fast_cold/$*)

$(CROSS_DIR)/ss_bcs/%.txt: bench/%.sp $(CROSS_INPUTS) $(CROSS_CONFIG)
	$(call cross_run,signoff sim $(CROSS_CONFIG) $* --corner ss_bcs --schematic --out $(CROSS_DIR)/ss_bcs/$*)

$(CROSS_DIR)/ff_wcs/%.txt: bench/%.sp $(CROSS_INPUTS) $(CROSS_CONFIG)
	$(call cross_run,signoff sim $(CROSS_CONFIG) $* --corner ff_wcs --schematic --out $(CROSS_DIR)/ff_wcs/$*)

# the trim's command benches, with the same settings a crossing
TRIM_BENCHES := trim_chain trim
TRIM_INPUTS  := bench/trim_bench.py bench/trimcalc.py bench/trim_dc.sp bench/trim_fs.sp $(CROSS_INPUTS)

define trim_crossings
$(CROSS_DIR)/slow_hot/$(1).txt: $(TRIM_INPUTS)
	$$(call cross_run,signoff sim $(CONFIG) $(1) --corner slow_cold --at temp=85 --samples 0 --schematic --out $(CROSS_DIR)/slow_hot/$(1))

$(CROSS_DIR)/fast_cold/$(1).txt: $(TRIM_INPUTS)
	$$(call cross_run,signoff sim $(CONFIG) $(1) --corner fast_hot --at temp=-40 --at vdd=3.0 --samples 0 --schematic --out $(CROSS_DIR)/fast_cold/$(1))

$(CROSS_DIR)/ss_bcs/$(1).txt: $(TRIM_INPUTS) $(CROSS_CONFIG)
	$$(call cross_run,signoff sim $(CROSS_CONFIG) $(1) --corner ss_bcs --schematic --out $(CROSS_DIR)/ss_bcs/$(1))

$(CROSS_DIR)/ff_wcs/$(1).txt: $(TRIM_INPUTS) $(CROSS_CONFIG)
	$$(call cross_run,signoff sim $(CROSS_CONFIG) $(1) --corner ff_wcs --schematic --out $(CROSS_DIR)/ff_wcs/$(1))
endef
$(foreach bench,$(TRIM_BENCHES),$(eval $(call trim_crossings,$(bench))))

# ---- sign-off --------------------------------------------------------------
signoff: build
	status=0; for config in $(CONFIG) signoff/vfc_amp.toml; do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

# the plots of doc/plots: the nonlinearity and one packet at CORNER, both
# from the last sign-off of vfc.toml
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots/plot_nl.py build/signoff/vfc/spec/nl doc/plots/nl_residual.png
	$(PYTHON) doc/plots/plot_packet.py build/signoff/vfc/spec/fs/$(CORNER)/fs_packet.dat doc/plots/packet.png

# the datasheet's generated tables, from the last sign-off of vfc.toml; RUN
# names that run in the text
RUN ?= the last sign-off in build/signoff/vfc
.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet_tables.py --run "$(RUN)"

clean:
	rm -rf build
