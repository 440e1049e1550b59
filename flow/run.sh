#!/usr/bin/env bash
# ============================================================================
# run.sh    sequencer through the stock ORFS flow, then timed per corner
# ============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
export TMPDIR=/tmp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

for tool in openroad yosys; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

results=$out/results/sky130hd/sequencer/base
reports=$out/reports/sky130hd/sequencer/base
logs=$out/logs/sky130hd/sequencer/base

orfs() {
  make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 "$@"
}

# ----------------------------------------------------------------------------
# Flow, from the RTL every time
# ----------------------------------------------------------------------------

rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
mkdir -p "$out"

if ! orfs finish > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log" >&2
  echo "error: the flow failed, see $out/flow.log" >&2
  exit 1
fi

# ----------------------------------------------------------------------------
# Final timing, one corner at a time
# ----------------------------------------------------------------------------

# Each corner takes the Liberty that the flow repaired it with.
for corner in slow fast; do
  liberty=$(orfs -s "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z]*_LIB_FILES: //p')
  [ -f "$liberty" ] || { echo "error: no Liberty for the $corner corner in flow/config.mk" >&2; exit 1; }
  if ! FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc FLOW_LIBERTY=$liberty \
      openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "$out/timing_$corner.log" 2>&1; then
    tail -20 "$out/timing_$corner.log" >&2
    echo "error: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/flow/figures.py" --route-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --timing slow="$out/timing_slow.log" --timing fast="$out/timing_fast.log"
