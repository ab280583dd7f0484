#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=$root/build/seq_flow
rm -rf "$work"
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/seq/config.mk" \
    SACRAM_ROOT="$root" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }
