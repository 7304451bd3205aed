#!/usr/bin/env bash
# =============================================================================
# run.sh                         count window and early/late re-timing bench
# =============================================================================
# Runs winsync.spice on the corner's models and cells, then prints the
# window lengths, the changes off the state-4 edge and the margins.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/work/winsync}
header=${SIGNOFF_HEADER:-$root/benches/lib/header_tt.spice}
mkdir -p "$out"
cp "$root/benches/lib/spiceinit" "$out/.spiceinit"

# ---- cells ------------------------------------------------------------------
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    cells=("$SIGNOFF_NETLIST")
else
    cells=(/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
           "$root/build/cells/refdiv8.spice" "$root/build/cells/winsync.spice")
fi
for file in "$header" "${cells[@]}"; do
    [ -f "$file" ] || { echo "winsync bench: missing $file" >&2; exit 1; }
done

# ---- deck on this corner ----------------------------------------------------
{
    sed -n '1,12p' "$root/benches/winsync/winsync.spice"
    echo ".include $header"
    [ -n "${SIGNOFF_TEMP:-}" ] && echo ".temp $SIGNOFF_TEMP"
    for file in "${cells[@]}"; do echo ".include $file"; done
    sed -n '17,$p' "$root/benches/winsync/winsync.spice"
} > "$out/winsync.spice"

cd "$out"
rm -f winsync.dat
ngspice -b winsync.spice > winsync.log 2>&1
if grep -qiE "^error|simulation interrupted|timestep too small" winsync.log; then
    echo "winsync bench: ngspice failed, see $out/winsync.log" >&2
    exit 1
fi
python3 "$root/benches/winsync/measure.py" winsync winsync.dat
# the CPU of ngspice and the measurement, from the shell's children
times > times.txt
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m");
    printf "# winsync bench CPU %.0f s in ngspice and its measurement\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt
