#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh: install or find what the flow calls
# ---------------------------------------------------------------------------
set -u

missing=0

# Debian packages, installed where absent
apt_packages=()
command -v stdbuf >/dev/null 2>&1 || apt_packages+=(coreutils)
command -v make >/dev/null 2>&1 || apt_packages+=(make)
if [ ${#apt_packages[@]} -gt 0 ]; then
    apt-get update -q && apt-get install -y -q "${apt_packages[@]}" || missing=1
fi

# tools of the machine, not from a registry
for tool in ngspice sta signoff cargo; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        missing=1
    fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "setup: no sky130A kit under PDK_ROOT=${PDK_ROOT:-}" >&2
    missing=1
fi

# matplotlib, for the plots only
if ! python3 -c 'import matplotlib' >/dev/null 2>&1; then
    python3 -m pip install -q matplotlib || missing=1
fi

# crates into the clone's own CARGO_HOME
cargo fetch --locked -q || missing=1
exit $missing
