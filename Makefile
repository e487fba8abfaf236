CONFIG ?= signoff/pump.toml
CORNER ?= tt
SEL ?= 1
ILOAD ?= 200e-6
SIM = signoff sim $(CONFIG)

.PHONY: all test signoff divider function regulate trip pump_core comparator ring phase blocks clean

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

clean:
	rm -rf build
