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

# Sum the CPU time of every finished child
# The shell's times builtin must run in this shell and not in a subshell, whose children differ.
child_cpu() {
  times > "$work/times.txt"
  cpu_seconds=$(awk 'NR == 2 {
    split($1, user, "m"); split($2, kernel, "m"); sub("s", "", user[2]); sub("s", "", kernel[2])
    printf "%.0f", 60 * (user[1] + kernel[1]) + user[2] + kernel[2] }' "$work/times.txt")
}

start=$SECONDS
for stage in $stages; do
  began=$SECONDS
  child_cpu
  used=$cpu_seconds

  # Write metrics only in the final report, which the figures come from
  metrics=1
  if [ "$stage" = finish ]; then
    metrics=0
  fi

  # Finish with the reports and the final netlist and SDC, and without the GDS
  targets=$stage
  if [ "$stage" = finish ]; then
    place=sky130hd/sicfwd/base
    targets="$work/logs/$place/6_report.log $work/results/$place/6_final.v $work/results/$place/6_final.sdc"
  fi

  if ! make -C "$FLOW_HOME" \
      DESIGN_CONFIG="$root/flow/config.mk" \
      FLOW_HOME="$FLOW_HOME" \
      WORK_HOME="$work" \
      NUM_CORES="$cores" \
      SKIP_REPORT_METRICS="$metrics" \
      $targets >> "$log" 2>&1; then
    tail -n 30 "$log"
    echo "flow: stage $stage failed" >&2
    exit 1
  fi
  child_cpu
  echo "flow: $stage done in $((SECONDS - began)) s wall, $((cpu_seconds - used)) CPU seconds"
done

echo "flow: $((SECONDS - start)) s wall, $cpu_seconds CPU seconds"
