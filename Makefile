CONFIG := signoff/atisar.toml
PYTHON_EXE ?= python3
CORNER ?= ss_1v14_m40
LEAVES := bias ota tgate dac_switch comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := ron hold_leak openloop stability noise startup bias comparator settling conversion

.PHONY: all netlists cosim typ corners mc test layout rules drc lvs pex crossings loop_table comparator_records comparator_crossings model sndr linearity spectrum logic flow datasheet clean

all: netlists spice/cdac.spice cosim build/driver_core.spice layout build/merged/driver_core.spice \
	build/merged/comparator.spice

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.tcl
	tclsh xschem/netlist.tcl build/xschem $*

spice/cdac.spice: spice/cdac.tcl
	tclsh spice/cdac.tcl > $@

cosim: build/cosim/sar_control.so

# vlnggen names the library after its first .v source and exits 0 when
# Verilator fails, so the wrapper goes in through a .v link and the library
# is looked for afterwards
build/cosim/sar_control.so: rtl/sar_control.sv rtl/sar_cosim.sv
	rm -rf build/cosim/sar_control.so build/cosim/sar_control_obj_dir
	mkdir -p build/cosim
	ln -sf ../../rtl/sar_cosim.sv build/cosim/sar_control.v
	cd build/cosim && ngspice vlnggen -- -Wall -Wno-DECLFILENAME --top-module sar_cosim \
		sar_control.v ../../rtl/sar_control.sv < /dev/null
	test -f $@

typ: all
	signoff sim $(CONFIG) conversion --corner tt_1v20_27

corners: all
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

mc: all
	signoff sim $(CONFIG) openloop --corner tt_1v20_27 --samples 30
	signoff sim $(CONFIG) settling --corner tt_1v20_27 --samples 30
	signoff sim benches/crossings.toml offset --corner tt_1v20_27 --samples 30 --out build/mc/offset
	tclsh benches/mc_worst.tcl build/mc/offset offset tt_1v20_27 offset_mv 30

# the comparator's turn, decision time and kick at the three corners
RECORD_FIGURES := offset_mv,offset_bracket_uv,turn_after_low_uv,turn_after_high_uv,hysteresis_uv,decision_1lsb_ns,decision_0p1lsb_ns,kick_peak_mv,kick_residual_uv
comparator_records: all
	tclsh benches/crossings.tcl --figures $(RECORD_FIGURES) doc/comparator_records.rst \
		$(foreach corner,tt_1v20_27 ss_1v14_m40 ff_1v26_85,offset:$(corner) decision:$(corner))

# each block's shortest bench at every crossing of the specification's supply and temperature
# ranges with each process and passives corner, on the extracted core
PROCESS_CORNERS := tt_1v20_27 ss_1v14_m40 ff_1v26_85 ff_wcs_1v20_27 ss_bcs_1v20_27
RANGE_POINTS := 85:1.14 85:1.26 -40:1.14 -40:1.26
SHORT_BENCHES := settling stability openloop noise bias ron hold_leak comparator
JOBS ?= 3
crossings: all
	tclsh benches/crossings.tcl --jobs $(JOBS) doc/crossings.rst \
		$(foreach bench,$(SHORT_BENCHES),$(foreach corner,$(PROCESS_CORNERS),$(RANGE_POINTS:%=$(bench):$(corner):%)))

# the extracted comparator's noise and plate offset at every crossing of the ranges
CROSSING_FIGURES := t_int_ns,decision_ns,drain_ff,pair_noise_mv,reset_noise_mv,noise_mv,offset_mv
comparator_crossings: all
	tclsh benches/crossings.tcl --jobs $(JOBS) --figures $(CROSSING_FIGURES) doc/comparator_crossings.rst \
		$(foreach corner,$(PROCESS_CORNERS),$(foreach point,$(RANGE_POINTS),comparator:$(corner):$(point) offset:$(corner):$(point)))

loop_table: all
	tclsh benches/crossings.tcl --schematic doc/loop_table.rst \
		loop_table:tt_1v20_27 loop_table:ss_1v14_m40 loop_table:ff_1v26_85

test:
	tclsh tests/all.tcl

LAYOUTS := driver_core comparator

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/cells.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/$*.tcl < /dev/null
	test -f $@

# the core's schematic for LVS and sign-off: the leaves and the levels above them
build/driver_core.spice: build/xschem/bias.spice build/xschem/ota.spice spice/driver_core.spice
	{ echo "* driver_core, from the leaf netlists and spice/driver_core.spice"; cat $^; } > $@

# Magic's extraction with each transistor's fingers merged, which the channel's benches simulate
build/merged/driver_core.spice: build/layout/driver_core.gds build/driver_core.spice layout/merge_fingers.py
	signoff extract signoff/driver_core.toml driver_core
	mkdir -p build/merged
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/driver_core.spice > $@.tmp
	mv $@.tmp $@

# the comparator is small enough to simulate finger by finger; the merged copy is for the channel
build/merged/comparator.spice: build/layout/comparator.gds build/xschem/comparator.spice layout/merge_fingers.py
	signoff extract signoff/comparator.toml comparator
	mkdir -p build/merged
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/comparator.spice > $@.tmp
	mv $@.tmp $@

doc/%_layout.png: build/layout/%.gds layout/png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/png.py

# the project's own measurement of LU.b and the wide-metal spacing, which fails on a missed rule
rules: layout
	for cell in $(LAYOUTS); do \
		$(PYTHON_EXE) layout/rules.py build/layout/$$cell.gds $$cell > build/layout/rules_$$cell.txt || exit 1; \
		echo "$$cell:"; cat build/layout/rules_$$cell.txt; \
		awk '/^lu_b_worst_um / {lu = $$3} /^wide_space_margin_um / {margin = $$3} \
			END {if (lu == "" || margin == "" || lu > 20 || margin < 0) exit 1}' build/layout/rules_$$cell.txt || exit 1; \
	done

drc: layout
	signoff run signoff/driver_core.toml --only drc
	signoff run signoff/comparator.toml --only drc

lvs: layout build/driver_core.spice build/xschem/comparator.spice
	signoff run signoff/driver_core.toml --only lvs
	signoff run signoff/comparator.toml --only lvs

pex: layout build/driver_core.spice build/xschem/comparator.spice
	signoff run signoff/driver_core.toml --only pex
	signoff run signoff/comparator.toml --only pex

# the model bench at one corner: block decks, the model and the transistor channel
model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# SNDR on the model with the slow corner's parameters
MODEL_SLOW := build/model/ss_1v14_m40/spec/model/ss_1v14_m40
sndr: all
	signoff sim $(CONFIG) model --corner ss_1v14_m40 --out build/model/ss_1v14_m40
	grep '^sndr_db = ' $(MODEL_SLOW)/command.log

$(MODEL_SLOW)/parameters.txt:
	$(MAKE) sndr

# records too long for CI, on the model with the slow corner's parameters, from the last sign-off
# run where there is one
PARAMETERS := $(firstword $(wildcard build/signoff/atisar/spec/model/ss_1v14_m40/parameters.txt) \
	$(MODEL_SLOW)/parameters.txt)
linearity: $(PARAMETERS)
	tclsh model/records.tcl linearity $< build/model/linearity ss_1v14_m40

spectrum: $(PARAMETERS)
	tclsh model/records.tcl spectrum $< build/model/spectrum ss_1v14_m40

logic:
	tclsh benches/logic.tcl

flow:
	tclsh flow/flow.tcl

# from the last sign-off runs, which are made first on a fresh machine
build/signoff/atisar/spec/values.csv:
	$(MAKE) all
	signoff run signoff/atisar.toml || test -s $@

build/signoff/driver_core/spec/values.csv:
	$(MAKE) all
	signoff run signoff/driver_core.toml || test -s $@

build/signoff/comparator/spec/values.csv:
	$(MAKE) all
	signoff run signoff/comparator.toml || test -s $@

datasheet: build/signoff/atisar/spec/values.csv build/signoff/driver_core/spec/values.csv \
		build/signoff/comparator/spec/values.csv doc/driver_core_layout.png doc/comparator_layout.png
	test -s build/model/linearity/codes.txt || $(MAKE) linearity
	test -s build/model/spectrum/spectrum.txt || $(MAKE) spectrum
	tclsh doc/datasheet.tcl

clean:
	rm -rf build
