#!/usr/bin/env bash
# HOKSA sequencer through the stock ORFS flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no ORFS Makefile under FLOW_HOME" >&2; exit 1; }
export TMPDIR=/tmp
mkdir -p "$work"

# Start clean: a stale stage would be reused by make.
rm -rf "$work/orfs"
echo "flow: ORFS on sky130hd, one thread, in $work/orfs"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
     PROJECT_ROOT="$root" NUM_CORES=1 finish >"$work/orfs.log" 2>&1; then
  tail -n 30 "$work/orfs.log" >&2
  echo "flow: ORFS failed, see $work/orfs.log" >&2
  exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s"

results="$work/orfs/results/sky130hd/hoksa_seq/base"
reports="$work/orfs/reports/sky130hd/hoksa_seq/base"
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$results/6_final.v"; do
  [ -s "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done

# Count the router's remaining violations from its report.
drc_report="$reports/5_route_drc.rpt"
[ -f "$drc_report" ] || { echo "flow: missing $drc_report" >&2; exit 1; }
route_violations=$(grep -c "violation type" "$drc_report" || true)

# Time the final database at both corners, and check antennas on its wires.
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
if ! RESULTS="$results" SLOW_LIB="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
     FAST_LIB="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
     openroad -no_init -exit -threads 1 "$root/flow/signoff_sta.tcl" >"$work/sta.log" 2>&1; then
  tail -n 20 "$work/sta.log" >&2
  echo "flow: OpenSTA failed, see $work/sta.log" >&2
  exit 1
fi
setup=$(sed -n 's/^worst_setup_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/sta.log")
hold=$(sed -n 's/^worst_hold_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/sta.log")
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]\+\) net violations.*/\1/p' "$work/sta.log")
if [ -z "$setup" ] || [ -z "$hold" ] || [ -z "$antenna" ]; then
  echo "flow: can't read the slack or antenna lines of $work/sta.log" >&2
  exit 1
fi

# Type the netlist just built with its wire capacitance, and compare it with the committed one.
python3 "$root/flow/seq_spice.py" "$results/6_final.v" --spef "$results/6_final.spef" -o "$work/hoksa_seq.spice"
[ -f "$root/cells/hoksa_seq.spice" ] || { echo "flow: no committed cells/hoksa_seq.spice" >&2; exit 1; }
if diff -q <(sed '/^\*/d' "$work/hoksa_seq.spice") <(sed '/^\*/d' "$root/cells/hoksa_seq.spice") >/dev/null; then
  changed=0
else
  changed=1
fi

echo "route_violations = $route_violations"
echo "antenna_nets = $antenna"
echo "violations = $(( route_violations + antenna ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "netlist_changed = $changed"
