#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, then its worst slack at slow and fast
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
config=$root/flow/config.mk
results=results/ihp-sg13g2/seq/base
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

mkdir -p "$work"
cd "$work"

# Flow
# Stale stages are cleared first, because make does not see changes to the configuration.
rm -rf results logs reports objects
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" > flow.log 2>&1; then
  tail -n 20 flow.log >&2
  fail "ORFS failed, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "no $results/$file"
done

# Route violations
metrics=logs/ihp-sg13g2/seq/base/5_2_route.json
[ -s "$metrics" ] || fail "no $metrics"
violations=$(sed -n 's/^.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\) *,\{0,1\} *$/\1/p' "$metrics")
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $metrics"

# Slack, one corner to a session
number='^-?[0-9]+\.[0-9]+$'
setup=
hold=
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" "print-$key" | sed -n "s/^$key: *//p")
  [ -n "$liberty" ] || fail "no $key in the flow's configuration"
  log=timing_$corner.log
  TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_RESULTS=$results TIMING_SDC=$root/flow/constraint.sdc \
    openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" > "$log" 2>&1 || fail "timing at $corner failed, see $work/$log"
  line=$(grep "^$corner corner: setup slack" "$log") || fail "no slack in $work/$log"
  echo "$line"
  corner_setup=$(echo "$line" | sed -n 's/.*setup slack \([^ ]*\) ns.*/\1/p')
  corner_hold=$(echo "$line" | sed -n 's/.*hold slack \([^ ]*\) ns.*/\1/p')
  [[ $corner_setup =~ $number && $corner_hold =~ $number ]] || fail "unreadable slack in $work/$log"
  setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN { if (b < a) print b; else print a }')
  hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN { if (b < a) print b; else print a }')
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
