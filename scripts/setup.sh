#!/usr/bin/env bash
# ==============================================================================
# setup.sh  Install the tools and packages vexarc uses
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}

# ------------------------------------------------------------------------------
# System tools
# ------------------------------------------------------------------------------
# ngspice, OpenSTA and Yosys come with the machine image; Debian's packages
# stand in where one is missing.
missing=()
command -v ngspice >/dev/null || missing+=(ngspice)
command -v yosys   >/dev/null || missing+=(yosys)
command -v make    >/dev/null || missing+=(make)
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]} from Debian's packages"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi
for tool in ngspice sta yosys signoff; do
    command -v "$tool" >/dev/null || { echo "setup: error: $tool is not installed"; exit 1; }
done
ngspice -v | grep -q "ngspice-45" || { echo "setup: error: ngspice 45 is required"; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: error: ihp-sg13g2 is not under ${PDK_ROOT:-/opt/pdk}"; exit 1; }

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
# An externally managed interpreter refuses pip, so the packages go into the
# project's own environment in .venv.
interpreter=$(bash scripts/python)
if [ "$interpreter" = "$PWD/.venv/bin/python" ]; then
    if ! "$PYTHON" -m ensurepip --version >/dev/null 2>&1; then
        # Refuse removals, because apt-get takes out leftover packages of an
        # older python3 that conflict with python3-venv.
        echo "setup: installing python3-venv from Debian's packages"
        { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-remove python3-venv; } || true
        "$PYTHON" -m ensurepip --version >/dev/null 2>&1 || {
            echo "setup: error: $PYTHON cannot make a venv. Install its venv package (python3-venv on Debian)"; exit 1; }
    fi

    # Environment of another interpreter
    base='import sys; print(sys.base_prefix, sys.version)'
    if [ -x .venv/bin/python ] && [ "$(.venv/bin/python -c "$base")" != "$("$PYTHON" -c "$base")" ]; then
        echo "setup: .venv belongs to another interpreter, making it anew"
        rm -rf .venv
    fi

    if [ ! -x .venv/bin/python ]; then
        echo "setup: making .venv with $PYTHON, which is externally managed"
        "$PYTHON" -m venv .venv || { rm -rf .venv; echo "setup: error: $PYTHON -m venv .venv failed"; exit 1; }
    fi
fi

"$interpreter" -m pip install --quiet --disable-pip-version-check -e .
