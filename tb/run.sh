#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : Icarus runs of the pfd testbench and reset test
# ------------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit
cd "$(dirname "$0")/.."

out=build/pfd_rtl

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
mkdir -p "$out"

# compile and run one testbench, then read NAME from its summary line
run() {
  local bench=$1 name=$2 log="$out/$1.log" summary value
  rm -f "$out/$bench.vvp" "$log"
  iverilog -g2012 -Wall -o "$out/$bench.vvp" -s "$bench" "tb/$bench.sv" rtl/pfd.sv
  vvp -n "$out/$bench.vvp" > "$log" || { echo "error: $bench failed, see $log" >&2; exit 1; }
  summary=$(grep '^summary: ' "$log" | tail -n 1) || true
  value=$(sed -nE "s/^summary: checks = [1-9][0-9]* .*\b$name = ([0-9]+)\$/\1/p" <<< "$summary")
  [ -n "$value" ] || { echo "error: no summary line in $log" >&2; exit 1; }
  echo "$value"
}

failures=$(run pfd_tb failures)
unknowns=$(run pfd_reset_tb unknown_outputs)

echo "failures = $failures"
echo "unknown_outputs = $unknowns"
