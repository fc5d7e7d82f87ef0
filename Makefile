SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETDIR   := build/netlist
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))
VENV     := .venv
CONFIG   := signoff/sdadc.toml

# benches and tests run the project's venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist venv pytest signoff test modulator bench blocks crossings clean layout

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
$(NETDIR)/%.spice: cells/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETDIR) $<
	@test -s $@

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

pytest: venv layout
	$(VENV)/bin/python -m pytest -q tests

# Both configurations run at once and print their reports one after the other. The drawn integrator's
# own run is short, so it fits beside the modulator runs of the main one.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlist venv layout
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; \
	for config in $(CONFIGS); do wait -n || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	if [ $$status -ne 0 ]; then .ci/failures; fi; \
	exit $$status

# every test: unit tests, then the whole sign-off, then what stays open
test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# the main job: the modulator at tt in both modes, with its table
modulator:
	@$(MAKE) --no-print-directory bench BENCH=modulator CORNER=tt

# one bench at one corner: make bench BENCH=settle1 CORNER=tt
# The table is printed whenever the runs completed; the exit status is that of signoff sim.
BENCH  ?= settle1
CORNER ?= tt
BENCH_OUT = build/signoff/bench/$(BENCH)-$(CORNER)
bench: netlist venv layout
	@status=0; signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(BENCH_OUT) || status=$$?; \
	cat $(BENCH_OUT)/spec/table.md || exit 1; \
	exit $$status

# block benches that no locked row uses, at every corner
BLOCKS  := tgate comparator clkgen
CORNERS := tt ss_cold ss_hot ff_cold
blocks: netlist layout
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --out build/signoff/blocks/$$bench-$$corner \
	    | grep "^$$bench " || exit 1; \
	done; done

# every block's shortest bench at the crossings beyond the signed corners, outside CI
# The whole set runs even where a row misses, and every figure and verdict is printed at the end.
CROSSINGS      := crossings/crossings.toml
CROSS_BENCHES  := ota1 ota2 cmfb1 cmfb2 settle1 bias tgate comparator clkgen
CROSS_CORNERS  := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSS_LOGS     := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),build/crossings/$(bench)-$(corner).log))
crossings: netlist venv layout
	@rm -rf build/crossings
	@status=0; $(MAKE) --no-print-directory -k -j4 $(CROSS_LOGS) || status=$$?; \
	cat $(CROSS_LOGS); exit $$status

build/crossings/%.log:
	@mkdir -p $(@D)
	@status=0; signoff sim $(CROSSINGS) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) -j 2 \
	  --out build/signoff/crossings/$* > $@.part 2>&1 || status=$$?; mv $@.part $@; exit $$status

# datasheet plots from run folders: make plots RUN="/tmp/model-tt /tmp/settle-tt"
.PHONY: plots
plots: venv
	@test -n "$(RUN)" || { echo "plots: give RUN=<folder of a signoff sim or signoff run>"; exit 1; }
	$(VENV)/bin/python doc/plots.py --corner $(CORNER) $(RUN)

clean:
	rm -rf build

# the drawn first integrator, its extraction for simulation, and its picture for the docs
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout:
	@mkdir -p build/layout
	@rm -f build/layout/integ1.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || (tail -20 build/layout/magic.log; exit 1)
	@test -s build/layout/integ1.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1 \
	  || (tail -20 build/layout/extract.log; exit 1)
	@grep -q "^folded" build/layout/extract.log && test -s build/layout/integ1.pex.spice

layout-png: layout
	$(PYTHON_EXE) -c 'import klayout.lay as lay; \
	  view = lay.LayoutView(); view.load_layout("build/layout/integ1.gds"); \
	  view.load_layer_props("$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"); \
	  view.max_hier(); view.zoom_fit(); view.save_image("doc/integ1_layout.png", 700, 1000)'
