#!/bin/sh
# Builds and runs the self-checking Icarus test of rtl/selftest.sv; prints failures = N.
# Exits non-zero only when the test cannot be built or run; a failed case is a figure, not an error.
set -e
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_selftest.vvp" "$root/tests/logic/tb_selftest.sv" "$root/rtl/selftest.sv" "$root/rtl/clock_gate.sv"
vvp -n "$out/tb_selftest.vvp" > "$out/tb_selftest.log"
cat "$out/tb_selftest.log"
grep -q '^failures = [0-9][0-9]*$' "$out/tb_selftest.log"
