#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/adc8_bench.vvp" -s adc8_bench \
  rtl/adc8_sequencer.sv rtl/adc8_correction.sv rtl/adc8_logic.sv \
  model/adc8_model.sv tb/adc8_lane.sv tb/adc8_bench.sv

vvp -n "$work/adc8_bench.vvp" | tee "$work/adc8_bench.log"

# The bench prints its count from a final block, so a missing line means it crashed.
if [ "$(grep -Ec '^failures = [0-9]+$' "$work/adc8_bench.log")" -ne 1 ]; then
  echo "logic_bench: no failure count in the bench output" >&2
  exit 1
fi
