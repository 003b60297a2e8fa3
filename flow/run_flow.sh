#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

# Make cannot take a path with a blank in DESIGN_CONFIG or WORK_HOME.
case $root in
  *' '*) echo "run_flow: the project path has a blank, which the flow's make cannot take" >&2; exit 1;;
esac
test -f "$FLOW_HOME/Makefile" || { echo "run_flow: no flow under $FLOW_HOME" >&2; exit 1; }

# FLOW
# A fresh run folder each time, so that no figure comes from an older run.
rm -rf "$work"
mkdir -p "$work" || exit 1
start=$(date +%s)
# The flow's own make runs its steps in order; a job server handed down from a
# parallel project make would start them out of order.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1); then
  tail -n 40 "$work/flow.log"
  echo "run_flow: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "run_flow: flow took $(( $(date +%s) - start )) s"

# FIGURES
python3 flow/flow_figures.py "$work" || exit 1
