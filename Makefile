CONFIG ?= signoff/pump.toml
CORNER ?= tt
SEL ?= 1
ILOAD ?= 200e-6
SLOPE ?= 5e6
SIM = signoff sim $(CONFIG)

.PHONY: all test signoff divider function regulate trip ramp pump_core comparator ring phase blocks layout rules core-without-boxes crossings clean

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
function: circuits/divider.spice
	$(SIM) function --corner $(CORNER) --at sel=$(SEL) --out build/make/function

regulate: circuits/divider.spice
	$(SIM) regulate --corner $(CORNER) --at sel=$(SEL) --at iload=$(ILOAD) --out build/make/regulate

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

# picture of the drawn pump core for the documents
doc/plots/pump_core_layout.png: build/gds/pump_core.gds layout/plot.py
	python3 layout/plot.py build/gds/pump_core.gds $@

# LU.b and wide-line spacing on the drawn pump core
rules: build/gds/pump_core.gds
	python3 layout/rules.py build/gds/pump_core.gds pump_core

# the drawn core against its schematic less the isolation boxes, which the sign-off LVS cannot read,
# and less the wire loads that stand in for its extraction in the whole-circuit benches
core-without-boxes: build/gds/pump_core.gds
	mkdir -p build/noboxes
	grep -v -e ' isolbox ' -e ' cparasitic ' circuits/pump_core.spice > build/noboxes/pump_core.spice
	sed -e 's#^include = .*#&\nname = "pump_core_noboxes"#' -e 's#circuits/pump_core.spice#build/noboxes/pump_core.spice#' signoff/pump_core.toml > build/noboxes/pump_core.toml
	signoff run build/noboxes/pump_core.toml

# block benches at the crossings of the corners, outside CI; results in doc/crossings.rst
crossings:
	signoff run signoff/crossings/crossings.toml

clean:
	rm -rf build
