#!/bin/bash
# Calibration logic benches

case "${1:-}" in
  -h|--help) echo "usage: tb/run_logic.sh -- lint, build and run the calibration logic benches in build/logic"; exit 0 ;;
esac

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/logic
mkdir -p "$out"
cd "$root"

die() {
  echo "error: $*" >&2
  exit 1
}

# Check the tools
for tool in verilator iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || die "$tool not found"
done

# Lint the sequencer and its co-simulation wrapper
echo "lint rtl/cal_sar.sv and rtl/cal_sar_cosim.sv with Verilator"
verilator --lint-only -Wall --top-module cal_sar_cosim rtl/cal_sar.sv rtl/cal_sar_cosim.sv \
  > "$out/lint.log" 2>&1 || { cat "$out/lint.log" >&2; die "lint failed"; }

# Build and run the self-checking bench
echo "build the self-checking bench"
iverilog -g2012 -Wall -Wno-timescale -o "$out/cal_sar_tb.vvp" \
  tb/ota_latch_model.sv tb/cal_sar_tb.sv rtl/cal_sar.sv \
  > "$out/cal_sar_tb.build.log" 2>&1 || { cat "$out/cal_sar_tb.build.log" >&2; die "bench build failed"; }
echo "run the self-checking bench (log in build/logic/cal_sar_tb.log)"
vvp -n "$out/cal_sar_tb.vvp" > "$out/cal_sar_tb.log" 2>&1 || die "bench stopped with an error"
grep -q "^cal_sar testbench complete" "$out/cal_sar_tb.log" || die "bench did not reach its end"
grep -E "^(release|sweep|[0-9]+ )" "$out/cal_sar_tb.log" | sed 's/^/  /'
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/cal_sar_tb.log")
[ -n "$failures" ] || die "bench printed no failure count"

# Build and run the reset test
echo "build the Icarus reset test"
iverilog -g2012 -Wall -Wno-timescale -o "$out/cal_sar_reset_tb.vvp" \
  tb/cal_sar_reset_tb.sv rtl/cal_sar.sv \
  > "$out/cal_sar_reset_tb.build.log" 2>&1 || { cat "$out/cal_sar_reset_tb.build.log" >&2; die "reset test build failed"; }
echo "run the reset test (log in build/logic/cal_sar_reset_tb.log)"
vvp -n "$out/cal_sar_reset_tb.vvp" > "$out/cal_sar_reset_tb.log" 2>&1 || die "reset test stopped with an error"
grep -q "^cal_sar reset test complete" "$out/cal_sar_reset_tb.log" || die "reset test did not reach its end"
grep -E "^[0-9]+ samples" "$out/cal_sar_reset_tb.log" | sed 's/^/  /'
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/cal_sar_reset_tb.log")
[ -n "$unknowns" ] || die "reset test printed no count"

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
