#!/bin/sh
# Logic bench and reset test of the test controller, in Icarus around the receiver model
set -u

root=$(cd "$(dirname "$0")/.." && pwd)

# The value of the one "NAME = N" line of a log, N a whole number
figure() {
  awk -v name="$2" '
    $1 == name && $2 == "=" { lines++; value = $3; whole = NF == 3 && $3 ~ /^[0-9]+$/ }
    END { if (lines != 1 || !whole) exit 1; print value }' "$1" 2>/dev/null || {
    echo "$1: no single whole-number $2" >&2
    return 1
  }
}

if [ "${1:-}" = "--figure" ]; then
  figure "$2" "$3"
  exit $?
fi

out=${SIGNOFF_DIR:-$root/build/logic}
params=$root/tests/cases/model_params_tt.txt
mkdir -p "$out"

for bench in tb_logic tb_reset; do
  iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" "$root/model/moswur_model.sv" \
    "$root/rtl/test_controller.sv" "$root/model/$bench.sv" > "$out/$bench.build.log" 2>&1 || {
    cat "$out/$bench.build.log"
    echo "$bench: compile failed" >&2
    exit 1
  }
done

for bench in tb_logic tb_reset; do
  vvp -n "$out/$bench.vvp" +params="$params" > "$out/$bench.log" 2>&1 || {
    tail -20 "$out/$bench.log"
    echo "$bench: run failed" >&2
    exit 1
  }
done

grep '^FAIL' "$out/tb_logic.log" | head -20
grep '^unknown' "$out/tb_reset.log" | head -20
failures=$(figure "$out/tb_logic.log" failures) || exit 1
checks=$(figure "$out/tb_logic.log" checks) || exit 1
unknowns=$(figure "$out/tb_reset.log" reset_unknowns) || exit 1
echo "failures = $failures"
echo "checks = $checks"
echo "reset_unknowns = $unknowns"
