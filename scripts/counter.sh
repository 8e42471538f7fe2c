#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# counter.sh: the counter mapped, checked and simulated
# ---------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
design=$root/tests/cases/counter.v
bench=$root/tests/cases/counter_tb.v
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

fail() {
    echo "counter: $*"
    exit 1
}

# Yosys reads each path as a bare word of its command line
plain_path() {
    case $1 in
        *[[:space:]\;\#\"]*) fail "path '$1' holds a space, quote, ';' or '#'" ;;
    esac
}

readable() {
    [ -f "$2" ] && [ -r "$2" ] || fail "$1 $2 is missing"
    [ -s "$2" ] || fail "$1 $2 is empty"
}

# Yosys keeps the library's SCL for ABC under TMPDIR, keyed by the absolute
# path, and reuses it while it is no older than the library in whole seconds.
# A library rewritten within a second, or copied in with an older mtime
# (cp -p), would then be mapped from the stale SCL, so each run gets a TMPDIR
# of its own.
#
# That folder is kept short, under /tmp. Yosys drives ABC through a pipe and
# waits for ABC to echo its "source .../abc.script" command, but ABC on a pipe
# drops the start of an echoed line longer than about 60 columns, and Yosys
# then waits for ever (seen under cargo test, with the folder beside a test's
# outputs in target/tmp).
own_tmpdir=""
trap '[ -z "$own_tmpdir" ] || rm -rf "$own_tmpdir"' EXIT

fresh_tmpdir() {
    [ -z "$own_tmpdir" ] || rm -rf "$own_tmpdir"
    own_tmpdir=$(mktemp -d /tmp/yXXXXXX) || fail "cannot make a folder under /tmp"
    export TMPDIR=$own_tmpdir
}

# inputs readable and free of Yosys word breaks, OUT made, a fresh TMPDIR;
# the arguments after OUT come in pairs of a name and a file
prepare() {
    local out=$1
    shift
    while [ $# -ge 2 ]; do
        readable "$1" "$2"
        plain_path "$2"
        shift 2
    done
    mkdir -p "$out" || fail "cannot make $out"
    fresh_tmpdir
}

# ---------------------------------------------------------------------------
# check: only library cells, one dlclkp_1, four dfrtp_4
# ---------------------------------------------------------------------------

# -icells reads a cell type that begins with $ as internal, as write_verilog
# -noexpr meant it. hierarchy -check fails on a cell type that the library
# does not define and on a pin that its cell lacks. proc turns a stray process
# into cells.
check() {
    local liberty=$1 netlist=$2 out=$3
    prepare "$out" library "$liberty" netlist "$netlist"
    local script=$out/counter_check.ys log=$out/counter_check.log
    rm -f "$log"
    cat > "$script" <<EOF
read_verilog -icells $netlist
log counter: the netlist holds the counter alone
select -assert-mod-count 1 =*
read_liberty -lib $liberty
log counter: every instance a cell of the library
hierarchy -check -top counter
proc
log counter: no internal cell
select -assert-none t:\$*
log counter: one clock gate
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
log counter: four flops with reset
select -assert-count 4 t:sky130_fd_sc_hd__dfrtp_4
EOF
    if ! yosys -q -l "$log" -s "$script" > /dev/null 2>&1; then
        grep -E '^(counter:|ERROR)' "$log" | tail -n 2
        grep -A 4 '^Selection contains' "$log"
        fail "check of $netlist failed (log $log)"
    fi
    echo "counter: $netlist passed the check on $liberty"
}

# ---------------------------------------------------------------------------
# map: synthesis onto the library, then the check
# ---------------------------------------------------------------------------

# splitnets drops the assign statements that join parts of a bus. The netlist
# is written under a second name and moved to counter_mapped.v only after the
# check, so a failed mapping leaves no netlist for later steps.
map() {
    local liberty=$1 out=$2
    rm -f "$out/counter_mapped.v" "$out/counter_unchecked.v" "$out/counter_stat.txt"
    plain_path "$out"
    prepare "$out" library "$liberty" design "$design"
    local script=$out/counter_map.ys log=$out/counter_map.log
    rm -f "$log"
    cat > "$script" <<EOF
read_verilog $design
synth -top counter
clockgate -liberty $liberty
dfflibmap -liberty $liberty
abc -liberty $liberty
splitnets
opt_clean -purge
tee -q -o $out/counter_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/counter_unchecked.v
EOF
    if ! yosys -q -l "$log" -s "$script" > /dev/null 2>&1; then
        grep -E '^(ERROR|ABC: Error|ABC: Library )' "$log" | tail -n 4
        fail "mapping onto $liberty failed (log $log)"
    fi
    check "$liberty" "$out/counter_unchecked.v" "$out"
    mv "$out/counter_unchecked.v" "$out/counter_mapped.v"
    echo "counter: cells of $out/counter_mapped.v"
    grep -E '^ +[0-9]+ .*sky130_fd_sc_hd__' "$out/counter_stat.txt"
}

# ---------------------------------------------------------------------------
# simulate: the mapped netlist against the RTL in one testbench
# ---------------------------------------------------------------------------

# Both designs are named counter, so the RTL is compiled from a copy renamed
# counter_rtl and the netlist is read as written. The kit's flops take their
# clock-to-output delay from UNIT_DELAY, one ns here.
simulate() {
    local netlist=$1 out=$2
    local rtl=$out/counter_rtl.v image=$out/counter_tb.vvp log=$out/counter_tb.log
    rm -f "$image" "$log"
    readable netlist "$netlist"
    readable design "$design"
    readable testbench "$bench"
    readable "kit model" "$kit/primitives.v"
    readable "kit model" "$kit/sky130_fd_sc_hd.v"
    mkdir -p "$out" || fail "cannot make $out"
    sed -E 's/^module counter([ (])/module counter_rtl\1/' "$design" > "$rtl"
    [ "$(grep -c '^module counter_rtl' "$rtl")" -eq 1 ] || fail "cannot rename the module of $design"

    if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s counter_tb -o "$image" \
            "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$netlist" "$rtl" "$bench" \
            > "$out/counter_tb_compile.log" 2>&1; then
        grep -v 'UNIT_DELAY\|timescale' "$out/counter_tb_compile.log" | tail -n 5
        fail "iverilog failed on $netlist (log $out/counter_tb_compile.log)"
    fi
    vvp -n "$image" > "$log" 2>&1
    local status=$?
    cat "$log"
    [ $status -eq 0 ] || fail "testbench failed (exit $status)"
    grep -q '^counter_tb: PASS$' "$log" || fail "testbench printed no PASS line"
}

case ${1:-} in
    all)      [ $# -eq 3 ] || fail "usage: counter.sh all LIBERTY OUT"
              map "$2" "$3"
              simulate "$3/counter_mapped.v" "$3" ;;
    map)      [ $# -eq 3 ] || fail "usage: counter.sh map LIBERTY OUT"
              map "$2" "$3" ;;
    check)    [ $# -eq 4 ] || fail "usage: counter.sh check LIBERTY NETLIST OUT"
              check "$2" "$3" "$4" ;;
    simulate) [ $# -eq 3 ] || fail "usage: counter.sh simulate NETLIST OUT"
              simulate "$2" "$3" ;;
    *)        fail "usage: counter.sh all LIBERTY OUT | map LIBERTY OUT | check LIBERTY NETLIST OUT | simulate NETLIST OUT" ;;
esac
