#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/seq_rtl
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/tb.vvp" -s tb_sacram_seq \
    "$root/rtl/sacram_seq.sv" "$root/tests/seq/tb_sacram_seq.sv"
vvp -n "$work/tb.vvp" | tee "$work/sim.log"

# A run that stops before its summary prints no figures and fails.
grep -q '^failures = ' "$work/sim.log"
grep -q '^unknown_outputs = ' "$work/sim.log"
