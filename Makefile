# ==============================================================================
# Makefile    Netlists, main simulation and tests of rumba-quad
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := crcore varactor capbank buffer enable pbias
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
sim: netlists deps
	signoff sim signoff/qvco.toml startup --corner tt

# block benches and the bias decision at the three corners, outside CI
blocks: netlists deps
	@for bench in varactor_cv capbank_block buffer_block dc_pair coupling; do \
	    for corner in tt ss_cold ff_hot; do \
	        signoff sim benches/blocks.toml $$bench --corner $$corner \
	            --out build/signoff/blocks.$$bench.$$corner || exit 1; \
	    done; \
	done

# datasheet plots from the last sign-off run, outside CI
plots:
	@$(PYTHON) -c 'import matplotlib' 2> /dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plots.py

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists deps
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	$(PYTHON) scripts/bench_times.py || status=1; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
