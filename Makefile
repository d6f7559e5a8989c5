PYTHON ?= python3
PIP = $(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q
SCENARIO ?= scenarios/ci.toml
SIGNOFF = signoff/fuage.toml signoff/fuage_aged.toml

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

# both configurations run whole, and each must end SIGNOFF PASS
signoff:
	@mkdir -p build/signoff; status=0; for configuration in $(SIGNOFF); do \
	  out=build/signoff/$$(basename $$configuration .toml).out; \
	  signoff run $$configuration 2>&1 | tee $$out; \
	  tail -n 1 $$out | grep -q '^SIGNOFF PASS' || { echo "make signoff: $$configuration did not end SIGNOFF PASS"; status=1; }; \
	done; exit $$status

# reads signoff's report of the libraries it has just judged, so it runs after signoff
report:
	fuage report ci

check: setup
	$(MAKE) unit
	fuage run scenarios/ci.toml
	$(MAKE) checks
	$(MAKE) signoff
	$(MAKE) report
