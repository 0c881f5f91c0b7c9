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
"$PYTHON" -m pip install --quiet --disable-pip-version-check -e .
