#!/bin/sh
# ============================================================================
# shares.sh    VREF mismatch of one block at a time
# ============================================================================
# Usage: benches/mismatch/shares.sh [SAMPLES] [JOBS]
# Each block's netlists keep the kit's mismatch and every other cell's are
# built with MC_MM_SWITCH=0 in its subcircuit, which the kit's devices read
# from the scope that calls them. The amplify-phase operating point then
# gives VREF for each seed (benches/mismatch/share.sp, schematics). The
# error amplifier and its switches are left out: their offset is zeroed,
# and their share is the tran bench's residual offset times the gain from
# A - B to VREF.

set -u
samples=${1:-100}
jobs=${2:-2}
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/mismatch/shares
cd "$root" || exit 1
mkdir -p "$out"

cells="cowbird_core_mirror cowbird_pnp_array cowbird_res_array cowbird_hold cowbird_ota cowbird_az_switch
cowbird_startup cowbird_buffer cowbird_level_shifter cowbird_level_down cowbird_supply_guard"

# block name, then its cells
blocks="pnp_array cowbird_pnp_array
res_array cowbird_res_array
mirror_hold cowbird_core_mirror cowbird_hold
buffer cowbird_buffer
all_but_ota cowbird_pnp_array cowbird_res_array cowbird_core_mirror cowbird_hold cowbird_buffer cowbird_startup"

echo "$blocks" | while read -r block members; do
    folder=$out/$block
    mkdir -p "$folder/netlists"
    for cell in $cells; do
        case " $members " in
            *" $cell "*) cp "build/xschem/$cell.spice" "$folder/netlists/$cell.spice" ;;
            *) awk '{ print } tolower($1) == ".subckt" { print ".param MC_MM_SWITCH=0" }' \
                   "build/xschem/$cell.spice" > "$folder/netlists/$cell.spice" ;;
        esac
    done
    sed "s|@NETLISTS@|$folder/netlists|" benches/mismatch/shares.toml > "$folder/shares.toml"
    signoff sim "$folder/shares.toml" share --corner tt --samples "$samples" --seed 1 -j "$jobs" \
        --out "$folder/run" > "$folder/run.log" 2>&1
    echo "$block: exit $?"
done

status=0

# signoff prints each figure's range and sigma over the samples
for block in $(echo "$blocks" | cut -d" " -f1); do
    line=$(grep "^share tt mismatch:" "$out/$block/run.log") || { echo "$block: no figures"; status=1; continue; }
    echo "$block: ${line#share tt mismatch: }"
done
exit $status
