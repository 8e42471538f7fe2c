#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# check.sh: the test steps of make check
# ---------------------------------------------------------------------------
set -u

corner=$1
jobs=$2
cells=$3
alcurve=target/release/alcurve
python=.venv/bin/python
mkdir -p build/check
: > build/check/steps.txt

# one step: its name, then the command; the status is kept and the run goes on
step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== $name: $*"
    "$@"
    local status=$?
    local seconds=$((SECONDS - start))
    if [ $status -eq 0 ]; then
        echo "=== $name: passed in ${seconds} s"
        echo "$name passed ${seconds}" >> build/check/steps.txt
    else
        echo "=== $name: FAILED (exit $status) in ${seconds} s"
        echo "$name failed ${seconds}" >> build/check/steps.txt
    fi
}

# a step whose output goes to build/check/NAME.out, for two steps side by side
step_quiet() {
    local name=$1
    shift
    step "$name" "$@" > "build/check/$name.out" 2>&1
}

# Two steps of one core each run side by side on the two cores; their
# output is printed after both end.
side_by_side() {
    local first=$1 second=$2
    wait
    cat "build/check/$first.out" "build/check/$second.out"
}

commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)

cell_args=()
for cell in $cells; do
    cell_args+=(--cell "$cell")
done

# The release binary, then the fault profile's binary and test binaries: the
# cargo-test step only runs them, and signoff's fault copies rebuild from them.
# --keep-going still writes alcurve when a test does not compile.
step build        cargo build --release --locked --bins
step build-fault  cargo build --profile fault --locked --keep-going --bins --tests
step rc           "$alcurve" rc --corner "$corner"
step extract      "$alcurve" extract "${cell_args[@]}"
step sim          "$alcurve" sim --corner "$corner" --jobs "$jobs" "${cell_args[@]}"
step direct       "$alcurve" direct --corner "$corner" --jobs "$jobs" "${cell_args[@]}"
step lib          "$alcurve" lib --corner "$corner"
step verilog      "$alcurve" verilog --corner "$corner"
step counter      bash scripts/counter.sh all "build/lib/$corner/alcurve_$corner.lib" build/counter
step sdf          "$alcurve" sdf --corner "$corner"
step check-sta    "$alcurve" check sta --corner "$corner"
step check-icarus "$alcurve" check icarus --corner "$corner"
step_quiet check-paths "$alcurve" check paths --corner "$corner" &
step_quiet check-power "$alcurve" check power --corner "$corner" &
side_by_side check-paths check-power
step check-energy "$alcurve" check energy --corner "$corner" --jobs "$jobs" "${cell_args[@]}"
step datasheet    "$alcurve" datasheet --corner "$corner" --run "make check of commit $commit"
step check-ecsm   "$alcurve" check ecsm --corner "$corner" "${cell_args[@]}"
step playback     "$alcurve" check playback --corner "$corner" --jobs "$jobs" "${cell_args[@]}"
step check-tmax   "$alcurve" check tmax --corner "$corner" --jobs "$jobs"
step_quiet plots "$python" scripts/plot_ecsm.py --build build --corner "$corner" &
step_quiet plot-energy "$python" scripts/plot_energy.py --build build --corner "$corner" &
side_by_side plots plot-energy
step cargo-test   cargo test --profile fault --locked
step signoff      signoff run signoff/alcurve.toml
step histo        "$alcurve" histo --corner "$corner"
step plot-histo   "$python" scripts/plot_histograms.py --build build --corner "$corner"
step pending      bash scripts/pending_guard.sh

echo "=== signoff/pending"
grep -v -E '^\s*(#|$)' signoff/pending || echo "(empty)"

echo "=== steps"
cat build/check/steps.txt
passed=$(grep -c ' passed ' build/check/steps.txt)
failed=$(grep -c ' failed ' build/check/steps.txt)
echo "check: $passed passed, $failed failed"
[ $failed -eq 0 ]
