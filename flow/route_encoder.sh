#!/usr/bin/env bash
# Encoder place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/encoder/base

# Check the flow and the PDK
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "route_encoder: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 1
fi
if [[ -z "${PDK_ROOT:-}" || ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]]; then
  echo "route_encoder: PDK_ROOT does not point at a sky130A install" >&2
  exit 1
fi
for tool in openroad yosys klayout make; do
  if ! command -v "$tool" > /dev/null; then
    echo "route_encoder: $tool not found" >&2
    exit 1
  fi
done

# Run the stock flow from synthesis to the final report
rm -rf "$work"
mkdir -p "$work"
echo "route_encoder: OpenROAD flow on sky130hd (log in build/flow/flow.log)"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  echo "route_encoder: the flow failed, see build/flow/flow.log" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi

# Check the routed views
for view in 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
  if [[ ! -s "$results/$view" ]]; then
    echo "route_encoder: the flow wrote no $view" >&2
    exit 1
  fi
done
grep -E '^(synth|floorplan|place|cts|route|finish|Total)' "$work/flow.log" | tail -n 20 | sed 's/^/route_encoder:   /' || true
echo "route_encoder: wrote build/flow/results/sky130hd/encoder/base/6_final.v and 6_final.spef"
