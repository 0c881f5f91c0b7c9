# ==============================================================================
# Makefile  Set-up, main job and tests
# ==============================================================================

PYTHON ?= python3
CONFIG ?= config/sample.toml
export PYTHON

# Ask for the interpreter only as a recipe runs, because the set-up before it
# may make .venv.
INTERPRETER = "$$(bash scripts/python)"

.PHONY: setup run test signoff samples

setup:
	bash scripts/setup.sh

run: setup
	$(INTERPRETER) -m vexarc.cli run $(CONFIG)

test: setup
	$(INTERPRETER) -m pytest -q tests

signoff:
	signoff run signoff/sample.toml

# Committed Liberty samples, the released and the check library, regenerated from the CI sample
# at each of its three corners
SAMPLE_CORNERS = typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

samples: setup
	$(INTERPRETER) -m vexarc.cli run config/sample.toml
	mkdir -p liberty/checked
	for corner in $(SAMPLE_CORNERS); do \
	    cp build/lib/$$corner/vexarc_$$corner.lib liberty/ && \
	    cp build/checked/$$corner/vexarc_$$corner.lib liberty/checked/ || exit 1; \
	done
