#!/usr/bin/env bash
# Prints how many whole-macro runs fit in the memory available now.
set -euo pipefail

per_run_kb=3500000    # 3.5 GB a whole-macro run; the measured peak is 3.18 GB
most=7

available_kb=$(awk '/^MemAvailable:/ {print $2}' /proc/meminfo)
[ -n "$available_kb" ] || { echo "jobs: no MemAvailable in /proc/meminfo" >&2; exit 1; }

# One run's room stays free for everything else on the machine.
jobs=$(( available_kb * 1024 / 1000 / per_run_kb - 1 ))
[ "$jobs" -le "$most" ] || jobs=$most
[ "$jobs" -ge 1 ] || { echo "jobs: $available_kb kB available, too little for one whole-macro run and a spare" >&2; exit 1; }
echo "$jobs"
