#!/bin/bash
# Runs kick_bias once for each set of deck parameters, one after the other:
#   bash benches/trials/sweep_kick.sh CORNER NAME "a=1 b=2" [NAME "..."] ...
corner=$1
shift
while [ $# -ge 2 ]; do
  name=$1
  settings=$2
  shift 2
  arguments=()
  for setting in $settings; do
    arguments+=(--at "$setting")
  done
  signoff sim benches/trials.toml kick_bias --corner "$corner" "${arguments[@]}" --out "build/h/kb_${name}_$corner" > "build/h/kb_${name}_$corner.log" 2>&1
  printf '%-14s %s\n' "$name" "$(grep -E '^(bf50_mv|bf50_deg|vbce50_mv|vbce50_deg|vbce100_mv|vbce150_mv|vbce200_mv|vbce300_mv|vbce600_mv|vbce1000_mv|vbce_peak_mv|vbce_peak_hz|vbce_late_mv|bf_late_mv|vdd_least) *=' $(find build/h/kb_${name}_$corner/spec -name run.log | head -1) | awk '{printf "%s %.4g  ", $1, $3}')"
done
