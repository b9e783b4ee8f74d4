"""Tests of the encoder build."""

import importlib.util
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "encoder"
NETLIST = BUILD / "encoder_synth.v"
CELLS = BUILD / "encoder_cells.spice"
COSIM = BUILD / "encoder_cosim.so"
RTL = ROOT / "rtl" / "encoder.sv"
DELAY = ROOT / "flow" / "encoder_delay.py"
CELLS_TO_SPICE = ROOT / "flow" / "cells_to_spice.py"
ORDER_PINS = ROOT / "flow" / "order_pins.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
KIT_SPICE = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
VDD = 1.8

spec = importlib.util.spec_from_file_location("cells_to_spice", CELLS_TO_SPICE)
cells_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells_to_spice)


def need_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def need_build():
    missing = [path.name for path in (NETLIST, CELLS, COSIM) if not path.is_file()]
    if missing:
        pytest.fail(f"build/encoder lacks {', '.join(missing)}: run make encoder")


# Reference model

def majority(a, b, c):
    return (a & b) | (b & c) | (a & c)


def corrected(t):
    """Code after the maj3 stage, with the ends T0 = 1 and T16 = 0."""
    rails = [1] + list(t) + [0]
    return [majority(rails[k - 1], rails[k], rails[k + 1]) for k in range(1, 16)]


def is_thermometer(code):
    return all(code[k] >= code[k + 1] for k in range(len(code) - 1))


def count_of_ones(t):
    return sum(corrected(t))


def encoder_reference(t):
    """Each bit is the OR of its windows m[a] & ~m[e] on the corrected code m, where [a, e)
    runs over the counts that have the bit set (m[0] = 1, m[16] = 0)."""
    code = [1] + corrected(t) + [0]
    d = 0
    for bit in range(4):
        width = 1 << bit
        if any(code[start] and not code[start + width] for start in range(width, 16, 2 * width)):
            d |= 1 << bit
    return d


def word_rails(word):
    return [(word >> (k - 1)) & 1 for k in range(1, 16)]


def rails_word(t):
    return sum(bit << k for k, bit in enumerate(t))


def thermometer(n):
    return [1 if k <= n else 0 for k in range(1, 16)]


def test_reference_model():
    print("reference: codes, bubbles and ends")
    for n in range(16):
        assert encoder_reference(thermometer(n)) == n
    bubble = thermometer(11)
    bubble[8] = 0
    assert encoder_reference(bubble) == 11
    assert encoder_reference([0, 1, 1, 1] + [0] * 11) == 4
    assert encoder_reference([0] * 14 + [1]) == 0
    assert encoder_reference([1] * 13 + [0, 1]) == 14


# RTL against the reference

def simulate_rtl(tmp_path):
    need_tool("iverilog")
    need_tool("vvp")
    bench = tmp_path / "exhaustive.sv"
    bench.write_text("""\
module exhaustive;
  logic [15:1] t, tb;
  logic [3:0] d;
  encoder dut (.t(t), .tb(tb), .d(d));
  initial begin
    for (int word = 0; word < 32768; word++) begin
      t = word[14:0];
      tb = ~word[14:0];
      #1 $display("%0d %0d", word, d);
    end
    $finish;
  end
endmodule
""")
    binary = tmp_path / "exhaustive.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(RTL)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    outputs = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and all(field.isdigit() for field in fields):
            outputs[int(fields[0])] = int(fields[1])
    assert len(outputs) == 32768, "the RTL did not report every input word"
    return outputs


def test_rtl_matches_reference(tmp_path):
    print("rtl: all 32768 words with TB = ~T")
    outputs = simulate_rtl(tmp_path)
    wrong = [word for word, d in outputs.items() if d != encoder_reference(word_rails(word))]
    assert not wrong, f"{len(wrong)} words differ, first {wrong[:5]}"

    print("rtl: thermometer codes and single bubbles against the count of ones")
    for n in range(16):
        assert outputs[rails_word(thermometer(n))] == n
        for place in range(15):
            t = thermometer(n)
            t[place] ^= 1
            assert outputs[rails_word(t)] == count_of_ones(t), (n, place + 1)

    print("rtl: double bubbles that maj3 repairs against the count of ones")
    repaired = 0
    for n in range(16):
        for first, second in itertools.combinations(range(15), 2):
            t = thermometer(n)
            t[first] ^= 1
            t[second] ^= 1
            if is_thermometer(corrected(t)):
                repaired += 1
                assert outputs[rails_word(t)] == count_of_ones(t), (n, first + 1, second + 1)
    print(f"rtl: {repaired} of 1680 double bubbles repaired")
    assert repaired > 1000


# Synthesised netlist

def test_netlist_matches_rtl(tmp_path):
    need_build()
    need_tool("yosys")
    print("netlist: formal equivalence with the RTL over all 2^30 inputs")
    script = tmp_path / "equivalence.ys"
    script.write_text(f"""\
read_verilog -sv {RTL}
hierarchy -top encoder
proc
flatten
rename encoder gold
read_liberty -ignore_miss_func {LIB_DIR / 'sky130_fd_sc_hd__tt_025C_1v80.lib'}
read_verilog {NETLIST}
flatten encoder
miter -equiv -flatten -make_assert gold encoder miter
sat -verify -prove-asserts miter
""")
    result = subprocess.run(["yosys", "-q", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_netlist_structure():
    need_build()
    design = cells_to_spice.parse_netlist(NETLIST)
    cells = [instance["cell"] for instance in design["instances"]]
    depth = cells_to_spice.logic_depth(design)
    print(f"netlist: {len(cells)} cells, depth {depth}")
    assert not [cell for cell in cells if "maj3" in cell]
    assert all(cell.startswith("sky130_fd_sc_hd__") for cell in cells)
    assert depth <= 4
    kinds = {re.sub(r"_\d+$", "", cell.split("__")[1]) for cell in cells}
    assert kinds <= {"nand2", "nand3", "nand4", "nor2", "inv"}


def test_cells_spice_header():
    need_build()
    lines = CELLS.read_text().splitlines()
    assert lines[0].startswith("* Generated by flow/cells_to_spice.py")
    header = next(line for line in lines if line.startswith(".subckt"))
    expected = (["encoder_cells"] + [f"T{k}" for k in range(1, 16)] + [f"TB{k}" for k in range(1, 16)]
                + ["D0", "D1", "D2", "D3", "VDD", "VSS"])
    assert header.split()[1:] == expected
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)


def test_cells_spice_transistors(tmp_path):
    """Static codes through the kit cells at typical, with 20 fF on each D."""
    need_build()
    need_tool("ngspice")
    cases = [(8, []), (11, [9]), (3, [10]), (15, []), (0, []), (6, [8])]
    segment = 5e-9
    lines = ["Encoder kit cells at typical",
             f".lib {MODELS} tt",
             f".include {KIT_SPICE}",
             f".include {CELLS}",
             f"Vdd vdd 0 {VDD}",
             "Vss vss 0 0"]
    words = []
    for n, flips in cases:
        t = thermometer(n)
        for place in flips:
            t[place - 1] ^= 1
        words.append(t)
    expected = [count_of_ones(t) for t in words]
    for k in range(15):
        for rail, invert in (("t", 0), ("tb", 1)):
            points = []
            for index, t in enumerate(words):
                level = VDD * (t[k] ^ invert)
                start = index * segment + (50e-12 if index else 0)
                points += [f"{start:.4g} {level}", f"{(index + 1) * segment - 50e-12:.4g} {level}"]
            lines.append(f"V{rail}{k + 1} {rail}{k + 1} 0 PWL({' '.join(points)})")
    ports = [f"t{k}" for k in range(1, 16)] + [f"tb{k}" for k in range(1, 16)] + ["d0", "d1", "d2", "d3"]
    lines.append(f"Xencoder {' '.join(ports)} vdd vss encoder_cells")
    lines += [f"Cload{bit} d{bit} 0 20f" for bit in range(4)]
    lines += [".control", "set num_threads=1", f"tran 10p {len(words) * segment:.4g}"]
    for index in range(len(words)):
        for bit in range(4):
            lines.append(f"meas tran level_{index}_{bit} find v(d{bit}) at={(index + 1) * segment - 0.3e-9:.4g}")
    lines += [".endc", ".end"]
    deck = tmp_path / "cells.sp"
    deck.write_text("\n".join(lines) + "\n")

    print("cells: transistor run of the kit-cell netlist")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    levels = dict(re.findall(r"^(level_\d+_\d)\s*=\s*(\S+)", result.stdout, re.M))
    assert len(levels) == 4 * len(words), "a measurement did not run"
    for index, code in enumerate(expected):
        bits = [float(levels[f"level_{index}_{bit}"]) for bit in range(4)]
        assert all(level < 0.1 * VDD or level > 0.9 * VDD for level in bits), bits
        measured = sum((level > VDD / 2) << bit for bit, level in enumerate(bits))
        print(f"cells: case {index} expects {code}, reads {measured}")
        assert measured == code


# d_cosim model

def test_cosim_smoke(tmp_path):
    need_build()
    need_tool("ngspice")
    deck = tmp_path / "cosim_smoke.sp"
    deck.write_text((ROOT / "tests" / "cases" / "cosim_smoke.sp").read_text().replace("$ROOT", str(ROOT)))
    print("cosim: smoke deck")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "d_cosim failed" not in result.stdout + result.stderr
    codes = dict(re.findall(r"^code_(\d)\s*=\s*(\S+)", result.stdout, re.M))
    assert sorted(codes) == [str(index) for index in range(6)], "a measurement did not run"
    measured = [float(codes[str(index)]) for index in range(6)]
    print(f"cosim: codes {measured}")
    assert measured == pytest.approx([0, 7, 8, 15, 11, 3], abs=1e-3)


# Delay measurement

KNOWN_NETLIST = """\
module encoder(t, d);
  input [2:1] t;
  output [1:0] d;
  wire middle;
  sky130_fd_sc_hd__buf_1 single (.A(t[{short}]), .X(d[{short_out}]));
  sky130_fd_sc_hd__buf_1 first (.A(t[{long}]), .X(middle));
  sky130_fd_sc_hd__buf_1 second (.A(middle), .X(d[{long_out}]));
  sky130_fd_sc_hd__buf_1 spare_a (.A(t[{long}]), .X());
  sky130_fd_sc_hd__buf_1 spare_b (.A(t[{long}]), .X());
endmodule
"""

# buf_1 at tt_025C_1v80 with a 0.122474 ns input slew (a table index) into
# 20 fF, interpolated by hand between the 8.06 and 20.37 fF columns, times
# the late derate 1.05. Its A pin has a rise capacitance of 2.191 fF.
BUF_RISE_NS = 1.05 * (0.1440040 + (0.020 - 0.0080627) / (0.0203697 - 0.0080627) * (0.2421219 - 0.1440040))
BUF_FALL_NS = 1.05 * (0.1465237 + (0.020 - 0.0080627) / (0.0203697 - 0.0080627) * (0.1985575 - 0.1465237))
BUF_PIN_FF = 2.191


def run_delay(*args):
    need_tool("sta")
    return subprocess.run([sys.executable, str(DELAY), *args], capture_output=True, text=True)


def figures(output):
    return {name: value for name, value in re.findall(r"^(encoder_\w+) = (\S+)$", output, re.M)}


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_delay_known_netlist(tmp_path, order):
    short, long = (1, 2) if order == "short first" else (2, 1)
    netlist = tmp_path / "known.v"
    netlist.write_text(KNOWN_NETLIST.format(short=short, long=long, short_out=short - 1, long_out=long - 1))
    result = run_delay("tt", "--netlist", str(netlist), "--slew", "0.122474")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    single = re.search(rf"^encoder_delay: d\[{short - 1}\] rise (\S+) ns, fall (\S+) ns", result.stdout, re.M)
    assert float(single.group(1)) == pytest.approx(BUF_RISE_NS, rel=0.005)
    assert float(single.group(2)) == pytest.approx(BUF_FALL_NS, rel=0.005)
    values = figures(result.stdout)
    assert float(values["encoder_delay_ns"]) > 1.2 * BUF_RISE_NS
    assert f"worst path to d[{long - 1}] (rise)" in result.stdout
    assert float(values["encoder_input_cap_ff"]) == pytest.approx(3 * BUF_PIN_FF, rel=0.005)
    assert f"encoder_delay: largest input load on t[{long}]" in result.stdout


def test_delay_corners_order():
    need_build()
    delays = {}
    for corner in ("ff_hot", "tt", "ss_cold"):
        result = run_delay(corner)
        assert result.returncode == 0, result.stderr
        delays[corner] = float(figures(result.stdout)["encoder_delay_ns"])
        print(f"delay: {corner} {delays[corner]:.4f} ns")
    assert delays["ff_hot"] < delays["tt"] < delays["ss_cold"]


def test_delay_crossing_corners():
    need_build()
    delays = {}
    for corner in ("ff_hot", "ff_hot_1v62", "ss_cold", "ss_cold_passives_low", "ff_hot_passives_high"):
        result = run_delay(corner)
        assert result.returncode == 0, result.stderr
        delays[corner] = float(figures(result.stdout)["encoder_delay_ns"])
        print(f"delay: {corner} {delays[corner]:.4f} ns")
    assert delays["ff_hot"] == delays["ff_hot_passives_high"] < delays["ff_hot_1v62"] < delays["ss_cold"]
    assert delays["ss_cold_passives_low"] == delays["ss_cold"]


@pytest.mark.parametrize("case", ["missing", "garbled", "corner"])
def test_delay_bad_input_fails(tmp_path, case):
    netlist = tmp_path / "encoder.v"
    if case == "garbled":
        netlist.write_text("module encoder(t, d); input t; output d; not a netlist\n")
    arguments = ["slow" if case == "corner" else "tt", "--netlist", str(netlist)]
    if case == "corner":
        netlist.write_text(KNOWN_NETLIST.format(short=1, long=2, short_out=0, long_out=1))
    result = run_delay(*arguments)
    assert result.returncode != 0
    assert "encoder_delay_ns" not in result.stdout


# SPICE conversion

SMALL_NETLIST = """\
// test netlist
module encoder(t, tb, d);
  input [2:1] t;
  input [2:1] tb;
  output [1:0] d;
  wire \\inner.net[3] ;
  wire spare;
  sky130_fd_sc_hd__nand2_1 _0_ (.A(t[1]), .B(1'h1), .Y(\\inner.net[3] ));
  sky130_fd_sc_hd__nor2_1 _1_ (.A(\\inner.net[3] ), .B(tb[2]), .Y(spare));
  assign d[1:0] = { 1'b0, spare };
endmodule
"""


def convert_small(tmp_path, text):
    netlist = tmp_path / "small.v"
    netlist.write_text(text)
    output = tmp_path / "small.spice"
    result = subprocess.run([sys.executable, str(CELLS_TO_SPICE), str(netlist), str(output),
                             "--kit-spice", str(KIT_SPICE)], capture_output=True, text=True)
    return result, output


def test_cells_to_spice_small(tmp_path):
    result, output = convert_small(tmp_path, SMALL_NETLIST)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* Generated by flow/cells_to_spice.py")
    assert lines[2] == ".subckt encoder_cells T1 T2 TB1 TB2 D0 D1 VDD VSS"
    assert "X0 T1 VDD VSS VSS VDD VDD inner_net_3 sky130_fd_sc_hd__nand2_1" in lines
    assert "X1 inner_net_3 TB2 VSS VSS VDD VDD D0 sky130_fd_sc_hd__nor2_1" in lines
    tie = next(line for line in lines if line.startswith("Xtie"))
    assert tie.split()[1:] == ["VSS", "VSS", "VDD", "VDD", "nc_tie0_HI", "D1", "sky130_fd_sc_hd__conb_1"]
    assert lines[-1] == ".ends encoder_cells"


@pytest.mark.parametrize("slip", ["unknown cell", "missing pin", "shorted ports"])
def test_cells_to_spice_rejects(tmp_path, slip):
    text = SMALL_NETLIST
    if slip == "unknown cell":
        text = text.replace("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor9_1")
    elif slip == "missing pin":
        text = text.replace(" .B(tb[2]),", "")
    else:
        text = text.replace("assign d[1:0] = { 1'b0, spare };", "assign d[1:0] = { t[2], spare };")
    result, output = convert_small(tmp_path, text)
    assert result.returncode != 0
    assert not output.exists()


# NAND input order

LATE_INPUT_NETLIST = """\
module encoder(t, d);
  input [4:1] t;
  output [1:0] d;
  wire early;
  wire late;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(t[1]),
    .B(t[2]),
    .Y(early)
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(early),
    .B(t[3]),
    .Y(late)
  );
  sky130_fd_sc_hd__nand4_1 _2_ (
    .A(t[4]),
    .B(early),
    .C(t[1]),
    .D(late),
    .Y(d[0])
  );
  sky130_fd_sc_hd__nor2_1 _3_ (
    .A(t[4]),
    .B(late),
    .Y(d[1])
  );
endmodule
"""


def test_order_pins_small(tmp_path):
    netlist = tmp_path / "small.v"
    netlist.write_text("// test netlist\n" + LATE_INPUT_NETLIST)
    result = subprocess.run([sys.executable, str(ORDER_PINS), str(netlist)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "1 of 3 NAND cells reordered" in result.stdout
    design = cells_to_spice.parse_netlist(netlist)
    pins = {instance["name"]: instance["pins"] for instance in design["instances"]}
    assert pins["_2_"]["A"] == ("net", "late", None)
    assert pins["_2_"]["B"] == ("net", "early", None)
    assert pins["_2_"]["Y"] == ("net", "d", 0)
    assert {pins["_2_"]["C"], pins["_2_"]["D"]} == {("net", "t", 4), ("net", "t", 1)}
    assert pins["_1_"]["A"] == ("net", "early", None)
    assert pins["_3_"]["A"] == ("net", "t", 4)


def test_netlist_latest_input_on_pin_a():
    need_build()
    design = cells_to_spice.parse_netlist(NETLIST)
    spec = importlib.util.spec_from_file_location("order_pins", ORDER_PINS)
    order_pins = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(order_pins)
    net_level = order_pins.levels(design)
    checked = 0
    for instance in design["instances"]:
        if not order_pins.ORDERED.match(instance["cell"]):
            continue
        inputs = {pin: net_level(bit) for pin, bit in instance["pins"].items() if pin != "Y"}
        assert inputs["A"] == max(inputs.values()), instance["name"]
        checked += 1
    print(f"order: pin A carries the latest input on {checked} NAND cells")
    assert checked > 40
