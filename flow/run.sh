#!/usr/bin/env bash
# Stock ORFS flow for sicfwd_top on sky130hd

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at ORFS flow/}"
export TMPDIR=/tmp
cores=${FLOW_CORES:-3}
work=$root/build/flow
log=$work/run.log
stages=${*:-synth floorplan place cts route finish}

# A whole run starts from nothing; named stages reuse what is built
if [ $# -eq 0 ]; then
  rm -rf "$work"
fi
mkdir -p "$work"
: > "$log"
echo "flow: sicfwd_top on sky130hd with $cores cores, log in build/flow/run.log"

start=$SECONDS
for stage in $stages; do
  began=$SECONDS

  # Write metrics only in the final report, which the figures come from
  metrics=1
  if [ "$stage" = finish ]; then
    metrics=0
  fi

  if ! make -C "$FLOW_HOME" \
      DESIGN_CONFIG="$root/flow/config.mk" \
      FLOW_HOME="$FLOW_HOME" \
      WORK_HOME="$work" \
      NUM_CORES="$cores" \
      SKIP_REPORT_METRICS="$metrics" \
      "$stage" >> "$log" 2>&1; then
    tail -n 30 "$log"
    echo "flow: stage $stage failed" >&2
    exit 1
  fi
  echo "flow: $stage done in $((SECONDS - began)) s"
done

# CPU time of every child, from the shell's own accounting
read -r _ _ child_user child_system < <(times | tr '\n' ' ')
cpu=$(awk -v user="$child_user" -v system="$child_system" 'BEGIN {
  split(user, u, "m"); split(system, s, "m"); sub("s", "", u[2]); sub("s", "", s[2])
  printf "%.0f", 60 * (u[1] + s[1]) + u[2] + s[2] }')
echo "flow: $((SECONDS - start)) s wall, $cpu CPU seconds"
