# Nilpace: benches, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/nilpace.toml

.PHONY: setup lock check test signoff pending ring detector buffer divider divider_ring first_edge band-plan

setup:
	$(PYTHON) -m pip install -r requirements.txt

# typical-corner transistor lock run, figures printed
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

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
ring detector buffer divider divider_ring first_edge:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# recorded run outside CI: band plan with wire loads doubled
band-plan:
	$(SIGNOFF) sim $(CONFIG) ring --corner tt --at wire=2 --samples 0
