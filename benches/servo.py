"""Servo search of the whole circuit's transitions."""

import os
import re
import resource
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import thresholds  # noqa: E402
from model import measure  # noqa: E402

CONTROLLER_SOURCE = ROOT / "benches" / "servo_controller.sv"
COMMON_MODE = thresholds.COMMON_MODE
TRANSITIONS = range(1, 16)
MIDSCALE = 8

# Transitions of each transient, run one after another
GROUPS = (range(1, 6), range(6, 11), range(11, 16))

# Bisection in the controller's integer units. 8 steps across +-0.625 LSB end on a 20 unit interval
# (0.0049 LSB), whose middle is taken. These must match the parameters of servo_controller.sv.
STEPS = 8
HALF_WINDOW = 2560
UNITS_PER_LSB = 4096
WARMUP = 2
LEVEL_BITS = 16

# Clock as in the sine and ramp decks, whose encoder strobe this bench shares
PERIOD = 4e-9
CLOCK_START = 2e-9
CLOCK_MIDPOINT = 25e-12
DAC_EDGE = 2.0e-9
LEVEL_TOLERANCE = 0.01

Step = namedtuple("Step", "transition step level previous code")


def cycle_count(transitions=TRANSITIONS):
    return WARMUP + len(transitions) * (1 + STEPS)


def sampling_edges(count=None):
    return measure.edge_times(CLOCK_START + CLOCK_MIDPOINT, PERIOD, count or cycle_count())


def controller(transitions):
    """The d_cosim model whose controller searches these transitions, as benches/build_servo.sh names it."""
    return ROOT / "build" / "servo" / f"servo_cosim_{transitions[0]}_{transitions[-1]}.so"


def center(k):
    return (k - MIDSCALE) * UNITS_PER_LSB


def walk(codes, transitions=TRANSITIONS):
    """Levels that the controller sets from the codes read so far, and the search that they make.

    codes holds the code read at the DAC's edge of each cycle from the first. Returns the level of
    every cycle in units, one more than the codes, each transition's last interval and the steps.
    A step or settling cycle whose code is neither k - 1 nor k stops the search.
    """
    first = transitions[0]
    levels, intervals, steps = [center(first)], [], []
    k, step, settle = first, 0, WARMUP + 1
    low, high, mid = center(first) - HALF_WINDOW, center(first) + HALF_WINDOW, center(first)
    previous = None
    for cycle, code in enumerate(codes):
        if k in transitions and settle <= 1 and code not in (k - 1, k):
            what = "settling cycle" if settle else f"step {step + 1}"
            raise measure.MeasureError(f"transition {k}, {what} (cycle {cycle}): code {code} is neither {k - 1} nor {k}")

        # Ignore the warm-up and settling cycles, then bisect
        if settle > 0:
            settle -= 1
        elif k in transitions:
            steps.append(Step(k, step + 1, mid, previous, code))
            if code >= k:
                high = mid
            else:
                low = mid
            step += 1
            if step < STEPS:
                mid = (low + high) // 2
            else:
                intervals.append((low, high))
                k, step, settle = k + 1, 0, 1
                if k in transitions:
                    low, high, mid = center(k) - HALF_WINDOW, center(k) + HALF_WINDOW, center(k)
        previous = code
        levels.append(mid)
    return levels, intervals, steps


def transitions_of(intervals, lsb, transitions=TRANSITIONS):
    """Middle of each last interval in differential volts, refusing one that reached its window's end."""
    if len(intervals) != len(transitions):
        raise measure.MeasureError(f"{len(intervals)} transitions searched, expected {len(transitions)}")
    unit = lsb / UNITS_PER_LSB
    found = []
    for k, (low, high) in zip(transitions, intervals):
        if low == center(k) - HALF_WINDOW or high == center(k) + HALF_WINDOW:
            raise measure.MeasureError(f"transition {k} ran into the end of its window, "
                                       f"{low * unit * 1e3:.3f} to {high * unit * 1e3:.3f} mV")
        found.append((low + high) / 2 * unit)
    return found


def encoder_parts(text):
    """Strobe lines, rail and code bridge models and d_cosim delay of the sine deck's encoder."""
    head, _, body = text.partition(".subckt encoder_cosim ")
    models = [re.search(rf"(?m)^\.model {name} .*$", body) for name in ("rail_bit", "code_level")]
    delay = re.search(r"(?m)^\.model encoder_logic d_cosim .* delay=(\S+)$", body)
    if not body or not all(models) or not delay or "vstrobe strobe" not in head:
        raise SystemExit("benches/encoder_cosim.spice lacks its strobe, bridge models or d_cosim delay: run make netlists")
    return head.strip().split("\n"), [model[0] for model in models], delay[1]


def servo_cosim(lsb, transitions=TRANSITIONS):
    """Encoder and servo controller in one d_cosim model, the controller's ideal DAC and the input sources.

    The encoder sees exactly the strobe, bridges and delay of the sine deck. The controller reads the
    registered code at the DAC's edge, 2.0 ns after each sampling edge, and sets the next level there.
    """
    head, models, delay = encoder_parts((ROOT / "benches" / "encoder_cosim.spice").read_text())
    rails = [f"t{k}" for k in TRANSITIONS] + [f"tb{k}" for k in TRANSITIONS]
    ordered = [f"tb{k}" for k in reversed(TRANSITIONS)] + [f"t{k}" for k in reversed(TRANSITIONS)]
    codes = [f"d{bit}" for bit in range(4)]
    bits = [f"level{bit}" for bit in range(LEVEL_BITS)]
    unit = lsb / UNITS_PER_LSB
    weights = [f"{1 << bit}*v({name})" for bit, name in enumerate(bits[:-1])] + [f"-{1 << (LEVEL_BITS - 1)}*v({bits[-1]})"]
    return head + [
        f"vread read 0 pulse(0 {{vdd}} {CLOCK_START + CLOCK_MIDPOINT + DAC_EDGE - 10e-12:.4e} 20p 20p 1n {PERIOD:.4e})",
        "",
        ".subckt servo_cosim READ STROBE " + " ".join(name.upper() for name in rails + codes + bits),
        *models,
        ".model level_bit dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p",
        f'.model servo_logic d_cosim simulation="{controller(transitions)}" delay={delay}',
        "abits [read strobe " + " ".join(rails) + "]",
        "+ [read_bit strobe_bit " + " ".join(f"{rail}_bit" for rail in rails) + "] rail_bit",
        "aservo [read_bit strobe_bit " + " ".join(f"{rail}_bit" for rail in ordered) + "]",
        "+ [" + " ".join(f"{name}_bit" for name in reversed(bits)) + " d3_bit d2_bit d1_bit d0_bit] servo_logic",
        "alevels [" + " ".join(f"{name}_bit" for name in codes) + "] [" + " ".join(codes) + "] code_level",
        "alevel_bits [" + " ".join(f"{name}_bit" for name in bits) + "] [" + " ".join(bits) + "] level_bit",
        ".ends servo_cosim",
        "",
        "* encoder and controller, D to the DAC's edge and the level from it",
        "xservo read strobe " + " ".join(rails + codes + bits) + " servo_cosim",
        "* ideal DAC, differential input through 100 ohm each side",
        f"blevel level 0 v = {unit:.6e} * (" + " + ".join(weights) + ")",
        f"bvinp inp_source 0 v = {COMMON_MODE} + v(level) / 2", "rinp inp_source vinp 100",
        f"bvinn inn_source 0 v = {COMMON_MODE} - v(level) / 2", "rinn inn_source vinn 100",
    ]


def core_includes(netlist):
    """Includes of the whole core: the extracted core where the netlist holds it, or else the schematic core on
    the slice and clock tree of the netlist where they are listed cells."""
    lines, _ = thresholds.core_includes(netlist, ("slice", "clock_tree"))
    if thresholds.defines(Path(netlist).read_text(), "blotherm"):
        return lines
    return lines + [f'.include "{ROOT}/cells/blotherm.spice"']


def circuit(netlist, vdd, lsb, transitions=TRANSITIONS):
    """The whole core with the encoder's load, and the servo of these transitions with its encoder."""
    if not controller(transitions).is_file():
        raise SystemExit(f"{controller(transitions)} is missing: build it first (make netlists)")
    lines = core_includes(netlist)

    # Move the clock to the sine deck's start, which the encoder strobe assumes
    lines += [line for line in thresholds.sources(vdd, lsb) if not line.startswith(("vclk", "* clock"))]
    lines += ["* clock from 2 ns, 50 ps edges through 50 ohm",
              f"vclk clk_source 0 pulse(0 {vdd} {CLOCK_START:.4e} 50p 50p 1.95n {PERIOD:.4e})"]
    lines.append((ROOT / "benches" / "encoder_load.spice").read_text())
    rails = " ".join(f"t{k}" for k in TRANSITIONS) + " " + " ".join(f"tb{k}" for k in TRANSITIONS)
    return lines + servo_cosim(lsb, transitions) + [f"xcore vdd 0 vinp vinn vreft vrefb ibias range clk {rails} blotherm"]


def control(name, count=None, probes=()):
    """One transient through every cycle, writing D, the level and the strobe, after the probe lines."""
    stop = sampling_edges(count)[-1] + DAC_EDGE + 0.2e-9
    return [".control", "set num_threads=1", *probes, "save v(d0) v(d1) v(d2) v(d3) v(level) v(strobe)",
            f"tran 50p {stop:.4e}", f"wrdata {name}.txt v(d3) v(d2) v(d1) v(d0) v(level) v(strobe)", ".endc", ".end"]


def read_run(path, lsb, vdd, count=None, transitions=TRANSITIONS):
    """Transitions and steps from a servo run's waveforms, after checking every level that the controller set."""
    data = measure.read_wrdata(path, ["d3", "d2", "d1", "d0", "level", "strobe"])
    edges = sampling_edges(count)
    codes = [int(code) for code in measure.codes_at(data["time"], data["d3"], data["d2"], data["d1"], data["d0"],
                                                    edges + DAC_EDGE, vdd)]
    levels, intervals, steps = walk(codes, transitions)

    # Check the level at each sampling edge against the controller's own rule
    unit = lsb / UNITS_PER_LSB
    applied = measure.sample(data["time"], data["level"], edges) / unit
    for cycle, (expected, level) in enumerate(zip(levels, applied)):
        if abs(level - expected) > LEVEL_TOLERANCE:
            raise measure.MeasureError(f"cycle {cycle}: the input stood at {level:.3f} units, the search asks for {expected}")
    steps = [step._replace(level=step.level * unit) for step in steps]
    return transitions_of(intervals, lsb, transitions), steps, data


def check_strobe(data, vdd):
    """Refuse a strobe that is not at the corner's encoder delay before the DAC's edge."""
    report = ROOT / "build" / "encoder" / f"encoder_delay_{os.environ['SIGNOFF_CORNER']}.txt"
    if not report.is_file():
        raise SystemExit(f"{report} is missing, so the strobe cannot be checked")
    encoder = measure.figure_from(report.read_text(), "encoder_delay_ns") * 1e-9
    edge = sampling_edges()[0]
    strobe = measure.crossing(data["time"], data["strobe"], vdd / 2, edge, True)
    if strobe is None or abs(strobe - (edge + DAC_EDGE - encoder)) > 2e-12:
        raise SystemExit(f"the strobe rises at {strobe} s, not {encoder * 1e9:.4f} ns before the DAC's edge")


def write_steps(path, steps, fullscale):
    with open(path, "w") as stream:
        stream.write(f"# generated by benches/servo.py, whole circuit, fullscale {fullscale} V\n")
        stream.write("transition,step,level_mv,previous_code,code\n")
        for step in steps:
            stream.write(f"{step.transition},{step.step},{step.level * 1e3:.6f},{step.previous},{step.code}\n")


def search(fullscale, name="servo", probes=()):
    """Transitions 1 to 15 of the whole circuit at one full scale, in differential volts, and the steps that found them.

    Each group of transitions runs in a transient of its own, one after another. Each step records its level
    in volts and the code of the cycle before it. Runs in the bench's own folder under SIGNOFF_DIR and writes
    the steps beside its decks. probes are control lines that each deck runs before its transient.
    """
    header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb = measure.lsb_of(fullscale)
    print(f"servo: {len(TRANSITIONS)} transitions at {fullscale} V full scale, {STEPS} steps each, in "
          f"{len(GROUPS)} transients of {', '.join(str(cycle_count(group)) for group in GROUPS)} cycles", flush=True)

    # Run one transient a group and time them
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for group in GROUPS:
        deck = (["* servo search of the transitions", f'.include "{header}"', thresholds.SOLVER] + circuit(netlist, vdd, lsb, group)
                + control(f"{name}_{group[0]}", cycle_count(group), probes))
        thresholds.run_ngspice(folder, f"{name}_{group[0]}", "\n".join(deck) + "\n")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    print(f"servo: the transients took {minutes:.2f} CPU minutes", flush=True)

    # Read and check each search
    found, steps = [], []
    for group in GROUPS:
        try:
            values, group_steps, data = read_run(Path(folder) / f"{name}_{group[0]}.txt", lsb, vdd,
                                                 cycle_count(group), group)
        except measure.MeasureError as error:
            raise SystemExit(f"servo: transitions {group[0]} to {group[-1]}: {error}") from None
        check_strobe(data, vdd)
        found += values
        steps += group_steps
    write_steps(Path(folder) / f"{name}_steps.csv", steps, fullscale)
    return found, steps
