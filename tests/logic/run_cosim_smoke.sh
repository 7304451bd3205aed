#!/usr/bin/env bash
# =============================================================================
# run_cosim_smoke.sh             build the logic and run its d_cosim smoke test
# =============================================================================
# Known answers come from the start and search sequence with amp_hi held
# high and the count held at zero: amplitude trials of 4 logic cycles, every
# amplitude bit cleared; count windows of 2, 8 and 16 cycles, every coarse
# bit cleared; cal fail 174 logic cycles after the first window opens
# (3 counts of 5 cycles, 4 of 11, 6 of 19).
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bash "$root/tests/logic/build.sh"

run=$root/build/logic
cp "$root/benches/lib/spiceinit" "$run/.spiceinit"
cp "$root/tests/logic/cosim_smoke.sp" "$run/cosim_smoke.sp"
cd "$run"
status=0
ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1 || status=$?
grep -a -E '^[a-z0-9_]+ = ' cosim_smoke.log || true

# ---- checks ---------------------------------------------------------------------
# name, low, high
checks=(
  "coarse5_final_v   -0.1  0.2"
  "coarse0_final_v   -0.1  0.2"
  "fine63_reset_v    1.0   1.3"
  "fine64_reset_v    -0.1  0.2"
  "amp2_reset_v      1.0   1.3"
  "amp2_final_v      -0.1  0.2"
  "amp0_final_v      -0.1  0.2"
  "weak_sel1_end_v   1.0   1.3"
  "weak_sel0_end_v   1.0   1.3"
  "div_en_start_v    -0.1  0.2"
  "div_en_search_v   1.0   1.3"
  "div_en_end_v      -0.1  0.2"
  "cal_fail_end_v    1.0   1.3"
  "inj_en_end_v      -0.1  0.2"
  "inj_weak_end_v    -0.1  0.2"
  "amp1_trial_ns     39.5  40.5"
  "amp0_trial_ns     39.5  40.5"
  "amp_steps_ns      39.5  40.5"
  "amp_to_gate_ns    9.5   10.5"
  "coarse5_kept_ns   49.5  50.5"
  "gate_short_ns     19.5  20.5"
  "gate_coarse_ns    79.5  80.5"
  "gate_fine_ns      159.5 160.5"
  "gate_long_ns      319.5 320.5"
  "cal_fail_ns       2030  2130"
  "search_ns         1709  1711"
)

failures=0
if [ "$status" -ne 0 ]; then
  echo "ngspice exited with status $status"
  failures=$((failures + 1))
fi
if grep -a -q -E 'Unable to open|mismatched XSPICE|[Ee]rror|in the past' cosim_smoke.log; then
  echo "ngspice log holds a co-simulation error"
  failures=$((failures + 1))
fi
for check in "${checks[@]}"; do
  read -r name low high <<< "$check"
  value=$(awk -v n="$name" '$1 == n && $2 == "=" { v = $3 } END { print v }' cosim_smoke.log)
  if ! [[ "$value" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
    echo "$name: no figure"
    failures=$((failures + 1))
  elif ! awk -v v="$value" -v l="$low" -v h="$high" 'BEGIN { exit !(v >= l && v <= h) }'; then
    echo "$name = $value outside $low to $high"
    failures=$((failures + 1))
  fi
done

echo "smoke_failures = $failures"
[ "$failures" -eq 0 ]
