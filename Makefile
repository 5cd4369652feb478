# ----------------------------------------------------------------------------
# Makefile   tests, sign-off, benches and plots
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PYTHON      ?= python3
CORNER      ?= typ
KIT_INIT    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
BLOCKS      := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

export PDK := ihp-sg13g2
# ngspice runs side by side inside one bench; sign-off in CI uses one
export DIETAPLINE_JOBS ?= 2

.PHONY: test signoff vco model loop loop-long pump blocks $(BLOCKS) logic logic-netlist flow crossings plots gds area layout-plot clean

# ---- the two main jobs --------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# The drawn array first (DRC, LVS, its own row), then the synthesizer. Only
# SIGNOFF PASS or OPEN (every failure on signoff/pending) lets the target pass.
# Each bench runs its ngspice processes one at a time; signoff runs the benches
# and corners side by side.
signoff: export DIETAPLINE_JOBS := 1
signoff: extracted
	mkdir -p build
	status=0; \
	for config in tap_array dietapline; do \
	    signoff run signoff/$$config.toml | tee build/signoff_$$config.log || status=$$?; \
	done; \
	echo; echo "---- verdicts ----"; \
	for config in tap_array dietapline; do \
	    verdict=$$(tail -n 1 build/signoff_$$config.log); \
	    echo "$$config: $$verdict"; \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	exit $$status

# ---- one bench at one corner, while designing -----------------------------------

vco model loop pump:
	signoff sim signoff/dietapline.toml $@ --corner $(CORNER)

# ---- forty cycles of the whole loop on transistors, by hand ----------------------
# Takes the fit and settled phase of the last make loop at the same corner.

LOOP_RUN := build/signoff/dietapline.sim.loop/spec/loop/$(CORNER)

loop-long:
	$(PYTHON) benches/loop.py --long $(LOOP_RUN) | tee $(LOOP_RUN)/long.log

# ---- block decks, each in its own folder -------------------------------------------
# The decks name their corner in their first lines (typical as committed).

blocks: $(BLOCKS)

$(BLOCKS):
	mkdir -p build/blocks/$@
	cp $(KIT_INIT) build/blocks/$@/
	iverilog -g2012 -o build/blocks/$@/loop_logic_cosim.vvp rtl/mash111.sv rtl/cosim/loop_logic_cosim.sv
	cd build/blocks/$@ && ngspice -b ../../../benches/blocks/$@.sp > $@.log 2>&1
	grep -E '^[a-z_0-9]+ = ' build/blocks/$@/$@.log || true

# ---- logic -------------------------------------------------------------------------

logic:
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/mash111_tb.vvp rtl/mash111.sv tb/mash111_tb.sv
	vvp -n build/logic/mash111_tb.vvp
	$(PYTHON) benches/logic.py

# The same checks on a gate-level netlist, for example the flow's 1_2_yosys.v
NETLIST ?= $(error NETLIST must name a gate-level netlist of dietapline_logic)

logic-netlist:
	$(PYTHON) benches/logic.py --netlist $(NETLIST)

# The stock OpenROAD flow from scratch into build/flow, then slack and DRC
flow:
	bash flow/run.sh

# ---- crossings, outside CI ------------------------------------------------------------
# Every block deck at slow and cold, fast and hot at low supply, and with the
# passives against the transistors; the oscillator bench at the first two.

crossings:
	mkdir -p build/crossings
	$(PYTHON) tools/crossings.py
	signoff sim signoff/dietapline.toml vco --corner slow --at temp=-40 | tee build/crossings/vco_slow_cold.log
	signoff sim signoff/dietapline.toml vco --corner fast --at temp=105 --at vdd=1.14 | tee build/crossings/vco_fast_hot_low.log

# ---- drawn tap array ----------------------------------------------------------------

KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE  ?= $(error PYTHON_EXE must name a Python with the klayout module)

gds:
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(PYTHON_EXE) layout/tap_array.py

area: gds
	$(PYTHON_EXE) tools/area.py

layout-plot: gds
	$(PYTHON_EXE) tools/layout_plot.py

# Magic's netlist first (the own-netlist entry emptied), then each
# varactor's fingers joined into one RF device for signoff/tap_array.toml
.PHONY: extracted
extracted: gds
	signoff extract -D rf_netlist= signoff/tap_array.toml tap_array
	$(PYTHON) layout/extracted.py

# ---- plots from the last typical runs --------------------------------------------

plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
