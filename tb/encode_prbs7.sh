#!/usr/bin/env bash
set -euo pipefail

usage="usage: encode_prbs7.sh OUT WORDS"
if [ $# -ne 2 ] || [ -z "$1" ]; then
  echo "$usage" >&2
  exit 2
fi
out=$1
words=$2
if ! [[ $words =~ ^[1-9][0-9]{0,6}$ ]]; then
  echo "encode_prbs7.sh: WORDS must be a positive integer below 10000000, not '$words'" >&2
  exit 2
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# build beside the output, so that runs at several corners never share a build folder
build=$(cd "$(dirname "$out")" && pwd)/encoder_build
mkdir -p "$build"

iverilog -g2012 -o "$build/encode_prbs7.vvp" -s gait_encoder_stream \
  "$root/rtl/gait_encoder.sv" "$root/tb/gait_bench_prbs7.sv" "$root/tb/gait_encoder_stream.sv"

rm -f "$out"
if ! vvp -n "$build/encode_prbs7.vvp" "+out=$out" "+words=$words" > "$build/encode_prbs7.log"; then
  cat "$build/encode_prbs7.log" >&2
  exit 1
fi

# one line of 0 and 1, 40 bits a word
expected=$((40 * words))
if [ ! -f "$out" ]; then
  echo "encode_prbs7.sh: $out not written" >&2
  exit 1
fi
lines=$(wc -l < "$out")
bits=$(tr -d '\n' < "$out" | tr -d '01' | wc -c)
count=$(tr -d '\n' < "$out" | wc -c)
if [ "$lines" -ne 1 ] || [ "$bits" -ne 0 ] || [ "$count" -ne "$expected" ]; then
  echo "encode_prbs7.sh: $out holds $count bits on $lines lines, expected $expected bits on one line" >&2
  exit 1
fi
echo "encode_prbs7.sh: $count bits written to $out"
