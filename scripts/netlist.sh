#!/usr/bin/env bash
set -euo pipefail

# arguments
if [ $# -lt 2 ] || [ $# -gt 3 ] || { [ $# -eq 3 ] && [ "$3" != "--bench" ]; }; then
  echo "usage: $0 SCHEMATIC OUTPUT_DIR [--bench]" >&2
  exit 2
fi

schematic=$1
output_dir=$2
bench=${3:-}
cell=$(basename "$schematic" .sch)
netlist=$output_dir/$cell.spice

# kit setup, and the project's folder for its own symbols
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT is not set}"
rcfile=$(cd "$(dirname "$0")/.." && pwd)/xschem/xschemrc

# a testbench is netlisted as a deck, a cell as a subcircuit
top_is_subckt=1
[ -n "$bench" ] && top_is_subckt=0

# xschem keeps its user state in ~/.xschem, and HOME may be a bare temporary folder in CI
mkdir -p "$HOME/.xschem" "$output_dir"
rm -f "$netlist"

# top_is_subckt, not lvs_netlist: lvs_netlist also switches devices to lvs_format (MM1, not XM1)
# xschem exits 10 when the netlist was written with connectivity warnings (an undriven
# output, say); the netlist still goes to LVS, which judges the wiring
status=0
xschem --rcfile "$rcfile" \
  --tcl "set undo_type memory; set top_is_subckt $top_is_subckt" \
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
if [ -z "$bench" ] && ! grep -q '^\.subckt ' "$netlist"; then
  echo "netlist.sh: $netlist holds no .subckt line" >&2
  rm -f "$netlist"
  exit 1
fi
