# ==============================================================================
# Makefile  dorail schematics, netlists, tests and benches
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER   ?= tt
SIM_FLAGS ?=

PYTHON   ?= python3
XSCHEM   ?= xschem
SIGNOFF  ?= signoff
VENV      = build/venv

export PDK_ROOT

SCHEMATICS      = $(sort $(wildcard design/*.sch))
NETLISTS        = $(patsubst design/%.sch,build/%.spice,$(SCHEMATICS))
OPAMP_NETLISTS  = $(addprefix build/,dorail_bias.spice dorail_input.spice dorail_summing.spice dorail_classab.spice)
TOP_NETLISTS    = build/dorail_opamp.spice build/dorail.spice

XSCHEM_FLAGS = -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
               --rcfile $(XSCHEMRC)

.DELETE_ON_ERROR:
.PHONY: all netlist check-netlist test filter layout clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS) $(TOP_NETLISTS)

# xschem exits 0 when a symbol cannot be found, so the netlist is searched for
# its IS MISSING marker and for the .subckt line.
build/%.spice: design/%.sch $(SCHEMATICS) $(wildcard design/*.sym) | build $(HOME)/.xschem
	@command -v $(XSCHEM) >/dev/null || { echo "make: $(XSCHEM) not found on PATH" >&2; exit 1; }
	@test -f $(XSCHEMRC) || { echo "make: $(XSCHEMRC) not found, set PDK_ROOT" >&2; exit 1; }
	rm -f $@
	$(XSCHEM) $(XSCHEM_FLAGS) -o $(CURDIR)/build -N $*.spice $< </dev/null
	@if grep -q 'IS MISSING' $@; then \
	  grep 'IS MISSING' $@ >&2; echo "make: $@ has missing symbols" >&2; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $*\( \|$$\)' $@ || { echo "make: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# The symbol sets the port order of a leaf netlist.
$(NETLISTS): build/%.spice: design/%.sym

# The op-amp and the filter as one file each, every subcircuit below them
# included, for the configurations that list the cell drawn whole.

build/dorail_opamp.spice: $(OPAMP_NETLISTS) design/dorail_opamp.spice
	{ echo "* dorail_opamp.spice written by make netlist from the leaf netlists and design/dorail_opamp.spice"; \
	  cat $(OPAMP_NETLISTS); sed '/^\.include/d' design/dorail_opamp.spice; } > $@

build/dorail.spice: build/dorail_opamp.spice build/dorail_network.spice design/dorail.spice
	{ echo "* dorail.spice written by make netlist from build/dorail_opamp.spice, the network and design/dorail.spice"; \
	  sed 1d build/dorail_opamp.spice; cat build/dorail_network.spice; sed '/^\.include/d' design/dorail.spice; } > $@

build build/layout:
	mkdir -p $@

$(HOME)/.xschem:
	mkdir -p $@

check-netlist:
	@test -n "$(SCHEMATICS)" || { echo "check-netlist: no schematics under design/" >&2; exit 1; }
	@status=0; \
	for spice in $(NETLISTS) $(TOP_NETLISTS); do \
	  cell=$$(basename $$spice .spice); \
	  if [ ! -f $$spice ]; then \
	    echo "check-netlist: $$spice is missing" >&2; status=1; \
	  elif ! grep -q "^\.subckt $$cell\( \|$$\)" $$spice; then \
	    echo "check-netlist: $$spice has no .subckt $$cell line" >&2; status=1; \
	  elif grep -qiE '^[[:space:]]*\.(include|lib)[[:space:]]' $$spice; then \
	    echo "check-netlist: $$spice includes models, the testbench supplies them" >&2; status=1; \
	  fi; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -r requirements.txt
	touch $@

test: netlist $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q tests

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# Posts and command benches run in the venv.
bench-%: netlist layout $(VENV)/.installed
	@command -v $(SIGNOFF) >/dev/null || { echo "make: $(SIGNOFF) not found on PATH" >&2; exit 1; }
	$(SIGNOFF) sim signoff/dorail.toml $* --corner $(CORNER) $(SIM_FLAGS)

# The main job runs at nominal matching. signoff sim would otherwise run the
# thd bench's 200 mismatch samples, which signoff run takes at ss_cold.
filter: override CORNER = tt
filter: override SIM_FLAGS = --samples 0
filter: bench-filter bench-thd bench-step

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGIC      ?= magic
MAGICRC     = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICTECH   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
LAYOUT_TCL  = $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))
LAYOUT_GDS  = $(patsubst layout/%.tcl,build/layout/%.gds,$(LAYOUT_TCL))

# Every block script under layout/ draws one cell of the same name.
layout: $(LAYOUT_GDS)

# Magic exits 0 after a Tcl error in the script, so the GDS is removed first
# and its absence is the failure.
build/layout/%.gds: layout/%.tcl layout/draw.tcl | build/layout
	@command -v $(MAGIC) >/dev/null || { echo "make: $(MAGIC) not found on PATH" >&2; exit 1; }
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log >&2; echo "make: $< wrote no $@" >&2; exit 1; }

# The op-amp and the filter are placed over the leaf layouts that Magic reads
# back from build/layout.
OPAMP_LEAVES = $(addprefix build/layout/,dorail_bias.gds dorail_input.gds dorail_summing.gds dorail_classab.gds)
build/layout/dorail_opamp.gds: $(OPAMP_LEAVES)
build/layout/dorail.gds: build/layout/dorail_opamp.gds build/layout/dorail_network.gds

# ------------------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------------------

# The venv is kept because rebuilding it needs the package registry.
clean:
	@if [ -d build ]; then find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +; fi

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Outside CI. Each block's shortest bench at every crossing of the
# specification's ranges, into build/crossings/table.md.
CROSSING_BENCHES = gm loop zener_loop headroom iq filter psrr trim

.PHONY: crossings
crossings: netlist layout $(VENV)/.installed
	@command -v $(SIGNOFF) >/dev/null || { echo "make: $(SIGNOFF) not found on PATH" >&2; exit 1; }
	$(VENV)/bin/python crossings/run_crossings.py crossings/dorail_crossings.toml $(CROSSING_BENCHES) \
	  --out build/crossings --signoff $(SIGNOFF)

# ------------------------------------------------------------------------------
# Wires between cells
# ------------------------------------------------------------------------------

# Outside CI. The benches that the wires between cells can move, on the drawn
# macro and op-amp and on the filter built from its leaves, at the five corners
# and the two crossings; tables into build/wires. Then the wires' own
# capacitance and the rails' drop from the extractions.
WIRE_CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_rc_low,ff_rc_high
WIRE_CROSSINGS = ss_rc_low,ff_rc_high

.PHONY: wires
wires: netlist layout $(VENV)/.installed
	@command -v $(SIGNOFF) >/dev/null || { echo "make: $(SIGNOFF) not found on PATH" >&2; exit 1; }
	$(VENV)/bin/python crossings/run_crossings.py crossings/dorail_macro_crossings.toml filter step startup \
	  --corners $(WIRE_CORNERS) --out build/wires/macro --signoff $(SIGNOFF)
	$(VENV)/bin/python crossings/run_crossings.py crossings/dorail_crossings.toml filter step startup \
	  --corners $(WIRE_CORNERS) --out build/wires/leaves --signoff $(SIGNOFF)
	$(VENV)/bin/python crossings/run_crossings.py crossings/dorail_opamp_crossings.toml opamp_loop \
	  --corners $(WIRE_CROSSINGS) --out build/wires/opamp --signoff $(SIGNOFF)
	$(VENV)/bin/python crossings/run_crossings.py crossings/dorail_crossings.toml loop \
	  --corners $(WIRE_CROSSINGS) --out build/wires/opamp_leaves --signoff $(SIGNOFF)
	$(MAKE) wire-caps

# The extractions that signoff's own match writes, of each cell alone.
.PHONY: wire-caps
wire-caps: netlist layout $(VENV)/.installed
	for config in dorail_bias dorail_input dorail_summing dorail_classab dorail_network dorail_opamp dorail_macro; do \
	  $(SIGNOFF) extract signoff/$$config.toml >build/extract_$$config.log 2>&1 \
	    || { tail -5 build/extract_$$config.log >&2; exit 1; }; \
	done
	$(VENV)/bin/python tools/wire_cap.py dorail_opamp nfold_p nfold_m pfold_p pfold_m gp gn inp inn out \
	  --schematic build/dorail_opamp.spice
	$(VENV)/bin/python tools/wire_cap.py dorail inp out in --schematic build/dorail.spice
	$(PYTHON_EXE) tools/rail_drop.py build/layout/dorail_opamp.gds --tech $(MAGICTECH)

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

# Outside CI. Curves from the folders of the last `signoff run
# signoff/dorail.toml`, and the layout picture from the GDS.
PYTHON_EXE ?= python3

.PHONY: plots
plots: $(VENV)/.installed layout
	$(VENV)/bin/python tools/datasheet_plots.py
	for gds in $(LAYOUT_GDS); do \
	  $(PYTHON_EXE) tools/layout_png.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; \
	done

# ------------------------------------------------------------------------------
# Phase margin against load
# ------------------------------------------------------------------------------

# Outside CI. The follower's loop at loads of 1 to 20 pF with 20 kohm, on the
# extracted leaf cells, at the five corners and the crossing ss_rc_low, into
# build/load_margin/table.md and doc/load_margin.png. Each run took about
# 50 minutes on one core of a shared machine, and make -j6 load-margin runs
# all six at once.
LOAD_CONFIG  = datasheet/dorail_load_margin.toml
LOAD_CORNERS = tt ss_cold ss_hot ff_cold ff_hot ss_rc_low
LOAD_RUNS    = $(patsubst %,build/load_margin/%.log,$(LOAD_CORNERS))

.PHONY: load-margin
load-margin: $(LOAD_RUNS)
	$(VENV)/bin/python tools/load_margin_plot.py --extra ss_rc_low

# signoff sim prints the figures, and the run folder keeps each deck's data.
build/load_margin/%.log: netlist layout $(VENV)/.installed
	@command -v $(SIGNOFF) >/dev/null || { echo "make: $(SIGNOFF) not found on PATH" >&2; exit 1; }
	mkdir -p build/load_margin
	rm -f $@
	{ echo "$(SIGNOFF) sim $(LOAD_CONFIG) load_margin --corner $* -j 1 --out build/load_margin/$*"; \
	  $(SIGNOFF) sim $(LOAD_CONFIG) load_margin --corner $* -j 1 --out build/load_margin/$*; } >$@.part 2>&1 \
	  || { tail -20 $@.part >&2; echo "make: load_margin at $* failed" >&2; exit 1; }
	mv $@.part $@

# ------------------------------------------------------------------------------
# MIM capacitors extracted alone
# ------------------------------------------------------------------------------

# Outside CI. Each class-AB MIM drawn alone with the kit's generator and
# extracted flat, against the device's own value, into build/mim_alone/table.txt.
.PHONY: mim-alone
mim-alone: | build
	@command -v $(MAGIC) >/dev/null || { echo "make: $(MAGIC) not found on PATH" >&2; exit 1; }
	rm -rf build/mim_alone
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) tools/mim_alone.tcl </dev/null >build/mim_alone.log 2>&1
	@test -s build/mim_alone/table.txt || { tail -20 build/mim_alone.log >&2; echo "make: tools/mim_alone.tcl wrote no table" >&2; exit 1; }
	cat build/mim_alone/table.txt
