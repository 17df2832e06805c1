#!/bin/bash
# Stock OpenROAD flow on cal_sar

case "${1:-}" in
  -h|--help) echo "usage: flow/run_flow.sh -- run the OpenROAD flow on cal_sar in build/flow and check its reports"; exit 0 ;;
esac

set -u -o pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2
results=$work/results/$platform/cal_sar/base
logs=$work/logs/$platform/cal_sar/base

die() {
  echo "error: $*" >&2
  exit 1
}

# Check the tools and the flow
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not point at the flow"
for tool in make yosys openroad klayout python3 iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || die "$tool not found"
done

# Check the kit's own Liberty, which signs off the timing in place of the flow's copies
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
libs=$PDK_ROOT/$platform/libs.ref/sg13g2_stdcell/lib
slow_lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib
[ -s "$slow_lib" ] && [ -s "$fast_lib" ] || die "corner Liberty missing under $libs"

# Run the flow on two threads
rm -rf "$work"
mkdir -p "$work"
echo "run the stock flow on $platform (log in build/flow/flow.log)"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish 2>&1 \
  | tee "$work/flow.log" | grep --line-buffered -E "^Running .*, stage " | sed -u 's/^Running /  /'
[ "${PIPESTATUS[0]}" -eq 0 ] || die "flow failed, see build/flow/flow.log"
echo "flow took $(( $(date +%s) - start )) s"
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || die "flow left no $file"
done

# Count the router's DRC and antenna violations
route_violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
EOF
) || die "no route metrics in $logs/5_2_route.json"

# Rerun the logic benches on the routed netlist
cells=$FLOW_HOME/platforms/$platform/verilog/sg13g2_stdcell.v
for bench in cal_sar_tb cal_sar_reset_tb; do
  sources="$root/tb/$bench.sv"
  [ "$bench" = cal_sar_tb ] && sources="$root/tb/ota_latch_model.sv $sources"
  echo "run $bench on the routed netlist (log in build/flow/${bench}_gate.log)"
  iverilog -g2012 -Wno-timescale -o "$work/${bench}_gate.vvp" $sources "$results/6_final.v" "$cells" \
    > "$work/${bench}_gate.build.log" 2>&1 || die "$bench does not build on the routed netlist"
  vvp -n "$work/${bench}_gate.vvp" > "$work/${bench}_gate.log" 2>&1 || die "$bench stopped on the routed netlist"
  grep -q -E "^(failures|reset_unknowns) = 0$" "$work/${bench}_gate.log" || die "routed netlist fails $bench"
done

# Time the final database at each corner with the kit's Liberty
for corner in slow fast; do
  lib=$slow_lib
  [ "$corner" = fast ] && lib=$fast_lib
  echo "time the $corner corner (log in build/flow/sta_$corner.log, paths in build/flow/sta_$corner.rpt)"
  STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_LIBERTY=$lib \
  STA_SDC=$root/flow/cal_sar.sdc STA_REPORT=$work/sta_$corner.rpt \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || die "timing at $corner failed, see build/flow/sta_$corner.log"
  [ -s "$work/sta_$corner.rpt" ] || die "no timing report at $corner"
done

# Read the slack, limit violations and unconstrained pins of both corners
echo "read the timing logs"
python3 "$root/flow/read_timing.py" --sdc "$root/flow/cal_sar.sdc" \
  slow="$work/sta_slow.log" fast="$work/sta_fast.log" || die "timing logs do not pass their reader"
echo "route_violations = $route_violations"
