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

# Build the d_cosim model.
# vlnggen names a .sv build ".so" and exits with status 0 when Verilator fails,
# so the library is renamed and checked for its entry point.
echo "build_servo: d_cosim model (log in build/servo/vlnggen.log)"
(
  cd "$out"
  ngspice "$vlnggen" -- --top-module servo_cosim -j 2 "$root/benches/servo_cosim.sv" \
    "$root/benches/servo_controller.sv" "$root/rtl/encoder_cosim.sv" "$root/rtl/encoder.sv" \
    < /dev/null > vlnggen.log 2>&1
)
symbols=$(nm -D "$out/.so" 2> /dev/null || true)
if ! grep -q ' T Cosim_setup$' <<< "$symbols"; then
  echo "build_servo: vlnggen did not build the model, see build/servo/vlnggen.log" >&2
  tail -n 20 "$out/vlnggen.log" >&2
  exit 1
fi
mv "$out/.so" "$out/servo_cosim.so"
echo "build_servo: wrote build/servo/servo_cosim.so"
