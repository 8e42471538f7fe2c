#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh: install or find what the flow calls
# ---------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

# as the Makefile sets them, for a run of this script alone
export RUSTUP_HOME="${RUSTUP_HOME:-/root/.rustup}"
export CARGO_HOME="${CARGO_HOME:-$PWD/.cargo-home}"
export PATH="/root/.cargo/bin:$PATH"

missing=0

# the plots' interpreter: a virtual environment in the clone
venv=.venv
python=$venv/bin/python

# Debian packages, installed where absent
apt_packages=()
command -v stdbuf >/dev/null 2>&1 || apt_packages+=(coreutils)
command -v make >/dev/null 2>&1 || apt_packages+=(make)
command -v patch >/dev/null 2>&1 || apt_packages+=(patch)
# Debian's python3 makes a virtual environment only with ensurepip, from python3-venv
if ! "$python" -c '' >/dev/null 2>&1 && ! python3 -c 'import ensurepip' >/dev/null 2>&1; then
    apt_packages+=(python3-venv)
fi
if [ ${#apt_packages[@]} -gt 0 ]; then
    apt-get update -q && apt-get install -y -q "${apt_packages[@]}" || missing=1
fi

# tools of the machine, not from a registry
for tool in ngspice magic sta yosys yosys-abc iverilog vvp signoff cargo; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        missing=1
    fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "setup: no sky130A kit under PDK_ROOT=${PDK_ROOT:-}" >&2
    missing=1
fi

# matplotlib, for the plots only, into the clone's virtual environment
if ! "$python" -c 'import matplotlib' >/dev/null 2>&1; then
    # a virtual environment whose interpreter no longer runs is made anew
    if ! "$python" -c '' >/dev/null 2>&1; then
        python3 -m venv --clear "$venv" || missing=1
    fi
    "$python" -m pip install -q --disable-pip-version-check matplotlib || missing=1
    if ! "$python" -c 'import matplotlib' >/dev/null 2>&1; then
        echo "setup: matplotlib is not in $venv" >&2
        missing=1
    fi
fi

# crates into the clone's own CARGO_HOME
cargo fetch --locked -q || missing=1
exit $missing
