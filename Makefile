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
samples: setup
	$(INTERPRETER) -m vexarc.cli run config/sample.toml
	cp build/lib/typ_1p20V_25C/vexarc_typ_1p20V_25C.lib liberty/
	mkdir -p liberty/checked
	cp build/checked/typ_1p20V_25C/vexarc_typ_1p20V_25C.lib liberty/checked/
