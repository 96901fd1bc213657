# Nilpace: benches, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/nilpace.toml

.PHONY: setup lock lock-transistor check test signoff pending ring detector buffer divider divider_ring first_edge pulse logic model band-plan drift headroom

setup:
	$(PYTHON) -m pip install -r requirements.txt

# loop bench at typical: settling run and ten cycles on transistors, figures printed
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

# recorded run outside CI: the whole transistor lock run at typical, some hours of CPU
lock-transistor:
	NILPACE_LOOP=whole $(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the pending list is printed whatever the verdict
check: test
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# single benches at the typical corner while designing
ring detector buffer divider divider_ring first_edge pulse model:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# logic bench: the logic in Icarus around the model's typical fit
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# recorded run outside CI: band plan with wire loads doubled
band-plan:
	$(SIGNOFF) sim $(CONFIG) ring --corner tt --at wire=2 --samples 0

# recorded run outside CI: ring frequency per 10 ns window for 1.5 us after start,
# 60 to 95 CPU minutes a corner (make drift DRIFT_CORNER=slow)
DRIFT_CORNER ?= tt
drift:
	$(SIGNOFF) sim $(CONFIG) drift --corner $(DRIFT_CORNER) --samples 0

# recorded run outside CI: tail headroom at the cold low-supply crossing
headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --corner slow --at temp=-40 --samples 0
