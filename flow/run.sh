#!/bin/bash
# the stepper through the stock ORFS flow (ihp-sg13g2), then OpenSTA on the routed result at each
# corner; prints route_violations, setup_slack_ns, hold_slack_ns (doc/flow.md)
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/ogl_stepper/base
rm -rf "$work"
mkdir -p "$work"

# flow: two cores, as on CI
TIMEFORMAT='%R %U %S'
{ time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" \
    NUM_CORES=2 > "$work/make.log" 2>&1; } 2> "$work/flow_time.txt" || {
  tail -20 "$work/make.log" >&2
  echo "flow: the ORFS flow failed (log: $work/make.log)" >&2
  exit 1
}

# parasitics: the flow's RCX rules, 11 % up at slow and down at fast
for corner in slow:1.11 fast:0.89; do
  RESULTS="$results" RCX_RULES="$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules" FACTOR="${corner#*:}" \
    SPEF="$work/${corner%:*}.spef" openroad -no_init -exit -threads 1 flow/rc.tcl > "$work/rc_${corner%:*}.log" 2>&1 || {
    tail -20 "$work/rc_${corner%:*}.log" >&2
    echo "flow: extraction failed (log: $work/rc_${corner%:*}.log)" >&2
    exit 1
  }
done

# timing: each corner's Liberty and parasitics, the SDC as written
{ time RESULTS="$results" SDC=flow/ogl_stepper.sdc \
    SLOW_LIB="$lib/sg13g2_stdcell_slow_1p08V_125C.lib" FAST_LIB="$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    SLOW_SPEF="$work/slow.spef" FAST_SPEF="$work/fast.spef" \
    openroad -no_init -exit -threads 1 flow/sta.tcl > "$work/sta.txt" 2>&1; } 2> "$work/sta_time.txt" || {
  tail -20 "$work/sta.txt" >&2
  echo "flow: OpenSTA failed (log: $work/sta.txt)" >&2
  exit 1
}

read -r wall user sys < "$work/flow_time.txt"
read -r sta_wall sta_user sta_sys < "$work/sta_time.txt"
awk -v w="$wall" -v u="$user" -v s="$sys" -v sw="$sta_wall" -v su="$sta_user" -v ss="$sta_sys" \
  'BEGIN { printf "flow: ORFS wall %.0f s, CPU %.0f s; OpenSTA wall %.1f s, CPU %.1f s\n", w, u + s, sw, su + ss }' >&2
python3 flow/figures.py "$work"
