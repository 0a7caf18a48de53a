#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/ctrl_bench}
mkdir -p "$out"

python3 -m sclp.model_params --nominal "$out/nominal.params"
gain_db=$(python3 -c 'from sclp import capacitors; print(f"{capacitors.gain_db(1e3):.6f}")')

iverilog -g2012 -o "$out/ctrl_bench.vvp" bench/ctrl_bench.sv rtl/sc_ctrl.sv model/sc_lowpass_model.sv
vvp -n "$out/ctrl_bench.vvp" +params="$out/nominal.params" +gain_db="$gain_db" | tee "$out/ctrl_bench.log"

# the model reports an unusable trim without stopping, and the bench counts that as a failure
if grep -q "^ERROR" "$out/ctrl_bench.log" && grep -q "^failures = 0$" "$out/ctrl_bench.log"; then
  echo "ctrl_bench: the model reported an error that the bench did not count" >&2
  exit 1
fi
