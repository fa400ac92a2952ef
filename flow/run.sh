#!/bin/sh
set -eu
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
: "${FLOW_HOME:?the stock flow is not installed}"
mkdir -p "$work"

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
    NUM_CORES=2 "$@"
}

# FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! orfs > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "logic_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
# make run pipes OpenROAD through tee, so its exit status is lost: a figure that is missing fails here.
orfs run RUN_SCRIPT="$root/flow/report.tcl" > "$work/report.log" 2>&1 || true
figures="$(grep -E '^[a-z_]+ = -?[0-9][0-9.e+-]*$' "$work/report.log" || true)"
for name in route_violations setup_slack_ns hold_slack_ns derate_pct; do
  if ! echo "$figures" | grep -q "^$name = "; then
    grep -E 'Error|ERROR' "$work/report.log" >&2 || true
    echo "logic_flow: no $name in $work/report.log" >&2
    exit 1
  fi
done
echo "$figures"
