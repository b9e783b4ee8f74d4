#!/usr/bin/env bash
# Encoder build
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/encoder
vlnggen=/usr/local/share/ngspice/scripts/vlnggen

# Check the tools and the PDK
if [[ -z "${PDK_ROOT:-}" || ! -d "$PDK_ROOT/sky130A" ]]; then
  echo "build_encoder: PDK_ROOT does not point at a sky130A install" >&2
  exit 1
fi
for tool in yosys ngspice verilator g++ python3; do
  if ! command -v "$tool" > /dev/null; then
    echo "build_encoder: $tool not found" >&2
    exit 1
  fi
done
if [[ ! -f "$vlnggen" ]]; then
  echo "build_encoder: $vlnggen not found" >&2
  exit 1
fi

rm -rf "$out"
mkdir -p "$out"

# Synthesise onto sky130_fd_sc_hd
echo "build_encoder: synthesis (log in build/encoder/synth.log)"
yosys -q -l "$out/synth.log" -c "$root/flow/synth.tcl"
sed -n -E 's/^ +([0-9]+) +[0-9.]+ +(cells|sky130_fd_sc_hd__.*)$/build_encoder:   \1 \2/p' "$out/encoder_stat.txt"

# Put the latest input of each NAND on its fastest pin
echo "build_encoder: NAND input order"
python3 "$root/flow/order_pins.py" "$out/encoder_synth.v"

# Write the kit-cell SPICE netlist
echo "build_encoder: SPICE netlist"
python3 "$root/flow/cells_to_spice.py" "$out/encoder_synth.v" "$out/encoder_cells.spice"

# Build the d_cosim model.
# vlnggen only names the library after a .v source, so a .sv build comes out
# as ".so" and is renamed. It also exits with status 0 when Verilator fails,
# so the library is checked for its entry point.
echo "build_encoder: d_cosim model (log in build/encoder/cosim/vlnggen.log)"
mkdir -p "$out/cosim"
(
  cd "$out/cosim"
  ngspice "$vlnggen" -- --top-module encoder_cosim -j 2 \
    "$root/rtl/encoder_cosim.sv" "$root/rtl/encoder.sv" < /dev/null > vlnggen.log 2>&1
)
symbols=$(nm -D "$out/cosim/.so" 2> /dev/null || true)
if ! grep -q ' T Cosim_setup$' <<< "$symbols"; then
  echo "build_encoder: vlnggen did not build the model, see build/encoder/cosim/vlnggen.log" >&2
  tail -n 20 "$out/cosim/vlnggen.log" >&2
  exit 1
fi
mv "$out/cosim/.so" "$out/encoder_cosim.so"
echo "build_encoder: wrote build/encoder/encoder_cosim.so"

echo "build_encoder: done"
