#!/usr/bin/env bash
set -euo pipefail

# reset test of gait_top in Icarus Verilog; builds in $SIGNOFF_DIR, or in the
# folder given as the first argument
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "reset.sh: give a build folder or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)

if ! iverilog -g2012 -o "$out/reset.vvp" -s gait_reset_tb "$root"/rtl/*.sv "$root/tb/gait_reset_tb.sv" \
    > "$out/reset_build.log" 2>&1; then
  cat "$out/reset_build.log" >&2
  echo "reset.sh: iverilog failed" >&2
  exit 1
fi

if ! vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1; then
  cat "$out/reset.log" >&2
  echo "reset.sh: vvp failed" >&2
  exit 1
fi

# both figures must be there, once each
unknown=$(grep -c '^unknown_outputs = [0-9]*$' "$out/reset.log" || true)
checked=$(grep -c '^outputs_checked = [0-9]*$' "$out/reset.log" || true)
if [ "$unknown" -ne 1 ] || [ "$checked" -ne 1 ]; then
  cat "$out/reset.log" >&2
  echo "reset.sh: figures missing from the simulation log" >&2
  exit 1
fi
grep -v '^outputs_checked\|^unknown_outputs' "$out/reset.log" | grep '^reset:' || true
grep '^unknown_outputs = \|^outputs_checked = ' "$out/reset.log"

# cpu of the build and the run, for the CI table
times > "$out/times.txt"
cpu=$(tail -n 1 "$out/times.txt" | awk '{ n = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); n += part[1] * 60 + part[2] } printf "%.1f", n }')
echo "# cpu_seconds_reset: $cpu"
