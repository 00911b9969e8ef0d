#!/bin/sh
# Runs from the project's root, as signoff starts it.
set -e

: "${FLOW_HOME:?must name the ORFS flow folder}" "${PDK_ROOT:?must name the folder of sky130A}"

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/trim_flow}")/orfs
results="$work/results/sky130hd/licq_trim/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

run() {
  log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 40 "$log"
    echo "error: $1 failed, see $log"
    exit 1
  fi
}

# STOCK FLOW
# One thread, because on 200 cells the flow's threads cost more CPU time than they save.
rm -rf "$work"
mkdir -p "$work"
run "$work/flow.log" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=1 finish

# TIMING, ONE CORNER A SESSION
export TRIM_RESULTS="$results" TRIM_SDC="$root/flow/trim.sdc"
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  export TRIM_LIBERTY="$liberty/sky130_fd_sc_hd__${corner#*:}.lib"
  run "$work/sta_${corner%%:*}.log" openroad -no_splash -threads 1 -exit flow/trim_sta.tcl
done

# ROUTED DATABASE
run "$work/route.log" openroad -no_splash -threads 1 -exit flow/trim_route.tcl

python3 -m licq.flow_figures --route "$work/route.log" slow="$work/sta_slow.log" fast="$work/sta_fast.log"
