#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/adc8_reset.vvp" -s adc8_reset_tb \
  rtl/adc8_sequencer.sv rtl/adc8_correction.sv rtl/adc8_logic.sv \
  tb/adc8_reset_tb.sv

vvp -n "$work/adc8_reset.vvp" | tee "$work/adc8_reset.log"

if [ "$(grep -Ec '^unknown_outputs = [0-9]+$' "$work/adc8_reset.log")" -ne 1 ]; then
  echo "logic_reset: no count of unknown outputs in the test output" >&2
  exit 1
fi
