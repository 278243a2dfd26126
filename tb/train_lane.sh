#!/usr/bin/env bash
set -euo pipefail

usage="usage: train_lane.sh OUTDIR PARAMS [PLUSARG...]"
if [ $# -lt 2 ] || [ -z "$1" ] || [ -z "$2" ]; then
  echo "$usage" >&2
  exit 2
fi
out=$1
params=$2
shift 2
if [ ! -f "$params" ]; then
  echo "train_lane.sh: parameter file '$params' not found" >&2
  exit 2
fi
for argument in "$@"; do
  if [[ $argument != +* ]]; then
    echo "train_lane.sh: '$argument' is not a plusarg" >&2
    exit 2
  fi
done

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")
build=$out/train_build

# packages before the modules that import them
model=()
for file in "$root"/model/gait_model_*.sv; do
  if grep -q '^package' "$file"; then
    model=("$file" "${model[@]}")
  else
    model+=("$file")
  fi
done

# the C++ is built with light optimisation, because the run is short and
# the compile is most of the CPU
mkdir -p "$build"
if ! verilator --binary --timing -Wno-fatal --top-module gait_train_lane -Mdir "$build" -o gait_train_lane \
    -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1" \
    "$root"/rtl/gait_*.sv "${model[@]}" "$root/tb/gait_bench_lanes.sv" "$root/tb/gait_train_lane.sv" \
    > "$out/train_build.log" 2>&1; then
  tail -40 "$out/train_build.log" >&2
  echo "train_lane.sh: verilator build failed, see $out/train_build.log" >&2
  exit 1
fi

rm -f "$out/training.txt"
if ! "$build/gait_train_lane" "+gait_params=$params" "+out=$out/training.txt" "$@" > "$out/train.log" 2>&1; then
  tail -20 "$out/train.log" >&2
  echo "train_lane.sh: simulation failed, see $out/train.log" >&2
  exit 1
fi

# the harness writes status 8 and train_ns only when the link came up and
# its data arrived clean
if [ ! -f "$out/training.txt" ]; then
  echo "train_lane.sh: the harness wrote no training.txt" >&2
  exit 1
fi

# a link that the logic reports down, with its step and fault, exits 3; anything else unfinished is an error
if ! grep -q '^status 8$' "$out/training.txt"; then
  grep -v '^sweep\|^pair\|^fine\|^edge' "$out/training.txt" >&2 || true
  grep 'gait_train_lane:' "$out/train.log" >&2 || true
  if grep -q '^status [0-9]' "$out/training.txt" && grep -q '^fault [1-9]' "$out/training.txt" \
      && grep -q '^trim_even ' "$out/training.txt" && grep -q '^trim_odd ' "$out/training.txt"; then
    echo "train_lane.sh: the link did not come up" >&2
    exit 3
  fi
  echo "train_lane.sh: training did not complete" >&2
  exit 1
fi
if ! grep -q '^train_ns ' "$out/training.txt" || ! grep -q '^data_errors 0$' "$out/training.txt"; then
  grep -v '^sweep\|^pair\|^fine\|^edge' "$out/training.txt" >&2 || true
  echo "train_lane.sh: the link came up without clean data" >&2
  exit 1
fi
grep 'gait_train_lane:' "$out/train.log"
