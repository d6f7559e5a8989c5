PYTHON ?= python3
PIP = $(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q
SCENARIO ?= scenarios/ci.toml

.PHONY: setup run check unit zero signoff

setup:
	$(PIP) -e '.[test]'

run: setup
	fuage run $(SCENARIO)

unit:
	$(PYTHON) -m pytest -q

zero:
	fuage check zero

signoff:
	signoff run signoff/fuage.toml

check: setup
	$(MAKE) unit
	fuage run scenarios/ci.toml
	$(MAKE) zero
	$(MAKE) signoff
