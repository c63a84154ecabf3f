#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=$root/build/flow
logs=${SIGNOFF_DIR:-$work}
netlist=build/decoder/idac_logic.v
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for source in rtl/idac_decoder.sv rtl/idac_register.sv rtl/idac_logic.sv synth/logic.tcl; do
  [ "$netlist" -nt "$source" ] || fail "$netlist is missing or older than $source, run make decoder"
done

# every run starts empty, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work/timing" "$logs"
orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# place and route
start=$(date +%s)
(cd "$work" && "${orfs[@]}" finish) > "$logs/orfs.log" 2>&1 ||
  { tail -n 30 "$logs/orfs.log" >&2; fail "OpenROAD-flow-scripts failed, see $logs/orfs.log"; }
echo "place and route took $(( $(date +%s) - start )) s" >&2

# static timing of the routed design
settings=$(cd "$work" && "${orfs[@]}" print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
  print-SLOW_LIB_FILES print-FAST_LIB_FILES)
setting() {
  local value
  value=$(sed -n "s/^$1: *//p" <<< "$settings")
  [ -n "$value" ] || fail "the flow's configuration gives no $1"
  echo "$value"
}
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
route_log=$(setting LOG_DIR)/5_2_route.log
slow_libs=$(setting SLOW_LIB_FILES)
fast_libs=$(setting FAST_LIB_FILES)
(cd "$work" && RESULTS_DIR="$results" TIMING_DIR="$work/timing" SDC_FILE="$root/flow/idac_logic.sdc" \
  SLOW_LIB_FILES="$slow_libs" FAST_LIB_FILES="$fast_libs" \
  openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl") > "$logs/sta.log" 2>&1 ||
  { tail -n 30 "$logs/sta.log" >&2; fail "static timing failed, see $logs/sta.log"; }
if grep -q -E '^\[ERROR' "$logs/sta.log"; then
  fail "static timing reported an error, see $logs/sta.log"
fi
if [ -s "$work/timing/check_setup.txt" ]; then
  cat "$work/timing/check_setup.txt" >&2
  fail "check_setup found unconstrained or unclocked paths"
fi

# figures
status=0
python3 "$root/flow/report.py" \
  --setup slow="$work/timing/setup.slow.json" --setup fast="$work/timing/setup.fast.json" \
  --hold slow="$work/timing/hold.slow.json" --hold fast="$work/timing/hold.fast.json" \
  --drc "$reports/5_route_drc.rpt" --route-log "$route_log" \
  --start code --start lfp --start rst_n --end on --end lfp_on 2> "$logs/report.log" || status=$?
cat "$logs/report.log" >&2
echo "flow took $(( $(date +%s) - start )) s" >&2
exit "$status"
