#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# pending_guard.sh: no accuracy check on the pending list
# ---------------------------------------------------------------------------
# The timed paths and the own checks never stand on the list. Of the arcs
# items of signoff, only the rough energy, leakage and capacitance
# comparisons may stand on it, and only as a row on signoff itself ('tool:').
set -u

pending=${1:-signoff/pending}
if [ ! -f "$pending" ]; then
    echo "pending: $pending is missing"
    exit 1
fi
rough='^\s*alcurve:arcs:[^ ]*/(energy|leakage|capacitance)/[^ ]*\s+tool: '
if grep -E '^\s*(alcurve:(reference|arcs)|check:|release3:timed-paths)' "$pending" | grep -v -E "$rough"; then
    echo "pending: an accuracy check stands on the list"
    exit 1
fi
