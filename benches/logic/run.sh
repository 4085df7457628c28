#!/usr/bin/env bash
# Bench logic: tune_ctrl's self-checking testbench in Icarus.
set -euo pipefail
cd "$(dirname "$0")/../.."

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done

out=build/logic
mkdir -p "$out"
rm -f "$out/tb.vvp" "$out/vvp.log"

iverilog -g2012 -Wall -o "$out/tb.vvp" \
  rtl/tune_ctrl.sv benches/logic/master_model.sv benches/logic/tb_tune_ctrl.sv \
  || { echo "logic: compile failed" >&2; exit 1; }

vvp -n "$out/tb.vvp" > "$out/vvp.log" 2>&1 || { echo "logic: vvp failed" >&2; tail -20 "$out/vvp.log" >&2; exit 1; }

# misses in full are in build/logic/vvp.log
grep -m 40 '^logic miss:' "$out/vvp.log" || true
grep '^logic' "$out/vvp.log" | grep -v '^logic miss:' || true

for figure in failures reset_unknown; do
  line=$(grep -E "^$figure = [0-9]+$" "$out/vvp.log" | tail -n 1)
  [ -n "$line" ] || { echo "logic: no '$figure' line in $out/vvp.log" >&2; exit 1; }
  echo "$line"
done
