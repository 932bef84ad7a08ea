# ==============================================================================
# Makefile    Netlists, main simulation and tests of rumba-quad
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := crcore varactor capbank buffer enable pbias prescaler prescaler_load
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
LIMITS   := $(wildcard signoff/*.limits.toml)

.PHONY: all netlists deps tools sim blocks plots test pytest signoff clean

all: netlists

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem folder, and a run
# that drops a netlist may still exit 0, so the output is checked too.
build/%.spice: xschem/%.sch | tools
	@mkdir -p build "$(HOME)/.xschem"
	@rm -f $@
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; exit 1; }

netlists: $(NETLISTS)

# ------------------------------------------------------------------------------
# Layout of qcore
# ------------------------------------------------------------------------------
# The Magic script always reruns, so a patched script is never hidden by an
# older GDS. Magic's log goes to build/layout/magic.log.
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
QCORE_LEAFS := crcore varactor capbank pbias enable amploop
PYTHON_EXE  ?= $(PYTHON)

.PHONY: layout layout-plot

layout: build/qcore.spice
	@command -v magic > /dev/null || { echo "magic is not installed"; exit 1; }
	@mkdir -p build/layout
	@rm -f build/layout/qcore.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/qcore.tcl \
	    > build/layout/magic.log 2>&1 < /dev/null
	@test -s build/layout/qcore.gds || { echo "no GDS of qcore, see build/layout/magic.log"; exit 1; }

# LVS schematic: the leaf netlists, then the hand-written level above
build/qcore.spice: $(QCORE_LEAFS:%=build/%.spice) spice/qcore.spice
	@{ echo "* qcore with its leaf cells, for LVS"; cat $^; } > $@

netlists: build/qcore.spice

# Magic extracts every finger as a device of its own; merged back into the
# schematic's multi-finger devices, the extracted core simulates about six
# times faster with the same wiring capacitance.
build/extracted/qcore_merged.spice: layout scripts/merge_fingers.py
	signoff extract signoff/qcore.toml qcore
	$(PYTHON) scripts/merge_fingers.py build/extracted/qcore.spice $@

signoff: build/extracted/qcore_merged.spice

layout-plot: layout
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/qcore.gds doc/plots/qcore_layout.png

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
.PHONY: model

model: build/qvco.osdi

build/qvco.osdi: model/qvco.va
	@command -v openvaf > /dev/null || { echo "openvaf is not installed"; exit 1; }
	@mkdir -p build
	openvaf $< -o $@

signoff: model

# ------------------------------------------------------------------------------
# Tools and packages
# ------------------------------------------------------------------------------
tools:
	@for tool in xschem ngspice signoff; do \
	    command -v $$tool > /dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	@test -f $(XSCHEMRC) || { echo "no sky130A xschemrc under $(PDK_ROOT)"; exit 1; }

deps:
	@$(PYTHON) -c 'import numpy, pytest' 2> /dev/null || \
	    $(PYTHON) -m pip install --quiet numpy pytest

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------
# builds the extracted core and the model first, so it runs on a fresh clone
# one start-up at tt, code 2, vctrl = vdd/2; make test runs the others
#
# signoff sim exits non-zero when a figure misses its row, and settle_time_mid,
# read both ways, misses at every corner while it stands in signoff/pending.
# The job therefore ignores that exit and fails instead when the run or its
# measurement did not complete, that is when a figure of measure.startup is
# missing from the post's log; make test judges every row against the list.
SIM_RUN := build/signoff/qvco.sim.startup/spec/startup/tt_code_2.0_vend_0.5

sim: netlists deps build/extracted/qcore_merged.spice model
	-signoff sim signoff/qvco.toml startup --corner tt --at code=2 --at vend=0.5
	@for figure in q_lag_deg f_err_pct amp_pct swing_pct power_mw settle_ns; do \
	    grep -q "^$$figure = [-0-9]" $(SIM_RUN)/post.log 2> /dev/null || \
	        { echo "make sim: no $$figure in $(SIM_RUN)/post.log"; exit 1; }; \
	done

# block benches and the bias decision at the three corners, outside CI
blocks: netlists deps
	@for bench in varactor_cv capbank_block buffer_block dc_pair coupling; do \
	    for corner in tt ss_cold ff_hot; do \
	        signoff sim benches/blocks.toml $$bench --corner $$corner \
	            --out build/signoff/blocks.$$bench.$$corner || exit 1; \
	    done; \
	done

# start-up loop gain of one core at code 3 and vctrl = 0.2 V, outside CI
.PHONY: loop-gain
loop-gain: netlists deps
	signoff sim benches/blocks.toml loop_gain --corner tt,ss_cold,ss_hot,ff_hot -j 2 \
	    --out build/signoff/loop_gain

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ------------------------------------------------------------------------------
CROSSINGS := ss_cold_caplow,ff_hot_low,ff_cold_caphigh,sf_cold,sf_hot,fs_cold,fs_hot

.PHONY: crossings mismatch review schematic

# A crossing that misses a row makes signoff exit non-zero; make prints that
# error as ignored and runs the later steps, so every record is made.
crossings: netlists deps
	-signoff sim benches/crossings_blocks.toml varactor_cv capbank_block buffer_block coupling loop_gain \
	    --corner $(CROSSINGS) -j 3 --out build/signoff/crossings/blocks
	-signoff sim benches/crossings.toml startup bias_settle --corner $(CROSSINGS) \
	    --at code=0,3 --at vend=0 -j 3 --out build/signoff/crossings/macro
	signoff sim benches/crossings.toml tuning --corner $(CROSSINGS) -j 3 \
	    --out build/signoff/crossings/tuning

# start-up at ss_hot, code 3, with 30 fixed-seed mismatch samples
mismatch: netlists deps
	signoff sim benches/mismatch.toml startup_mismatch --corner ss_hot --at code=3 \
	    --samples 30 -j 3 --out build/signoff/mismatch

# every macro row on the schematic netlists of every cell, for the README's
# schematic column; reenable, amp_loop and amp_hold probe the extracted core's
# flat names, so they run on the extracted core only. The model row's schematic figure compares
# a card from schematic block runs (model_card) with the schematic macro.
SCHEMATIC_BENCHES := startup tuning quadrature sequence disabled noise buffer_loop coupling prescaler

schematic: netlists deps model
	signoff sim signoff/qvco.toml $(SCHEMATIC_BENCHES) --corner tt,ss_cold,ss_hot,ff_hot \
	    --schematic -j 3 --out build/signoff/schematic
	signoff sim benches/cards.toml model_card --corner tt,ss_cold,ss_hot,ff_hot \
	    --schematic -j 1 --out build/signoff/schematic_cards

# model cards of the four corners from block runs of qcore on the extracted
# core (benches/cards.toml), written into model/cards/ with the model's
# defaults taken from the tt card, outside CI; each run holds three ngspice
# processes, so the corners run one after the other
CARD_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: cards
cards: netlists deps build/extracted/qcore_merged.spice model
	@for corner in $(CARD_CORNERS); do \
	    signoff sim benches/cards.toml model_card --corner $$corner \
	        --out build/signoff/model_card_$$corner || exit 1; \
	done
	$(PYTHON) scripts/model_cards.py $(CARD_CORNERS:%=build/signoff/model_card_%)

# start-up on a supply ramp and over 1 us, at the slowest corner and at tt;
# power-up on a 10 us supply ramp with en tied high; re-enable after en-low
# gaps of 1 ns to 10 us at the four corners
review: netlists deps
	signoff sim benches/review.toml supply_ramp long_run --corner tt,ss_hot \
	    --at code=0,3 --at vend=0 -j 3 --out build/signoff/review/long
	signoff sim benches/review.toml supply_ramp_long --corner tt,ss_cold,ss_hot \
	    --at code=3 --at ramp=10u -j 2 --out build/signoff/review/ramp
	signoff sim benches/review.toml en_pulse --corner tt,ss_cold,ss_hot,ff_hot \
	    --at code=0,3 --at vend=0.5 --at off_ns=1,5,20,100,300,1000,3000,10000 -j 2 \
	    --out build/signoff/review/pulse

# array code stepped from 1 to 2 while running, at the four corners
.PHONY: code-step
code-step: netlists deps
	signoff sim benches/review.toml code_step --corner tt,ss_cold,ss_hot,ff_hot -j 2 \
	    --out build/signoff/review/code_step

# datasheet plots and its table of values from the last sign-off run, outside CI
plots:
	@$(PYTHON) -c 'import matplotlib' 2> /dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plots.py
	$(PYTHON) scripts/datasheet_tables.py

# band-select reset test, testbench around the model and flow, one at a time
.PHONY: bandsel
bandsel: deps
	signoff sim signoff/qvco.toml bandsel_reset bandsel_bench bandsel_flow --corner tt \
	    --out build/signoff/bandsel

pytest: deps
	$(PYTHON) -m pytest -q tests

# signoff runs the planted faults one at a time unless -j is given; with -j
# they run side by side, each fault's rerun of its row on one core.
SIGNOFF_JOBS ?= $(shell nproc)
SIGNOFF_MAIN := signoff/qvco.toml
SIGNOFF_SIDE := $(filter-out $(LIMITS) $(SIGNOFF_MAIN),$(CONFIGS))

# The short configurations run beside the macro's, each into its own log,
# which is printed once the macro's run has ended.
signoff: netlists deps
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(SIGNOFF_SIDE); do \
	    signoff run -j $(SIGNOFF_JOBS) $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	echo "== signoff run $(SIGNOFF_MAIN)"; \
	signoff run -j $(SIGNOFF_JOBS) $(SIGNOFF_MAIN) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_SIDE); do \
	    echo "== signoff run $$config"; \
	    cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	$(PYTHON) scripts/bench_times.py || status=1; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
