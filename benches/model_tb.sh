#!/bin/bash
# Arguments go to vvp as plusargs, and file names in them are taken from the caller's folder.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"

work="${SIGNOFF_DIR:-$root/build/model}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/adc8_model_tb.vvp" -s adc8_model_tb \
  "$root/rtl/adc8_sequencer.sv" "$root/rtl/adc8_correction.sv" "$root/rtl/adc8_logic.sv" \
  "$root/model/adc8_model.sv" "$root/tb/adc8_model_tb.sv"

vvp -n "$work/adc8_model_tb.vvp" "$@" | tee "$work/adc8_model_tb.log"

if [ "$(grep -Ec '^conversions = [0-9]+$' "$work/adc8_model_tb.log")" -ne 1 ]; then
  echo "model_tb: no conversion count in the testbench output" >&2
  exit 1
fi
