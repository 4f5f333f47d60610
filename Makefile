CONFIG := signoff/atisar.toml
CORNER ?= ss_1v14_m40
LEAVES := bias ota tgate dac_switch comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := ron hold_leak openloop stability noise startup comparator settling conversion

.PHONY: all netlists cosim typ corners mc test layout drc lvs pex model sndr datasheet clean

all: netlists spice/cdac.spice cosim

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

test:
	tclsh tests/all.tcl

layout drc lvs pex:
	@echo "make $@: the driver core is not drawn yet" >&2; exit 1

model sndr:
	@echo "make $@: the behavioural model is not built yet" >&2; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet" >&2; exit 1

clean:
	rm -rf build
