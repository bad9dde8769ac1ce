# LieTrimLdo build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist
LEAVES := ldo_pass ldo_ea ldo_bias ldo_hold ldo_divider ldo_trim_mux ldo_cout
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))
TCLSH ?= tclsh
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := ldo_ea ldo_bias
GDS := $(addprefix build/gds/,$(addsuffix .gds,$(LAYOUTS)))
PNGS := $(addprefix doc/layout/,$(addsuffix .png,$(LAYOUTS)))

.PHONY: all netlists schematics layout layout-png model sim test test-trim signoff clean

all: netlists model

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

# Layouts from Magic scripts, run in build/gds
# A script that stops writes no GDS. Magic writes rppd without EXTBlock, so
# extblock.py adds it over every resistor body.
build/gds/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && GDS=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null
	@test -s $@ || { echo "magic wrote no GDS for $*"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

layout: $(GDS)

# Pictures of the layouts, committed under doc/layout
doc/layout/%.png: build/gds/%.gds layout/png.py
	@mkdir -p doc/layout
	$(PYTHON_EXE) layout/png.py $< $@

layout-png: $(PNGS)

# Behavioural model, compiled by OpenVAF
build/model/ldo.osdi: model/ldo.va
	@mkdir -p build/model
	openvaf $< -o $@

model: build/model/ldo.osdi

sim: netlists
	signoff sim signoff/ldo.toml startup --corner tt

test-trim:
	$(TCLSH) tests/all.tcl

test:
	bash tests/run.sh

clean:
	rm -rf build
