# LieTrimLdo build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist
LEAVES := ldo_pass ldo_ea ldo_bias ldo_hold ldo_divider ldo_trim_mux ldo_cout
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))
TCLSH ?= tclsh

.PHONY: all netlists schematics sim test test-trim signoff clean

all: netlists

# Generated schematics
xschem/ldo_divider.sch: xschem/ldo_divider.tcl
	$(TCLSH) $< > $@.tmp && mv $@.tmp $@

xschem/ldo_trim_mux.sch: xschem/ldo_trim_mux.tcl
	$(TCLSH) $< > $@.tmp && mv $@.tmp $@

xschem/ldo_cout.sch: xschem/ldo_cout.tcl
	$(TCLSH) $< > $@.tmp && mv $@.tmp $@

schematics: xschem/ldo_divider.sch xschem/ldo_trim_mux.sch xschem/ldo_cout.sch

# Netlists from xschem
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(NETLIST)) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

netlists: $(NETLISTS)

sim: netlists
	signoff sim signoff/ldo.toml startup --corner tt

test-trim:
	$(TCLSH) tests/all.tcl

test:
	bash tests/run.sh

clean:
	rm -rf build
