#!/usr/bin/env bash
# =============================================================================
# run_function_fault.sh          sequence tests against a planted sense swap
# =============================================================================
# Applies faults/track_swapped_decisions.patch to a copy of rtl/ and runs the
# sequence tests on it. The catch is run_function.sh failing (a non-zero
# exit) with a figure of at least one miss: prints function_fault_caught = 1
# then. Fails when the sequence tests pass on the copy, or when the copy
# cannot be patched, built or run to its figure.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/logic/function_fault
rm -rf "$work"
mkdir -p "$work"
cp -r "$root/rtl" "$work/rtl"
patch -s -p1 -d "$work" < "$root/tests/logic/faults/track_swapped_decisions.patch"

status=0
RTL_DIR=$work/rtl OUT_DIR=$work bash "$root/tests/logic/run_function.sh" > "$work/run.log" 2>&1 || status=$?
misses=$(awk '$1 == "function_failures" && $2 == "=" { print $3 }' "$work/run.log")
echo "function_fault_exit = $status"
echo "function_fault_failures = ${misses:-none}"
if [ "$status" -ne 0 ] && [[ "${misses:-}" =~ ^[0-9]+$ ]] && [ "$misses" -gt 0 ]; then
  echo "function_fault_caught = 1"
else
  echo "function_fault_caught = 0"
  exit 1
fi
