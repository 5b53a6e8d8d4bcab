#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Gain-code testbench and reset test
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# compile and run
for bench in gain_code_tb reset_tb; do
  iverilog -g2012 -o "$out/$bench.vvp" "tb/$bench.sv" rtl/gain_code.sv
  vvp -n "$out/$bench.vvp" >"$out/$bench.log"
done

# exactly one figure line from each
status=0
for pair in gain_code_tb:failures reset_tb:unknown_outputs; do
  bench=${pair%%:*}
  figure=${pair#*:}
  lines=$(grep -E -c "^$figure = [0-9]+\$" "$out/$bench.log" || true)
  if [ "$lines" != 1 ]; then
    echo "$bench printed $lines lines of $figure" >&2
    status=1
    continue
  fi
  grep -E "^$figure = [0-9]+\$" "$out/$bench.log"
done
exit $status
