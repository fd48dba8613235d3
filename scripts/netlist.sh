#!/usr/bin/env bash
set -euo pipefail

# arguments
if [ $# -ne 2 ]; then
  echo "usage: $0 SCHEMATIC OUTPUT_DIR" >&2
  exit 2
fi

schematic=$1
output_dir=$2
cell=$(basename "$schematic" .sch)
netlist=$output_dir/$cell.spice

# kit setup
export PDK=ihp-sg13g2
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/$PDK/libs.tech/xschem/xschemrc

# xschem keeps its user state in ~/.xschem, and HOME may be a bare temporary folder in CI
mkdir -p "$HOME/.xschem" "$output_dir"
rm -f "$netlist"

# top_is_subckt, not lvs_netlist: lvs_netlist also switches devices to lvs_format (MM1, not XM1)
# xschem exits 10 when the netlist was written with connectivity warnings (an undriven
# output, say); the netlist still goes to LVS, which judges the wiring
status=0
xschem --rcfile "$rcfile" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -n -s -q -x \
  -o "$output_dir" -N "$cell.spice" \
  "$schematic" </dev/null || status=$?
if [ "$status" -eq 10 ]; then
  echo "netlist.sh: xschem wrote $netlist with warnings" >&2
elif [ "$status" -ne 0 ]; then
  echo "netlist.sh: xschem failed on $schematic (exit $status)" >&2
  rm -f "$netlist"
  exit 1
fi

# check output
if [ ! -s "$netlist" ]; then
  echo "netlist.sh: $netlist was not written" >&2
  exit 1
fi
if ! grep -q '^\.subckt ' "$netlist"; then
  echo "netlist.sh: $netlist holds no .subckt line" >&2
  rm -f "$netlist"
  exit 1
fi
