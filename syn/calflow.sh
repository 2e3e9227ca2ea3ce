#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$(realpath "${1:-$root/rtl/babra_cal.sv}")
build=$root/build/calflow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$build/results/ihp-sg13g2/babra_cal/base

[ -f "$rtl" ] || { echo "calflow: no RTL at $rtl" >&2; exit 1; }
command -v openroad > /dev/null || { echo "calflow: openroad not found" >&2; exit 1; }

# FLOW
rm -rf "$build"
mkdir -p "$build"
export CALFLOW_SYN=$root/syn
export CALFLOW_RTL=$rtl
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/syn/babra_cal.mk" WORK_HOME="$build" \
     NUM_CORES=2 > "$build/flow.log" 2>&1; then
  tail -n 30 "$build/flow.log" >&2
  echo "calflow: the flow failed, see $build/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# SIGN-OFF CORNERS
# One corner is loaded at a time, because a session with both mixes their clock latencies.
export CALFLOW_RESULTS=$results
export CALFLOW_SETRC=$platform/setRC.tcl
export CALFLOW_RCX_RULES=$platform/rcx_patterns.rules
for corner in slow fast; do
  if [ $corner = slow ]; then
    lib=sg13g2_stdcell_slow_1p08V_125C.lib
    factor=1.11
  else
    lib=sg13g2_stdcell_fast_1p32V_m40C.lib
    factor=0.89
  fi
  CALFLOW_CORNER=$corner CALFLOW_LIB=$platform/lib/$lib CALFLOW_RC_FACTOR=$factor CALFLOW_SPEF=$build/$corner.spef \
    openroad -no_init -no_splash -exit "$root/syn/calflow_sta.tcl" > "$build/sta_$corner.log" 2>&1 \
    || { tail -n 30 "$build/sta_$corner.log" >&2; echo "calflow: timing at $corner failed" >&2; exit 1; }
done

# FIGURES
python3 "$root/measure/calflow.py" --route "$build/logs/ihp-sg13g2/babra_cal/base/5_2_route.json" \
  --drc "$build/reports/ihp-sg13g2/babra_cal/base/5_route_drc.rpt" \
  --corner "slow=$build/sta_slow.log" --corner "fast=$build/sta_fast.log"
