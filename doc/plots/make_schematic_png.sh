#!/bin/sh
# ============================================================================
# make_schematic_png.sh    schematic pictures for the datasheet
# ============================================================================
# xschem draws only into a window, so it runs under a virtual X server
# (Debian's xvfb).

set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
command -v xvfb-run >/dev/null || { echo "error: xvfb-run is not installed (apt-get install xvfb)" >&2; exit 1; }
mkdir -p "$HOME/.xschem"
cd "$root/xschem"
for cell in "$@"; do
  out="$root/doc/plots/schematic_$cell.png"
  rm -f "$out"
  xvfb-run -a xschem --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" -q \
      --tcl 'set undo_type memory; set dark_colorscheme 0' --png --plotfile "$out" "$cell.sch" >/dev/null 2>&1
  [ -s "$out" ] || { echo "error: xschem drew no $out" >&2; exit 1; }
done
