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

.PHONY: all netlist venv pytest signoff test modulator bench blocks clean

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

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: netlist venv
	signoff run $(CONFIG)

# every test: unit tests, then the whole sign-off, then what stays open
test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# the main job: the modulator at tt in both modes, with its table
modulator: netlist venv
	signoff sim $(CONFIG) modulator --corner tt
	@cat build/signoff/sdadc.sim.modulator/spec/table.md

# one bench at one corner: make bench BENCH=settle1 CORNER=tt
BENCH  ?= settle1
CORNER ?= tt
bench: netlist venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches that no locked row uses, at every corner
BLOCKS  := tgate comparator clkgen
CORNERS := tt ss_cold ss_hot ff_cold
blocks: netlist
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --out build/signoff/blocks/$$bench-$$corner \
	    | grep "^$$bench " || exit 1; \
	done; done

clean:
	rm -rf build
