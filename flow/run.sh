#!/bin/sh
# Runs the test controller through the ORFS flow and prints its routed figures.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/test_controller/base
routed_metrics=$work/logs/ihp-sg13g2/test_controller/base/5_2_route.json

# The flow runs on its own make, with none of the caller's flags.
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# A figure must never come from an older run.
rm -rf "$work"
mkdir -p "$work/timing"

if ! orfs finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow failed, log $work/flow.log" >&2
  exit 1
fi

# Each corner is timed on its own, with the Liberty that the flow repaired against.
for corner in slow fast; do
  name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$(orfs -s "print-$name" | sed -n "s/^$name: *//p")
  if [ -z "$liberty" ]; then
    echo "no $name in the flow's settings" >&2
    exit 1
  fi

  log=$work/timing/sta_$corner.log
  if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results \
      FLOW_REPORTS=$work/timing FLOW_SDC=$root/flow/constraint.sdc \
      sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1; then
    tail -20 "$log" >&2
    echo "timing at $corner failed" >&2
    exit 1
  fi
  # A get_ports that finds nothing only warns, and its constraint is lost.
  if grep -q -i "warning\|error" "$log"; then
    cat "$log" >&2
    echo "timing at $corner gave warnings" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" "$routed_metrics" "$work/timing"
