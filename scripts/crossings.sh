#!/usr/bin/env bash
# Runs each block's shortest bench once, nominal seed, at the crossings of the supply and temperature ranges.
set -uo pipefail
cd "$(dirname "$0")/.."

config=signoff/sacram.toml
benches="${BENCHES:-hold_snm write_margin half_select sense_offset periph header seq_spice}"

# corner and the setting moved to the other end of its range
crossings=(
  "ss_cold --at temp=70"
  "ff_hot --at vdd=1.0"
  "ff_hot --at temp=0"
  "sf_cold --at temp=70"
  "fs_hot --at temp=0"
)

for bench in $benches; do
  for crossing in "${crossings[@]}"; do
    # shellcheck disable=SC2086
    signoff sim "$config" "$bench" --corner $crossing --samples 0 2>&1 | grep -v "^Not a sign-off" | grep -v "^row "
  done
done
