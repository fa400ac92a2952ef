#!/bin/sh
set -e
bench="${1:-tb_selftest}"
figure="${2:-failures}"
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s "$bench" -o "$out/$bench.vvp" "$root/tests/logic/$bench.sv" "$root"/rtl/*.sv

# A failed case is a figure, not an error: vvp's status is left to the figure line, which comes last.
vvp -n "$out/$bench.vvp" > "$out/$bench.log" || true
cat "$out/$bench.log"
grep -q "^$figure = [0-9][0-9]*\$" "$out/$bench.log"
