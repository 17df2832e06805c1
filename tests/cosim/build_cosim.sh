#!/bin/bash
# Verilator library of the calibration sequencer for d_cosim

case "${1:-}" in
  -h|--help) echo "usage: tests/cosim/build_cosim.sh -- build the Verilator library of the calibration sequencer for d_cosim in build/logic"; exit 0 ;;
esac

set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/logic

die() {
  echo "error: $*" >&2
  exit 1
}

for tool in ngspice verilator g++; do
  command -v "$tool" >/dev/null 2>&1 || die "$tool not found"
done
mkdir -p "$out"
cd "$out" || die "no $out"
rm -rf cal_sar_cosim_obj_dir cal_sar_cosim.so cal_sar_cosim.inc

# Wrap the sources in one .v file, because vlnggen names the library after it
printf '`include "%s"\n' "$root/rtl/cal_sar.sv" "$root/rtl/cal_sar_cosim.sv" > cal_sar_cosim.v

echo "build build/logic/cal_sar_cosim.so with ngspice vlnggen"
ngspice vlnggen -- --top-module cal_sar_cosim cal_sar_cosim.v > vlnggen.log 2>&1
[ -f cal_sar_cosim.so ] || { tail -20 vlnggen.log >&2; die "vlnggen made no library"; }

# Give decks a model line that they can include from the project root
echo ".model cal_sar_seq d_cosim simulation=\"$out/cal_sar_cosim.so\" delay=100p" > cal_sar_cosim.inc
echo "wrote build/logic/cal_sar_cosim.inc"
