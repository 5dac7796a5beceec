#!/usr/bin/env bash
# Wake-up timer through the ORFS flow, with its final figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}"

if [[ $# -ge 1 ]]; then
  run=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
  run=$SIGNOFF_DIR/flow
else
  run=$root/build/flow
fi
mkdir -p "$run"
run=$(cd "$run" && pwd)

fail() {
  echo "flow: $1" >&2
  if [[ -f ${2:-} ]]; then
    tail -n 30 "$2" >&2
  fi
  exit 1
}

# ORFS skips steps whose results look newer than their inputs, and our own
# flow files are not among those inputs, so every run starts empty.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# Run from inside the run folder, since OpenRCX drops a scratch file in the
# working directory. MAKEFLAGS is cleared so that variables given to a calling
# make (CORNER among them) do not reach the flow.
orfs=(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL
      make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$run" NUM_CORES=1)

# Flow
log=$run/flow.log
(cd "$run" && "${orfs[@]}" finish) > "$log" 2>&1 || fail "ORFS failed, see $log" "$log"

results=$run/results/ihp-sg13g2/wake_timer/base
reports=$run/reports/ihp-sg13g2/wake_timer/base
logs=$run/logs/ihp-sg13g2/wake_timer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
  [[ -s $file ]] || fail "ORFS left no $file" "$log"
done

# Corner libraries, as the flow used them
libraries=$(cd "$run" && "${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES) \
  || fail "cannot read the corner libraries from the flow's settings"
slow_libs=$(sed -n 's/^SLOW_LIB_FILES: *//p' <<< "$libraries")
fast_libs=$(sed -n 's/^FAST_LIB_FILES: *//p' <<< "$libraries")
[[ -n $slow_libs && -n $fast_libs ]] || fail "no slow or fast Liberty in the flow's settings"

# Final timing, one corner loaded at a time
for corner in slow fast; do
  libs=${corner}_libs
  (cd "$run" && TIMER_CORNER=$corner TIMER_LIBS=${!libs} \
    TIMER_ODB=$results/6_final.odb TIMER_SPEF=$results/6_final.spef \
    WAKE_TIMER_SDC=$root/flow/constraint.sdc TIMER_REPORT=$run/timing_$corner.rpt \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl") > "$run/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $run/timing_$corner.log" "$run/timing_$corner.log"
done

# Figures
python3 "$root/tools/flow_report.py" \
  --slow "$run/timing_slow.rpt" --fast "$run/timing_fast.rpt" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
