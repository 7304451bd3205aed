#!/usr/bin/env bash
# =============================================================================
# run.sh                         logic bench: reset test and cases around the plant
# =============================================================================
# Prints reset_unknown from the Icarus reset test and failures from the cocotb
# cases. Fails when either cannot run or does not print its figure.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
status=0

# ---- reset test -------------------------------------------------------------------
OUT_DIR=$out/reset bash "$root/tests/logic/run_reset.sh" | tee "$out/reset.log" || status=1
grep -q -E '^reset_unknown = [0-9]+$' "$out/reset.log" || status=1

# ---- cases around the plant ----------------------------------------------------
cd "$root"
python3 -m benches.logic.run --out "$out" | tee "$out/cases.log" || status=1
grep -q -E '^failures = [0-9]+$' "$out/cases.log" || status=1

exit $status
