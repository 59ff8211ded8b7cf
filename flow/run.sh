#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  ap_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"

# ---- flow
# make runs from the work folder with WORK_HOME there, so no output lands
# in $FLOW_HOME.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ---- figures
PYTHONPATH="$root" python3 -m post.flow_metrics "$work/logs/ihp-sg13g2/ap_ctrl/base"
