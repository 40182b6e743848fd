#!/bin/sh

cd "$(dirname "$0")/.." || exit 1
root=$(pwd)
work=$root/build/flow
platform=ihp-sg13g2
results=$work/results/$platform/nensign_scan/base
reports=$work/reports/$platform/nensign_scan/base
logs=$work/logs/$platform/nensign_scan/base
libs=$FLOW_HOME/platforms/$platform/lib

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

[ -n "$FLOW_HOME" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
command -v openroad > /dev/null || fail "openroad is not installed"
command -v yosys > /dev/null || fail "yosys is not installed"

# flow
rm -rf "$work"
mkdir -p "$work" || exit 1
begin=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NENSIGN_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; fail "the flow stopped (build/flow/flow.log)"; }
end=$(date +%s)
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb"
[ -f "$results/6_final.spef" ] || fail "no 6_final.spef"

# slack, one corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  NENSIGN_CORNER=$corner NENSIGN_LIBS=$lib NENSIGN_RESULTS=$results NENSIGN_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit -threads 2 flow/report.tcl > "$work/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing_$corner.log" >&2; fail "timing at $corner failed"; }
done

# figures
python3 flow/figures.py "$logs/5_2_route.json" "$work/timing_slow.log" "$work/timing_fast.log" || fail "figures missing"
echo "flow_seconds = $((end - begin))"
