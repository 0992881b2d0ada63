#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
out=$work/stage_ctrl
results=$work/results/sky130hd/stage_ctrl/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

# a stale report must never stand in for this run's own
rm -rf "$work"
mkdir -p "$out"

if ! "${orfs[@]}" finish > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log"
  echo "the flow failed, see $out/flow.log"
  exit 1
fi

cp "$results/1_2_yosys.v" "$out/synth.v"
cp "$results/6_final.v" "$out/final.v"
cp "$results/6_final.spef" "$out/final.spef"

# each corner alone, with the views that the flow repaired at
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  if ! LIBERTY=$lib NETLIST=$out/final.v SPEF=$out/final.spef SDC=$root/flow/constraint.sdc \
      sta -no_init -exit "$root/flow/timing.tcl" > "$out/timing_$corner.rpt" 2>&1; then
    tail -20 "$out/timing_$corner.rpt"
    echo "timing at the $corner corner failed"
    exit 1
  fi
done

cd "$root"
python3 -m tenpull.flow "$work"
