PYTHON ?= python3
PIP = $(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q
SCENARIO ?= scenarios/ci.toml

CHECKS = zero aged vt drift duty device kdc constraint heldout derate

.PHONY: setup run check unit checks signoff report

setup:
	$(PIP) -e '.[test]'

run: setup
	fuage run $(SCENARIO)

unit:
	$(PYTHON) -m pytest -q

checks:
	@status=0; for name in $(CHECKS); do fuage check $$name || status=1; done; exit $$status

signoff:
	signoff run signoff/fuage.toml

# reads signoff's report of the libraries it has just judged, so it runs after signoff
report:
	fuage report ci

check: setup
	$(MAKE) unit
	fuage run scenarios/ci.toml
	$(MAKE) checks
	$(MAKE) signoff
	$(MAKE) report
