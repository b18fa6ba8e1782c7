#!/bin/bash
# The kit's stock OpenROAD flow on the control logic: flow/flow.sh WORK_DIR [TARGET]
# TARGET is an ORFS make target: finish (the default) routes, synth stops after synthesis.
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: flow/flow.sh WORK_DIR [TARGET]" >&2
    exit 2
fi
target=${2:-finish}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# one thread a run, so two flows can share the machine
/usr/bin/time -o "$work/flow_time.txt" -f 'wall_s %e
user_s %U
system_s %S' \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 "$target" \
    >"$work/flow.log" 2>&1 || { echo "flow failed: see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 1; }
cat "$work/flow_time.txt"
