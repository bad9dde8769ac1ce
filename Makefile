# LieTrimLdo build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist
LEAVES := ldo_pass ldo_ea ldo_bias ldo_hold ldo_divider ldo_trim_mux ldo_cout ldo_miller
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))
TCLSH ?= tclsh
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := ldo_ea ldo_bias ldo_pass ldo_divider ldo_trim_mux ldo_cout ldo_miller
GDS := $(addprefix build/gds/,$(addsuffix .gds,$(LAYOUTS)))
PNGS := $(addprefix doc/layout/,$(addsuffix .png,$(LAYOUTS)))

.PHONY: all netlists schematics gds layout layout-png model records sim test test-trim signoff clean curves curves-sim plotvenv \
	gate-caps iq-branches

all: netlists layout model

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

# Netlists of every leaf with MOS devices, fingers merged and the gate's
# overlap kept, which every simulation of them uses
# signoff extract refuses to run while the merged netlist that a configuration
# names is missing, so the variables are passed empty to have Magic's own
# netlist written first.
MERGED := $(addprefix build/extracted/,$(addsuffix _merged.spice,ldo_pass ldo_trim_mux ldo_ea ldo_bias))

build/extracted/ldo_ea_merged.spice build/extracted/ldo_bias_merged.spice: \
build/extracted/%_merged.spice: build/gds/%.gds $(NETLIST)/%.spice layout/merge_fingers.tcl layout/spice_number.tcl
	signoff extract -D ea_merged= -D bias_merged= signoff/$*.toml $*
	$(TCLSH) layout/merge_fingers.tcl build/extracted/$*.spice $@

build/extracted/%_merged.spice: build/gds/%.gds $(NETLIST)/%.spice layout/merge_fingers.tcl layout/spice_number.tcl
	signoff extract -D merged= signoff/$*.toml $*
	$(TCLSH) layout/merge_fingers.tcl build/extracted/$*.spice $@

# Netlist of ldo_divider with each resistor body's capacitors split onto the
# resistor's terminals, which every simulation of the macro uses. Magic's own
# records of the extraction, kept by signoff extract in its work folder, name
# each body's resistor.
DIVIDER_MAGIC := build/signoff/ldo_divider.extract.ldo_divider/cells/ldo_divider

build/extracted/ldo_divider_split.spice: build/gds/ldo_divider.gds $(NETLIST)/ldo_divider.spice layout/split_couplings.tcl layout/spice_number.tcl
	signoff extract signoff/ldo_divider.toml ldo_divider
	$(TCLSH) layout/split_couplings.tcl build/extracted/ldo_divider.spice $@ $(DIVIDER_MAGIC)/flat.ext $(DIVIDER_MAGIC)/flat.spice

# The drawn leaves alone. A planted layout fault is built with this target,
# because the extractions of the layout target run LVS and stop on the fault
# before signoff can judge it.
gds: $(GDS)

layout: $(GDS) $(MERGED) build/extracted/ldo_divider_split.spice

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

# Commit of the tree, marked -dirty when it has changes
TREE = $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo -dirty)

# Model records over frequency, load, corner and temperature, into runs/
RECORDS := build/records
records_tt := 3.3
records_slow := 2.7
records_fast := 3.6

$(RECORDS)/commit: model netlists layout
	mkdir -p $(RECORDS)
	echo "$(TREE)" > $@

$(RECORDS)/%/done: $(RECORDS)/commit
	rm -rf $(RECORDS)/$*
	signoff sim signoff/ldo.toml model --corner $* --at vdd=$(records_$*) --at iload=1e-4,1e-3,1e-2 \
		--at temp=-40,125 -j 3 --out $(RECORDS)/$*
	touch $@

records: $(RECORDS)/tt/done $(RECORDS)/slow/done $(RECORDS)/fast/done
	$(TCLSH) model/records.tcl runs/model_records.md "make records, commit $$(cat $(RECORDS)/commit)" \
		$(RECORDS)/tt $(RECORDS)/slow $(RECORDS)/fast

# The configuration names the drawn cells' GDS, so the layouts are built too
sim: netlists layout
	signoff sim signoff/ldo.toml startup --corner tt

# Datasheet curves
# The commit is read before the runs start, so the pictures name the tree
# that was simulated.
CURVES := build/curves
PLOTVENV := build/plotvenv
SIGNOFF_SIM := signoff sim signoff/ldo.toml
CURVE_RUNS := psrr_100u psrr_10m loop_100u loop_10m loadstep_slow loadstep_fast trimrange startup powercycle \
	model_100u model_10m
run_psrr_100u := psrr --corner tt --at iload=1e-4 --at temp=25
run_psrr_10m := psrr --corner tt --at iload=1e-2 --at temp=25
run_loop_100u := loop --corner tt --at iload=1e-4 --at temp=25 --at chost=0
run_loop_10m := loop --corner tt --at iload=1e-2 --at temp=25 --at chost=0
run_loadstep_slow := loadstep --corner slow --at temp=125 --at chost=0
run_loadstep_fast := loadstep --corner fast --at temp=125 --at chost=0
run_trimrange := trimrange --corner tt
run_startup := startup --corner tt
run_powercycle := powercycle --corner tt
run_model_100u := model --corner tt --at vdd=3.3 --at iload=1e-4 --at temp=25
run_model_10m := model --corner tt --at vdd=3.3 --at iload=1e-2 --at temp=25

$(PLOTVENV)/installed:
	python3 -m venv $(PLOTVENV)
	$(PLOTVENV)/bin/pip install -q matplotlib
	touch $@

plotvenv: $(PLOTVENV)/installed

$(CURVES)/commit: netlists layout model
	rm -rf $(CURVES)
	mkdir -p $(CURVES)
	echo "$(TREE)" > $@

# One core for each run, so make -j 3 stays within three cores
# signoff sim exits non-zero when a row is missed (loadstep_peak at fast), so
# its status is only reported, and the plotting script refuses missing data.
$(CURVES)/%/command: $(CURVES)/commit
	@echo "curves: $(SIGNOFF_SIM) $(run_$*)"
	@$(SIGNOFF_SIM) $(run_$*) --out $(CURVES)/$* -j 1 > $(CURVES)/$*.log 2>&1 \
		|| echo "curves: $* ended with status $$?, see $(CURVES)/$*.log"
	echo "$(SIGNOFF_SIM) $(run_$*)" > $@

curves-sim: $(addprefix $(CURVES)/,$(addsuffix /command,$(CURVE_RUNS)))

curves: curves-sim plotvenv
	$(PLOTVENV)/bin/python doc/curves.py $(CURVES) doc/curves

# Hand-run testbenches on the netlists as built
# signoff runs no deck that no row uses, so one testbench of each
# configuration is run for its header and cells, and benches/handrun.tcl runs
# the deck behind them with the same models and start-up file.
HAND := build/hand

gate-caps: netlists layout
	rm -rf $(HAND)/pass $(HAND)/gate_caps
	signoff sim signoff/ldo_pass.toml dropout --corner tt --at temp=25 --at vdd=3.3 --out $(HAND)/pass -j 1
	$(TCLSH) benches/handrun.tcl $(HAND)/pass/spec/dropout/tt_temp_25.0_vdd_3.3 benches/gate_caps.sp $(HAND)/gate_caps

iq-branches: netlists layout
	rm -rf $(HAND)/iq $(HAND)/iq_branches
	signoff sim signoff/ldo.toml iq --corner tt --out $(HAND)/iq -j 1
	$(TCLSH) benches/iq_branches.tcl $(HAND)/iq/spec/iq/tt $(HAND)/iq_branches

test-trim:
	$(TCLSH) tests/all.tcl

test:
	bash tests/run.sh

clean:
	rm -rf build
