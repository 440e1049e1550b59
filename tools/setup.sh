#!/usr/bin/env bash
# ============================================================================
# setup.sh    installs the packages that the build and tests use
# ============================================================================
set -euo pipefail

# Debian packages
missing=()
for tool in make git stdbuf; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq make git coreutils
fi

# tools of the machine that no registry serves
for tool in ngspice xschem iverilog magic signoff; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed on this machine" >&2; exit 1; }
done

# the sequencer's flow: OpenROAD, Yosys and ORFS
for tool in openroad yosys; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed on this machine" >&2; exit 1; }
done
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] || { echo "error: ORFS is not installed on this machine (no $flow_home/Makefile)" >&2; exit 1; }

# Python packages
PIP_ROOT_USER_ACTION=ignore python3 -m pip install -q --disable-pip-version-check -r "$(dirname "$0")/requirements.txt"
python3 -c "import numpy, pytest"
mkdir -p "$HOME/.xschem"
