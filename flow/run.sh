#!/usr/bin/env bash
# Stock OpenROAD flow of vco_ctrl, then per-corner OpenSTA on the routed files.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"

# EMPTY RESULTS
rm -rf "$work"
mkdir -p "$work"
stamp="$work/.start"
touch "$stamp"

# STOCK FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "flow: make finish failed" >&2; exit 1; }

results="$work/results/ihp-sg13g2/vco_ctrl/base"
logs="$work/logs/ihp-sg13g2/vco_ctrl/base"
route_json="$logs/5_2_route.json"

# FRESH REPORTS ONLY
for f in "$results/6_final.v" "$results/6_final.sdc" "$results/6_final.spef" \
         "$results/6_final.odb" "$route_json"; do
  if [ ! -s "$f" ] || [ ! "$f" -nt "$stamp" ]; then
    echo "flow: $f is missing or older than this run" >&2
    exit 1
  fi
done

# PER-CORNER TIMING
FLOW_RESULTS="$results" PLATFORM_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib" \
  sta -no_init -no_splash -exit "$here/sta.tcl" > "$work/sta.log" 2>&1 \
  || { tail -20 "$work/sta.log" >&2; echo "flow: OpenSTA failed" >&2; exit 1; }

python3 "$here/figures.py" "$work/sta.log" "$route_json"
