#!/usr/bin/env bash
# =============================================================================
# run_function.sh                self-checking sequence tests of the logic
# =============================================================================
# Prints function_failures = N. Fails when the build or the run fails, when
# the testbench ends without printing its figure, and when N is not 0.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl_dir=${RTL_DIR:-$root/rtl}
out=${OUT_DIR:-$root/build/logic}
mkdir -p "$out"

rtl=(nevquad_pkg.sv regs.sv seq.sv band_search.sv track.sv lock_det.sv nevquad_logic.sv)

iverilog -g2012 -Wall -s function_tb -o "$out/function_tb.vvp" \
  "$root/tests/logic/function_tb.sv" "${rtl[@]/#/$rtl_dir/}" 2>&1 | tee "$out/function_build.log"
if [ -s "$out/function_build.log" ]; then
  echo "function test: compiler messages, see $out/function_build.log"
  exit 1
fi

vvp -n "$out/function_tb.vvp" > "$out/function_tb.log" 2>&1
grep -E '^(miss: |[a-z_]+ = )' "$out/function_tb.log"

failures=$(awk '$1 == "function_failures" && $2 == "=" { v = $3 } END { print v }' "$out/function_tb.log")
if ! [[ "$failures" =~ ^[0-9]+$ ]]; then
  echo "function test: no function_failures figure"
  exit 1
fi
if [ "$failures" -ne 0 ]; then
  echo "function test: $failures failures"
  exit 1
fi
