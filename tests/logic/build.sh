#!/usr/bin/env bash
# =============================================================================
# build.sh                       compile the logic and its d_cosim wrapper
# =============================================================================
# Writes build/logic/nevquad_logic_cosim.vvp (for d_cosim, simulation="ivlng")
# and build/logic/reset_tb.vvp. The wrapper's parameters may be set from the
# environment: CONTROL_RESET (3 bits: start_in_track, re_search, enable),
# PRESET_COARSE (0 to 63), PRESET_FINE (0 to 128), PRESET_AMP (0 to 7),
# START_CYCLES (0 to 31), START_WEAK (0 or 1), WEAK_TABLE_RESET (0 to
# 65535), AMP_RESET (0 to 7), AMP_WAIT (0 to 7).
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/logic
mkdir -p "$out"

rtl=(
  "$root/rtl/nevquad_pkg.sv"
  "$root/rtl/regs.sv"
  "$root/rtl/seq.sv"
  "$root/rtl/band_search.sv"
  "$root/rtl/track.sv"
  "$root/rtl/lock_det.sv"
  "$root/rtl/nevquad_logic.sv"
)

control=${CONTROL_RESET:-3}
coarse=${PRESET_COARSE:-32}
fine=${PRESET_FINE:-64}
amp=${PRESET_AMP:-4}
start=${START_CYCLES:-19}
weak=${START_WEAK:-0}
weak_table=${WEAK_TABLE_RESET:-1455}
amp_reset=${AMP_RESET:-4}
amp_wait=${AMP_WAIT:-3}

# The timescale of the first file carries over to the RTL that follows it.

# ---- co-simulation image --------------------------------------------------------
iverilog -g2012 -Wall -s nevquad_logic_cosim \
  -P nevquad_logic_cosim.CONTROL_RESET="$control" \
  -P nevquad_logic_cosim.PRESET_COARSE="$coarse" \
  -P nevquad_logic_cosim.PRESET_FINE="$fine" \
  -P nevquad_logic_cosim.PRESET_AMP="$amp" \
  -P nevquad_logic_cosim.START_CYCLES="$start" \
  -P nevquad_logic_cosim.START_WEAK="$weak" \
  -P nevquad_logic_cosim.WEAK_TABLE_RESET="$weak_table" \
  -P nevquad_logic_cosim.AMP_RESET="$amp_reset" \
  -P nevquad_logic_cosim.AMP_WAIT="$amp_wait" \
  -o "$out/nevquad_logic_cosim.vvp" "$root/rtl/nevquad_logic_cosim.sv" "${rtl[@]}"

# ---- reset test -----------------------------------------------------------------
iverilog -g2012 -Wall -s reset_tb \
  -o "$out/reset_tb.vvp" "$root/tests/logic/reset_tb.sv" "${rtl[@]}"
