#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : stock OpenROAD flow of the pfd, then slack and violations
# ------------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit
cd "$(dirname "$0")/.."

root=$PWD
out=$root/build/pfd_flow
flow=(make -f "${FLOW_HOME:-}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2)

fail() { echo "error: $*" >&2; exit 1; }

for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD flow under FLOW_HOME"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Every run starts clean, so no figure is read from an earlier result.
rm -rf "$out"
mkdir -p "$out"
(cd "$out" && "${flow[@]}" > flow.log 2>&1) || fail "the flow failed, see build/pfd_flow/flow.log"

results=$out/results/ihp-sg13g2/pfd/base
reports=$out/reports/ihp-sg13g2/pfd/base
logs=$out/logs/ihp-sg13g2/pfd/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "the flow left no ${file#$root/}"
done

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

# The report lists each violation that the detailed router left, and its log
# closes with their number. Both must agree.
drc=$(awk '/^ *violation type/ { count++ } END { print count + 0 }' "$reports/5_route_drc.rpt")
logged=$(sed -nE 's/.*DRT-0199\]\s+Number of violations = ([0-9]+)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in ${logs#$root/}/5_2_route.log"
[ "$drc" -eq "$logged" ] || fail "5_route_drc.rpt lists $drc violations, the route log $logged"

# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

# the flow's own Liberty lists, one corner loaded at a time
corners=$(cd "$out" && "${flow[@]}" print-CORNERS | sed -n 's/^CORNERS: //p')
[ -n "$corners" ] || fail "the flow names no corners"

setup=()
hold=()
unrouted=0
for corner in $corners; do
  key=${corner^^}_LIB_FILES
  liberty=$(cd "$out" && "${flow[@]}" "print-$key" | sed -n "s/^$key: //p")
  [ -n "$liberty" ] || fail "the flow has no $key"
  log=$out/slack_$corner.log
  PFD_LIBERTY=$liberty PFD_RESULTS=$results PFD_SDC=$root/flow/pfd.sdc \
    openroad -no_init -no_splash -exit flow/slack.tcl > "$log" 2>&1 \
    || fail "slack at $corner failed, see ${log#$root/}"
  for name in setup_slack_ns hold_slack_ns unrouted_nets; do
    grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?\$" "$log" || fail "no $name in ${log#$root/}"
  done
  setup+=("$(sed -n 's/^setup_slack_ns = //p' "$log")")
  hold+=("$(sed -n 's/^hold_slack_ns = //p' "$log")")
  unrouted=$(sed -n 's/^unrouted_nets = //p' "$log")
done

least() { printf '%s\n' "$@" | sort -g | head -n 1; }

echo "setup_slack_ns = $(least "${setup[@]}")"
echo "hold_slack_ns = $(least "${hold[@]}")"
echo "violations = $((drc + unrouted))"
