#!/usr/bin/env bash
# ==============================================================================
# check-setup.sh  Set up a fresh clone with the system python3
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
started=$(date +%s)
work=$(mktemp -d)
clone=$work/vexarc

fail() {
    echo "check-setup: error: $1 failed (clone kept in $clone)"
    exit 1
}

# Clean environment
# Hand the steps only the system's paths, so that python3 is /usr/bin/python3
# and not the interpreter of whoever runs this.
clean() {
    env -i HOME="$work/home" PATH=/usr/local/bin:/usr/bin:/bin TMPDIR=/tmp \
        PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 "$@"
}
mkdir -p "$work/home"

# Clone of HEAD
echo "=== clone of $(git rev-parse --short HEAD)"
git clone --quiet --no-checkout . "$clone" || fail "git clone"
git -C "$clone" checkout --quiet --detach "$(git rev-parse HEAD)" || fail "git checkout"
cd "$clone"

# Externally managed python3
echo "=== python3 of the clean environment"
clean bash -c 'command -v python3 && python3 --version' || fail "python3"
if [ "$(clean bash scripts/python)" != "$clone/.venv/bin/python" ]; then
    echo "check-setup: error: the system's python3 is not externally managed, so this check proves nothing"
    exit 1
fi

# Set-up
echo "=== make setup"
clean make --no-print-directory setup || fail "make setup"
[ -x .venv/bin/python ] || fail "the .venv of make setup"
[ "$(clean bash scripts/python)" = "$clone/.venv/bin/python" ] || fail "scripts/python"

# Command and tests
echo "=== vexarc --help"
clean "$(clean bash scripts/python)" -m vexarc.cli --help >/dev/null || fail "vexarc --help"
echo "=== make test"
clean make --no-print-directory test || fail "make test"

cd /
rm -rf "$work"
awk -v seconds="$(( $(date +%s) - started ))" \
    'BEGIN { printf "check-setup: pass, %.1f min\n", seconds / 60 }'
