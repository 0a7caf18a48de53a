#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/ctrl_bench}
mkdir -p "$out"

python3 -m sclp.model_params --nominal "$out/nominal.params"
gain_db=$(python3 -c 'from sclp import capacitors; print(f"{capacitors.gain_db(1e3):.6f}")')
# the same 1 kHz tone at the half rate, where the response of the counts is that of a 20 kHz clock
gain_half_db=$(python3 -c 'import numpy; from sclp import capacitors
print(f"{20 * numpy.log10(abs(capacitors.response(1e3, clock_hz=capacitors.CLOCK_HZ / 2))):.6f}")')

iverilog -g2012 -o "$out/ctrl_bench.vvp" bench/ctrl_bench.sv rtl/sc_ctrl.sv model/sc_lowpass_model.sv
vvp -n "$out/ctrl_bench.vvp" +params="$out/nominal.params" +gain_db="$gain_db" +gain_half_db="$gain_half_db" | tee "$out/ctrl_bench.log"

# the model reports an unusable trim without stopping, and the bench counts that as a failure
if grep -q "^ERROR" "$out/ctrl_bench.log" && grep -q "^failures = 0$" "$out/ctrl_bench.log"; then
  echo "ctrl_bench: the model reported an error that the bench did not count" >&2
  exit 1
fi
