#!/bin/sh
set -eu

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

for bench in seq_tb reset_tb; do
  iverilog -g2012 -Wall -o "$out/$bench.vvp" rtl/nikgam_seq.sv "tests/logic/$bench.sv"
  vvp -n "$out/$bench.vvp"
done
