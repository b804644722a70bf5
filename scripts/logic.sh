#!/bin/sh
set -eu

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# NETLIST names a routed netlist to run in place of the RTL, on the kit's functional cell models
if [ -n "${NETLIST:-}" ]; then
  models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  set -- -DFUNCTIONAL -DUNIT_DELAY=#0.1 "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$NETLIST"
else
  set -- rtl/nikgam_seq.sv
fi

for bench in seq_tb reset_tb; do
  iverilog -g2012 -Wall -o "$out/$bench.vvp" "$@" "tests/logic/$bench.sv"
  vvp -n "$out/$bench.vvp"
done
