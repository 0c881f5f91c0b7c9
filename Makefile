# ==============================================================================
# Makefile  Set-up, main job and tests
# ==============================================================================

PYTHON ?= python3
CONFIG ?= config/sample.toml

.PHONY: setup run test signoff

setup:
	bash scripts/setup.sh

run: setup
	$(PYTHON) -m vexarc.cli run $(CONFIG)

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/sample.toml
