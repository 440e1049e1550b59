#!/bin/sh
# ============================================================================
# records.sh    long model runs: PD cycling and ripple spectrum
# ============================================================================
# Usage: benches/model/records.sh [OUT]
# Runs the model with the committed parameters of each corner: 10 ms of PD
# cycling at seeded random moments, and 256 auto-zero periods of VREF for
# its spectrum. Exits non-zero when a run fails or a rule is broken.

set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/model/records}
mkdir -p "$out"
status=0

iverilog -g2012 -o "$out/pd_cycling.vvp" "$root/rtl/sequencer.sv" "$root/model/bandgap_model.sv" \
    "$root/benches/model/tb_pd_cycling.sv"
iverilog -g2012 -o "$out/ripple.vvp" "$root/rtl/sequencer.sv" "$root/model/bandgap_model.sv" \
    "$root/benches/model/tb_ripple.sv"

seed=1
for corner in tt ss_cold ff_hot; do
    parameters=$root/model/parameters_$corner.txt
    vdda=$(awk '$1 == "vdda_v" { print $2 }' "$parameters")
    vddl=$(awk '$1 == "vddl_v" { print $2 }' "$parameters")
    if [ -z "$vdda" ] || [ -z "$vddl" ]; then
        echo "error: records: $parameters gives no supplies" >&2
        exit 1
    fi

    # PD cycling
    vvp -n "$out/pd_cycling.vvp" +parameters="$parameters" +vdda="$vdda" +vddl="$vddl" +run_ns=10e6 \
        +seed=$seed > "$out/pd_cycling_$corner.log" 2>&1 || status=1
    failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$out/pd_cycling_$corner.log")
    echo "$corner pd_cycling: $(grep -E '^(pd_cycles|wakes|cut_wakes|wake_longest_us|failures) =' \
        "$out/pd_cycling_$corner.log" | tr '\n' ' ')"
    if [ -z "$failures" ] || [ "$failures" -ne 0 ]; then
        grep '^FAIL' "$out/pd_cycling_$corner.log" | head -5
        status=1
    fi
    seed=$((seed + 1))

    # ripple spectrum
    if vvp -n "$out/ripple.vvp" +parameters="$parameters" +vdda="$vdda" +vddl="$vddl" +periods=256 \
           +waves="$out/ripple_$corner.txt" > "$out/ripple_$corner.log" 2>&1 &&
       python3 "$root/benches/model/spectrum.py" "$out/ripple_$corner.txt" --plot "$out/spectrum_$corner.png" \
           --title "VREF ripple spectrum, model, $corner" > "$out/spectrum_$corner.log"; then
        echo "$corner spectrum: $(tr '\n' ' ' < "$out/spectrum_$corner.log")"
    else
        cat "$out/ripple_$corner.log" "$out/spectrum_$corner.log" 2>/dev/null | tail -5
        status=1
    fi
done
exit $status
