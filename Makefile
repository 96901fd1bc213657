# Nilpace: benches, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/nilpace.toml

.PHONY: setup lock lock-transistor check test signoff pending ring detector buffer divider divider_ring first_edge pulse logic model drift headroom powerdown layout extract layout-plot

setup:
	$(PYTHON) -m pip install -r requirements.txt

# loop bench at typical: settling run and ten cycles on transistors, figures printed
lock: extract
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

# recorded run outside CI: the whole transistor lock run at typical, some hours of CPU
lock-transistor: extract
	NILPACE_LOOP=whole $(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: extract
	$(SIGNOFF) run signoff/ring.toml
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the pending list is printed whatever the verdict; the drawn ring is judged
# alone first, then the whole PLL with the ring extracted
check: test extract
	$(SIGNOFF) run signoff/ring.toml; ring=$$?; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	[ $$ring -eq 0 ] && [ $$status -eq 0 ]

# single benches at the typical corner while designing
ring detector buffer divider divider_ring first_edge pulse model: extract
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# logic bench: the logic in Icarus around the model's typical fit
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# recorded run outside CI: ring frequency per 10 ns window for 1.5 us after start,
# 60 to 95 CPU minutes a corner (make drift DRIFT_CORNER=slow)
DRIFT_CORNER ?= tt
drift: extract
	$(SIGNOFF) sim $(CONFIG) drift --corner $(DRIFT_CORNER) --samples 0

# recorded run outside CI: tail headroom at the cold low-supply crossing
headroom: extract
	$(SIGNOFF) sim $(CONFIG) headroom --corner slow --at temp=-40 --samples 0

# recorded run outside CI: both supply orders with pd asserted, then pd released
# (make powerdown POWERDOWN_CORNER=fast)
POWERDOWN_CORNER ?= tt
powerdown: extract
	$(SIGNOFF) sim $(CONFIG) powerdown --corner $(POWERDOWN_CORNER) --samples 0

# drawn ring from the kit's PCells (build/ is not kept)
PYTHON_EXE ?= /opt/eda/bin/python3
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ring.py build/layout/ring.gds

# Magic's extraction with its parallel fingers joined, which the benches simulate
extract: layout
	$(SIGNOFF) extract -D extracted_netlist= signoff/ring.toml ring
	$(PYTHON) -m nilpace.merge_fingers build/extracted/ring.spice build/layout/ring_merged.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/ring.gds doc/plots/ring_layout.png
