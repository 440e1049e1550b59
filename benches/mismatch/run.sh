#!/bin/sh
# ============================================================================
# run.sh    the tran bench over 200 fixed mismatch seeds at tt
# ============================================================================
# Usage: benches/mismatch/run.sh [JOBS]
# signoff sim prints the statistics of each sampled row; the log is kept in
# build/mismatch/tran.log.

set -u
jobs=${1:-4}
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/mismatch"
cd "$root" || exit 1
signoff sim signoff/bandgap.toml tran --corner tt --at temp=27 --at vdd=3.3 --samples 200 --seed 1 -j "$jobs" \
    --out "$root/build/mismatch/tran" > "$root/build/mismatch/tran.log" 2>&1
status=$?
grep -v "^tran tt" "$root/build/mismatch/tran.log"
exit $status
