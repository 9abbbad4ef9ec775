#!/usr/bin/env bash
# HOKSA sequencer logic bench in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/logic}}")
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p "$work"
cd "$work"

failures=0
unknown=0

# Read one figure from a run's log, or stop: a line that can't be read fails the bench.
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9]\+\)$/\1/p" "$2")
  if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
    echo "logic: no single '$1 = N' line in $2" >&2
    exit 1
  fi
  echo "$value"
}

# Compile and run one bench; its log is NAME.log.
run() {
  local name=$1; shift
  if ! iverilog -g2012 -o "$name.vvp" "$@" >"$name.compile.log" 2>&1; then
    cat "$name.compile.log" >&2
    echo "logic: $name does not compile" >&2
    exit 1
  fi
  if ! vvp -n "$name.vvp" "${plusargs[@]}" >"$name.log" 2>&1 || ! grep -q '\$finish called' "$name.log"; then
    tail -n 20 "$name.log" >&2
    echo "logic: $name did not run to its end" >&2
    exit 1
  fi
  grep -v "^reset test at" "$name.log" | sed "s/ = /: /; s/^/$name: /"
}

# Type the simulated SPICE netlist back into Verilog of the kit's cells.
python3 "$root/tb/spice_verilog.py" "$root/cells/hoksa_seq.spice" -o hoksa_seq_gates.v
gates=(-DFUNCTIONAL -DUSE_POWER_PINS -DUNIT_DELAY=#1 hoksa_seq_gates.v "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
rtl=("$root/rtl/hoksa_seq.sv")
bench=("$root/tb/hoksa_seq_tb.sv" "$root/tb/hoksa_seq_model.sv")

# Run the random bench on the RTL and on the gates, with two fixed seeds.
for seed in 20261225 7; do
  plusargs=("+seed=$seed" "+segments=20000")
  run "rtl_random_$seed" "${bench[@]}" "${rtl[@]}"
  run "gates_random_$seed" "${bench[@]}" "${gates[@]}"
  failures=$(( failures + $(figure failures "rtl_random_$seed.log") + $(figure failures "gates_random_$seed.log") ))
done

# Run the reset test on both.
plusargs=()
run rtl_reset "$root/tb/hoksa_seq_reset_tb.sv" "${rtl[@]}"
run gates_reset "$root/tb/hoksa_seq_reset_tb.sv" "${gates[@]}"
for name in rtl_reset gates_reset; do
  failures=$(( failures + $(figure failures "$name.log") ))
  unknown=$(( unknown + $(figure unknown_outputs "$name.log") ))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
