#!/bin/sh
# ============================================================================
# run.sh    runs the sequencer testbenches in Icarus
# ============================================================================
# Usage: tests/seq/run.sh [--bench] [RTL] [BUILD]
# Prints "logic_failures = N" and "unknown_outputs = N" and exits non-zero when
# either is non-zero or a testbench did not finish. With --bench, as a signoff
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

# main testbench
if iverilog -g2012 -o "$build/tb_sequencer.vvp" "$rtl" "$root/rtl/tb/tb_sequencer.sv" &&
   vvp -n "$build/tb_sequencer.vvp" > "$build/tb_sequencer.log" 2>&1; then :; fi
failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$build/tb_sequencer.log" 2>/dev/null)
grep '^FAIL' "$build/tb_sequencer.log" 2>/dev/null | head -20
if [ -z "$failures" ]; then
    echo "tb_sequencer did not finish" >&2
    failures=1
    unfinished=1
fi
echo "logic_failures = $failures"
[ "$failures" -eq 0 ] || status=1

# reset test
if iverilog -g2012 -o "$build/tb_sequencer_reset.vvp" "$rtl" "$root/rtl/tb/tb_sequencer_reset.sv" &&
   vvp -n "$build/tb_sequencer_reset.vvp" > "$build/tb_sequencer_reset.log" 2>&1; then :; fi
unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$build/tb_sequencer_reset.log" 2>/dev/null)
if [ -z "$unknown" ]; then
    echo "tb_sequencer_reset did not finish" >&2
    unknown=6
    unfinished=1
fi
echo "unknown_outputs = $unknown"
[ "$unknown" -eq 0 ] || status=1

if [ "$bench" -eq 1 ]; then
    exit $unfinished
fi
exit $status
