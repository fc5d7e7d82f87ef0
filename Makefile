PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETDIR   := build/netlist
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
$(NETDIR)/%.spice: cells/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETDIR) $<
	@test -s $@

clean:
	rm -rf build
