#!/bin/sh
# ============================================================================
# run.sh    each block's shortest bench at the crossing corners
# ============================================================================
# Usage: benches/crossings/run.sh [JOBS]
# Writes build/crossings/CORNER.log, one signoff sim run per corner, and
# exits non-zero if any run failed to give its figures.

set -u
jobs=${1:-4}
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/crossings
mkdir -p "$out"
cd "$root" || exit 1

# corner, temperature, analog supply
corners="ss_hot_low 125 3.0
ff_hot_low 125 3.0
ff_cold -40 3.6
sf 27 3.3
fs 27 3.3
ss_rc_low 27 3.3
ff_rc_high 27 3.3
vddl_low_vdda_high 27 3.6
vddl_high_vdda_low 27 3.0"

echo "$corners" | xargs -P "$jobs" -L 1 sh -c '
    signoff sim benches/crossings/crossings.toml ota buffer stab seq_cosim pd tran \
        --corner "$0" --at temp="$1" --at vdd="$2" --samples 0 -j 1 \
        --out "'"$out"'/$0" > "'"$out"'/$0.log" 2>&1
    echo "$0: exit $?"'

status=0
for corner in $(echo "$corners" | cut -d" " -f1); do
    if grep -q "error\|exited with\|not measured" "$out/$corner.log"; then
        echo "$corner: a bench gave no figures, see $out/$corner.log"
        status=1
    fi
done
exit $status
