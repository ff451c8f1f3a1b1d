#!/bin/sh
# Model testbench in Verilator, built into the folder given as OUT/tb_model
set -e
out=$1
root=$(cd "$(dirname "$0")/.." && pwd)
[ -n "$out" ] || { echo "usage: model/verilate.sh OUT" >&2; exit 2; }
rm -rf "$out"
mkdir -p "$out"
verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style --top-module tb_model \
  -Mdir "$out" -o tb_model "$root/model/moswur_model.sv" "$root/rtl/test_controller.sv" \
  "$root/model/tb_model.sv" > "$out/verilator.log" 2>&1 || { tail -20 "$out/verilator.log" >&2; exit 1; }
