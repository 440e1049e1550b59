#!/bin/sh
# ============================================================================
# run.sh    runs the sequencer testbenches in Icarus
# ============================================================================
# Usage: tests/seq/run.sh [--bench] [RTL] [BUILD]
# Prints "logic_failures = N", "unknown_outputs = N" and "failures = N" (the
# testbench around the model) and exits non-zero when any is non-zero or a
# testbench did not finish. With --bench, as a signoff
# bench, it exits non-zero only when a testbench did not finish, so that the
# figures and not the exit status report the failures.

set -u
bench=0
if [ "${1:-}" = "--bench" ]; then
    bench=1
    shift
fi
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/sequencer.sv}
build=${2:-$root/build/rtl/tests}
mkdir -p "$build"
status=0
unfinished=0

# run_testbench NAME SUMMARY FIGURE [SOURCE [PLUSARG]]: runs rtl/tb/NAME.sv
# against the RTL, with one more source and plusarg if given, and prints the
# number on its SUMMARY line as FIGURE
run_testbench() {
    rm -f "$build/$1.vvp" "$build/$1.log"
    if iverilog -g2012 -o "$build/$1.vvp" "$rtl" ${4:+"$4"} "$root/rtl/tb/$1.sv" &&
       vvp -n "$build/$1.vvp" ${5:+"$5"} > "$build/$1.log" 2>&1; then :; fi
    grep '^FAIL' "$build/$1.log" 2>/dev/null | head -20
    count=$(sed -n "s/^$2 = \([0-9]*\)\$/\1/p" "$build/$1.log" 2>/dev/null)
    if [ -z "$count" ]; then
        echo "$1 did not finish" >&2
        unfinished=1
        status=1
        return
    fi
    echo "$3 = $count"
    [ "$count" -eq 0 ] || status=1
}

run_testbench tb_sequencer failures logic_failures
run_testbench tb_sequencer_reset unknown_outputs unknown_outputs

# the model takes the parameters of its tt run, committed in model/
run_testbench tb_bandgap failures failures "$root/model/bandgap_model.sv" "+parameters=$root/model/parameters_tt.txt"

if [ "$bench" -eq 1 ]; then
    exit $unfinished
fi
exit $status
