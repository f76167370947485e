#!/usr/bin/env bash
# SHIM logic through the stock flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Start from an empty run folder
rm -rf "$run"/logs "$run"/objects "$run"/reports "$run"/results "$run"/flow.log

# Run the flow from Verilog to GDS
# Yosys's abc hangs where TMPDIR is long, so keep it short.
echo "flow: shim_logic on ihp-sg13g2 into $run"
start=$SECONDS
status=0
TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
  NUM_CORES="${NUM_CORES:-2}" > "$run/flow.log" 2>&1 &
make_pid=$!
while kill -0 "$make_pid" 2> /dev/null; do
  sleep 15
  stage=$(ls -t "$run"/logs/ihp-sg13g2/shim_logic/base/*.log 2> /dev/null | head -1 || true)
  stage=$(basename "${stage:-starting}" | sed -E 's/(\.tmp)?\.log$//')
  echo "flow: $(( SECONDS - start )) s, at $stage"
done
wait "$make_pid" || status=$?
if [ "$status" -ne 0 ]; then
  tail -40 "$run/flow.log" >&2
  echo "flow: failed after $(( SECONDS - start )) s (exit $status), log in $run/flow.log" >&2
  exit 1
fi
echo "flow: done in $(( SECONDS - start )) s"

# Read the figures from the flow's reports
python3 "$root/bench/post_flow.py" "$run"
