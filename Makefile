CONFIG ?= signoff/pump.toml
CORNER ?= tt
SEL ?= 1
ILOAD ?= 200e-6
SLOPE ?= 5e6
SIM = signoff sim $(CONFIG)

.PHONY: all test signoff divider function regulate enable trip ramp pump_core comparator ring phase blocks layout extraction rules crossings model records curves clean

all: test signoff

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# generated netlist
divider: circuits/divider.spice

circuits/divider.spice: circuits/divider.py
	python3 circuits/divider.py

# whole-circuit benches at one corner
function: circuits/divider.spice build/extracted/pump_core_merged.spice
	$(SIM) function --corner $(CORNER) --at sel=$(SEL) --out build/make/function

regulate: circuits/divider.spice build/extracted/pump_core_merged.spice
	$(SIM) regulate --corner $(CORNER) --at sel=$(SEL) --at iload=$(ILOAD) --out build/make/regulate

enable: circuits/divider.spice build/extracted/pump_core_merged.spice
	$(SIM) enable --corner $(CORNER) --at sel=$(SEL) --at iload=$(ILOAD) --out build/make/enable

trip: circuits/divider.spice
	$(SIM) trip --corner $(CORNER) --at sel=$(SEL) --out build/make/trip

# divider tap on a start-up ramp of SLOPE V/s
ramp: circuits/divider.spice
	$(SIM) divider --corner $(CORNER) --at sel=$(SEL) --at slope=$(SLOPE) --out build/make/ramp

# block benches at one corner
pump_core:
	$(SIM) pump_core --corner $(CORNER) --at sel=$(SEL) --out build/make/pump_core

comparator:
	$(SIM) comparator --corner $(CORNER) --out build/make/comparator

ring:
	$(SIM) ring --corner $(CORNER) --out build/make/ring

phase:
	$(SIM) phase --corner $(CORNER) --out build/make/phase

# every block bench at the three corners, both ranges where the bench has them
blocks:
	for corner in tt ss_cold ff_hot; do \
	  for sel in 0 1; do $(MAKE) --no-print-directory pump_core CORNER=$$corner SEL=$$sel || exit 1; done; \
	  for bench in comparator ring phase; do $(MAKE) --no-print-directory $$bench CORNER=$$corner || exit 1; done; \
	done

# drawn pump core
layout: build/gds/pump_core.gds

build/gds/pump_core.gds: layout/pump_core.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout OUT=$@ klayout -zz -r layout/pump_core.py

# Magic's extraction of the drawn core, with each transistor's fingers joined, which every configuration simulates
extraction: build/extracted/pump_core_merged.spice

build/extracted/pump_core_merged.spice: build/gds/pump_core.gds layout/fingers.py circuits/pump_core.spice
	mkdir -p build/extract
	grep -v '^extracted = ' signoff/pump_core.toml > build/extract/pump_core.toml
	signoff extract build/extract/pump_core.toml pump_core
	python3 layout/fingers.py build/extracted/pump_core.spice $@

# picture of the drawn pump core for the documents
doc/plots/pump_core_layout.png: build/gds/pump_core.gds layout/plot.py
	python3 layout/plot.py build/gds/pump_core.gds $@

# LU.b and wide-line spacing on the drawn pump core, and its wells against core_wells
rules: build/gds/pump_core.gds
	python3 layout/rules.py build/gds/pump_core.gds pump_core circuits/core_wells.spice

# block benches at the crossings of the corners, outside CI; results in doc/crossings.rst
crossings:
	signoff run signoff/crossings/crossings.toml

# real-number model for ngspice's d_cosim
# vlnggen takes the first verilator_shim.cpp on ngspice's source path, which starts at the working folder, so the rule
# puts there a copy of ngspice's shim that keeps its Verilator context: the installed one frees the context as soon as
# it has built the model, after which $fopen frees memory twice and $fatal waits on a freed mutex.
# vlnggen ends with status 0 even when Verilator fails, so the rule removes the old library first and checks for the
# new one.
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)

model: build/model/wlpump.so

build/model/wlpump.so: model/wlpump.sv
	rm -rf build/model/wlpump.so build/model/wlpump_obj_dir build/model/src
	mkdir -p build/model
	cp -r $(NGSPICE_SCRIPTS)/src build/model/src
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp{new VerilatedContext};/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > build/model/src/verilator_shim.cpp
	grep -q 'new Vlng{contextp}' build/model/src/verilator_shim.cpp
	cp model/wlpump.sv build/model/wlpump.v
	cd build/model && ngspice vlnggen -- --timing wlpump.v
	test -f $@

# mean VBOOT and efficiency against load current at tt, for the datasheet's curve
CURRENTS = 0 5e-05 0.0001 0.00015 0.0002
curves: circuits/divider.spice build/extracted/pump_core_merged.spice
	for sel in 0 1; do for current in $(CURRENTS); do \
	  $(SIM) regulate --corner tt --at sel=$$sel --at iload=$$current --out build/curves/sel$${sel}_iload$$current & \
	done; done; wait

# long load profiles of the model at the three corners in both ranges, outside CI, with the parameters that the model
# bench fitted in the last sign-off run (build/signoff/pump); they rewrite doc/records.rst and the record plots
records: build/model/wlpump.so
	python3 records/run.py

clean:
	rm -rf build
