#!/usr/bin/env bash
# Prints how many whole-macro runs fit at once: the smaller of what the memory allows and the cores
# that this process may use. JOBS_MEMINFO, JOBS_CGROUP and JOBS_CORES stand in for the machine in tests.
set -euo pipefail

per_run_kb=3500000    # 3.5 GB a whole-macro run; the measured peak is 3.23 GB
most=7

fail() { echo "jobs: $*" >&2; exit 1; }
number() { [[ "$1" =~ ^[0-9]+$ ]]; }

# MEMORY AVAILABLE
meminfo=${JOBS_MEMINFO:-/proc/meminfo}
[ -r "$meminfo" ] || fail "cannot read $meminfo"
available_kb=$(awk '$1 == "MemAvailable:" && $3 == "kB" {print $2}' "$meminfo")
number "$available_kb" || fail "no MemAvailable in kB in $meminfo"

# CGROUP LIMIT
# Version 2 keeps memory.max and memory.current, version 1 memory.limit_in_bytes and
# memory.usage_in_bytes. A limit above 2^60 bytes is no limit.
cgroup_folders() {
  if [ -n "${JOBS_CGROUP:-}" ]; then
    echo "$JOBS_CGROUP"
    return
  fi
  local own
  own=$(awk -F: '$1 == "0" {print $3}' /proc/self/cgroup 2>/dev/null || true)
  [ -n "$own" ] && echo "/sys/fs/cgroup$own"
  own=$(awk -F: '$2 ~ /(^|,)memory(,|$)/ {print $3}' /proc/self/cgroup 2>/dev/null || true)
  [ -n "$own" ] && echo "/sys/fs/cgroup/memory$own"
  echo /sys/fs/cgroup/memory
  echo /sys/fs/cgroup
}

while read -r folder; do
  limit_file=""
  for pair in "memory.max memory.current" "memory.limit_in_bytes memory.usage_in_bytes"; do
    set -- $pair
    if [ -r "$folder/$1" ] && [ -r "$folder/$2" ]; then
      limit_file=$folder/$1
      usage_file=$folder/$2
      break
    fi
  done
  [ -n "$limit_file" ] || continue
  limit=$(cat "$limit_file")
  usage=$(cat "$usage_file")
  [ "$limit" = "max" ] && break
  number "$limit" && number "$usage" || fail "garbled cgroup figures in $folder: '$limit' and '$usage'"
  [ "${#limit}" -ge 19 ] && break
  room_kb=$(( (limit - usage) / 1024 ))
  [ "$room_kb" -lt "$available_kb" ] && available_kb=$room_kb
  break
done < <(cgroup_folders)

# One run's room stays free for everything else on the machine.
memory_jobs=$(( available_kb * 1024 / 1000 / per_run_kb - 1 ))

# CORES
# nproc follows the CPU affinity, so taskset limits it as a smaller machine would.
cores=${JOBS_CORES:-$(nproc)}
number "$cores" && [ "$cores" -ge 1 ] || fail "garbled core count '$cores'"

jobs=$memory_jobs
[ "$cores" -lt "$jobs" ] && jobs=$cores
[ "$jobs" -le "$most" ] || jobs=$most
[ "$jobs" -ge 1 ] || fail "$available_kb kB available, too little for one whole-macro run and a spare"
echo "$jobs"
