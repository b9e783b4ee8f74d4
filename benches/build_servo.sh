#!/usr/bin/env bash
# Servo controller build, with the encoder in the same d_cosim model
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/servo
vlnggen=/usr/local/share/ngspice/scripts/vlnggen

# Check the tools
for tool in ngspice verilator g++; do
  if ! command -v "$tool" > /dev/null; then
    echo "build_servo: $tool not found" >&2
    exit 1
  fi
done
if [[ ! -f "$vlnggen" ]]; then
  echo "build_servo: $vlnggen not found" >&2
  exit 1
fi

rm -rf "$out"
mkdir -p "$out"

# Build one d_cosim model for each group of transitions that the bench runs side by side, and one
# for all fifteen, which the tests run. vlnggen names a .sv build ".so" and exits with status 0 when
# Verilator fails, so each library is renamed and checked for its entry point.
for group in 1_5 6_10 11_15 1_15; do
  first=${group%_*}
  last=${group#*_}
  echo "build_servo: d_cosim model of transitions $first to $last (log in build/servo/$group/vlnggen.log)"
  mkdir -p "$out/$group"
  (
    cd "$out/$group"
    ngspice "$vlnggen" -- --top-module servo_cosim -GFIRST="$first" -GLAST="$last" -j 2 \
      "$root/benches/servo_cosim.sv" "$root/benches/servo_controller.sv" "$root/rtl/encoder_cosim.sv" \
      "$root/rtl/encoder.sv" < /dev/null > vlnggen.log 2>&1
  )
  symbols=$(nm -D "$out/$group/.so" 2> /dev/null || true)
  if ! grep -q ' T Cosim_setup$' <<< "$symbols"; then
    echo "build_servo: vlnggen did not build the model of $group, see build/servo/$group/vlnggen.log" >&2
    tail -n 20 "$out/$group/vlnggen.log" >&2
    exit 1
  fi
  mv "$out/$group/.so" "$out/servo_cosim_$group.so"
  echo "build_servo: wrote build/servo/servo_cosim_$group.so"
done
