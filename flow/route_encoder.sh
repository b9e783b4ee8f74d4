#!/usr/bin/env bash
# Encoder place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/encoder/base

# Check the flow, the PDK and the synthesised netlist
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "route_encoder: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 1
fi
if [[ -z "${PDK_ROOT:-}" || ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]]; then
  echo "route_encoder: PDK_ROOT does not point at a sky130A install" >&2
  exit 1
fi
for tool in openroad yosys klayout sta make python3; do
  if ! command -v "$tool" > /dev/null; then
    echo "route_encoder: $tool not found" >&2
    exit 1
  fi
done
if [[ ! -f "$root/build/encoder/encoder_synth.v" ]]; then
  echo "route_encoder: build/encoder/encoder_synth.v is missing, run make encoder first" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"

# Run KLayout's DRC on one thread from a copy of the platform's deck
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
if ! grep -q '^threads(4)$' "$deck"; then
  echo "route_encoder: $deck no longer sets threads(4)" >&2
  exit 1
fi
sed 's/^threads(4)$/threads(1)/' "$deck" > "$work/sky130hd.lydrc"

# Run the stock flow to the final report and DRC
echo "route_encoder: OpenROAD flow on sky130hd, NUM_CORES=${NUM_CORES:-2} (log in build/flow/flow.log)"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" finish drc > "$work/flow.log" 2>&1; then
  echo "route_encoder: the flow failed, see build/flow/flow.log" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi
for view in 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
  if [[ ! -s "$results/$view" ]]; then
    echo "route_encoder: the flow wrote no $view" >&2
    exit 1
  fi
done
grep '^output_drive:' "$work/flow.log" | sort -u | sed 's/^output_drive:/route_encoder:/'
sed -n -E 's/^(Total) +([0-9]+) +.*/route_encoder: flow took \2 s/p' "$work/flow.log" | tail -n 1
echo "route_encoder: wrote build/flow/results/sky130hd/encoder/base/6_final.{v,spef,gds}"

# Time the routed netlist at the three corners
for corner in tt ss_cold ff_hot; do
  python3 "$root/flow/encoder_delay.py" "$corner" > "$root/build/encoder/encoder_delay_$corner.txt"
  grep -E '^encoder_(delay_ns|input_cap_ff) =' "$root/build/encoder/encoder_delay_$corner.txt" | sed "s/^/route_encoder: $corner /"
done

echo "route_encoder: done"
