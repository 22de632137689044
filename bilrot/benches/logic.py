"""Control logic bench"""

import cmath
import math
import re
import shutil
import subprocess
import sys

import numpy as np

from bilrot import measure, model, sim, weights

ROOT = sim.ROOT
RTL = ROOT / "rtl"
SHIM = ROOT / "tests" / "cases" / "bilrot_ctrl_shim.sv"
RESET_BENCH = ROOT / "tests" / "cases" / "bilrot_ctrl_reset_tb.sv"

CODES = weights.CODES
VDD = 1.8
TRIM = 6
SIGNAL_PEAK = 0.05
PERIOD = 1 / sim.FREQ

# Stimulus times within each code's segment
PRE_EDGE = 10e-9
LOAD_RISE = 20e-9
LOAD_EDGE = 30e-9
LOAD_FALL = 40e-9
WEIGHT_EDGE = 50e-9
IDLE_EDGE = 70e-9
CLOCK_HIGH = 5e-9
MEASURE_START = 0.6e-6
MEASURED_PERIODS = 2
SEGMENT = MEASURE_START + MEASURED_PERIODS * PERIOD + 50e-9
SAMPLE = SEGMENT - 20e-9
RESET_RELEASE = 40e-9
START = 100e-9
EDGES_PER_SEGMENT = 4

# A weight bit may follow its clock edge by the d_cosim delay (1 ns), never by a whole clock pulse
LATEST_MOVE = CLOCK_HIGH

# Phase tolerance
# The model's own error at the trim comes from its .ac. Two whole periods at the 0.5 ns step read every
# code within 0.001 deg of that .ac, so 0.05 deg is ample for the reading. A model further than 1 deg
# off the table would make the check loose, so the bench stops instead.
READING_ALLOWANCE_DEG = 0.05
MODEL_ERROR_LIMIT_DEG = 1.0

# Largest distance of a weight pin from its logic level while the phase is read
PIN_MARGIN = 0.1 * VDD

# The step stays under the d_cosim output delay (1 ns). A longer step past a clock edge makes d_cosim cut
# it back after Icarus has already run to the edge, which Icarus reports as a time reversal.
MAX_STEP = 0.5e-9

CONTROL_PINS = ["clk", "rst_n", "load", "phase_4", "phase_3", "phase_2", "phase_1", "phase_0"]
CODE_BITS = [f"code_{bit}" for bit in range(4, -1, -1)]
WEIGHT_BITS = [f"d_{pin}" for pin in sim.CODE_PINS]
DATA_COLUMNS = ["output", "source", *[f"v({pin})" for pin in sim.CODE_PINS]]

VCD_TIMESCALE = re.compile(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end")
VCD_VAR = re.compile(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end")
VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
RESET_VERDICT = re.compile(r"^reset_failures (\d+) unknown_outputs (\d+)$", re.M)


class BenchError(RuntimeError):
    pass


# Waveform readers

def parse_vcd(text):
    """Single-bit traces of an ngspice eprvcd file, as {name: [(time in s, '0' '1' 'x' or 'z'), ...]}."""
    scale = VCD_TIMESCALE.search(text)
    if not scale:
        raise BenchError("the VCD file has no $timescale")
    tick = int(scale[1]) * VCD_UNITS[scale[2]]
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise BenchError("the VCD file has no $enddefinitions")
    names = dict(VCD_VAR.findall(header))
    if not names:
        raise BenchError("the VCD file declares no single-bit wires")
    traces = {name: [] for name in names.values()}
    time = None
    for word in body.split():
        if word.startswith("$"):
            continue
        if word.startswith("#"):
            try:
                next_time = int(word[1:]) * tick
            except ValueError:
                raise BenchError(f"the VCD file has a garbled time '{word}'") from None
            if time is not None and next_time < time:
                raise BenchError(f"the VCD file goes back in time at '{word}'")
            time = next_time
            continue
        value, code = word[0].lower(), word[1:]
        if value not in "01xz" or code not in names:
            raise BenchError(f"the VCD file has a garbled change '{word}'")
        trace = traces[names[code]]
        if not trace or trace[-1][1] != value:
            trace.append((0.0 if time is None else time, value))
    unset = [name for name, trace in traces.items() if not trace or trace[0][0] > 0.0]
    if unset:
        raise BenchError(f"the VCD file has no initial value for {', '.join(unset)}")
    return traces


def value_at(trace, time):
    """The value of a trace at a time, after any change at that very time."""
    if time < trace[0][0]:
        raise BenchError(f"no value before {trace[0][0]:.4g} s")
    value = trace[0][1]
    for when, level in trace:
        if when > time:
            break
        value = level
    return value


def word_at(traces, names, time):
    """The bits of names, MSB first, as an integer at a time, or None when one is unknown."""
    bits = "".join(value_at(traces[name], time) for name in names)
    return int(bits, 2) if set(bits) <= {"0", "1"} else None


def bits(word):
    return "unknown" if word is None else f"{word:010b}"


def rising_edges(trace, begin, end):
    return [time for (time, value), (_, before) in zip(trace[1:], trace) if begin <= time < end
            and value == "1" and before == "0"]


def moves(traces, names, begin, end):
    """Every change of the named bits in [begin, end), as sorted (time, name, new value)."""
    found = [(time, name, value) for name in names for time, value in traces[name][1:] if begin <= time < end]
    return sorted(found)


def stray_moves(changes, edges, weight_edge, latest=LATEST_MOVE):
    """The changes that do not follow the weight edge, each with the reason."""
    stray = []
    for time, name, value in changes:
        before = [edge for edge in edges if edge <= time]
        if not before or time - before[-1] > latest:
            stray.append((time, name, value, "off any clock edge"))
        elif before[-1] != weight_edge:
            stray.append((time, name, value, f"on the clock edge at {before[-1] * 1e9:.1f} ns"))
    return stray


def read_columns(path, names):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, time first."""
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    with path.open() as stream:
        header = stream.readline().split()
        if header != ["time", *names]:
            raise BenchError(f"{path.name} has columns {header}, expected {['time', *names]}")
        try:
            table = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path.name} has a garbled line ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise BenchError(f"{path.name} is not a table of {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} has a non-finite entry")
    return {name: table[:, index] for index, name in enumerate(header)}


def phase_deg(time, output, source, start, periods=MEASURED_PERIODS, frequency=sim.FREQ):
    """Phase of the output against the source at the signal frequency, over whole periods from start."""
    response = measure.phasor(time, output, frequency, start, periods) / measure.phasor(
        time, source, frequency, start, periods)
    return math.degrees(cmath.phase(response))


def parse_reset(text):
    """(failures, unknown outputs) from the one verdict line of the reset testbench."""
    found = RESET_VERDICT.findall(text)
    if len(found) != 1:
        raise BenchError(f"the reset testbench printed {len(found)} verdict lines, expected one")
    return int(found[0][0]), int(found[0][1])


# Weight table

def table_word(code):
    i_sign, i_mag, q_sign, q_mag = weights.encode(code)
    return (i_sign << 9) | (i_mag << 5) | (q_sign << 4) | q_mag


def table_angle(code):
    k2, k1 = weights.TABLE[code]
    return math.degrees(math.atan2(k1, k2))


def table_error(code):
    return measure.wrap_deg(table_angle(code) - measure.STEP_DEG * code)


# Stimulus and decks

def stimulus(codes):
    """d_source rows: reset, then for each code the phase, a load pulse and four clock pulses around it.

    The clock stops between codes, because a free-running clock would multiply the time points. The phase
    pins turn to the inverse code once load falls, so a register that samples them late shows it.
    """
    events = [(0.0, {pin: 0 for pin in CONTROL_PINS}), (RESET_RELEASE, {"rst_n": 1})]
    for index, code in enumerate(codes):
        begin = START + index * SEGMENT
        events.append((begin, phase_levels(code)))
        for edge in (PRE_EDGE, LOAD_EDGE, WEIGHT_EDGE, IDLE_EDGE):
            events += [(begin + edge, {"clk": 1}), (begin + edge + CLOCK_HIGH, {"clk": 0})]
        events += [(begin + LOAD_RISE, {"load": 1}), (begin + LOAD_FALL, {"load": 0, **phase_levels(~code & 31)})]
    levels = {}
    rows = ["* time " + " ".join(CONTROL_PINS)]
    for time, changes in sorted(events, key=lambda event: event[0]):
        levels.update(changes)
        rows.append(f"{time:.9e} " + " ".join(f"{levels[pin]}s" for pin in CONTROL_PINS))
    return "\n".join(rows) + "\n"


def phase_levels(code):
    return {f"phase_{bit}": (code >> bit) & 1 for bit in range(5)}


def logic_deck(vdd, vvp, stimulus_file, data, vcd, stop):
    """The model at its default parameters, its weight pins driven by the RTL through d_cosim and DAC bridges."""
    lines = model.model_circuit({}, vdd, TRIM, f"dc 0 ac 1 sin(0 {SIGNAL_PEAK} {sim.FREQ:g})", code_sources=False)
    lines += [
        f"astimulus [{' '.join(CONTROL_PINS)}] stimulus",
        f'.model stimulus d_source(input_file="{stimulus_file}")',
        f"alogic [{' '.join(CONTROL_PINS)}] [{' '.join(CODE_BITS + WEIGHT_BITS)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"aweights [{' '.join(WEIGHT_BITS)}] [{' '.join(sim.CODE_PINS)}] weight_dac",
        f".model weight_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)",
    ]
    steps = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(out_p) v(out_n) v(sig) {' '.join(f'v({pin})' for pin in sim.CODE_PINS)}",
        f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
        "let output = v(out_p) - v(out_n)",
        "let source = v(sig)",
        f"wrdata {data} {' '.join(DATA_COLUMNS)}",
        f"eprvcd {' '.join(CONTROL_PINS + CODE_BITS + WEIGHT_BITS)} > {vcd}",
    ]
    return model.model_deck("Bilrot control logic around the model", lines, steps, options=None)


# Tools

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_verilog(folder, image, sources):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(RTL), "-I", str(RESET_BENCH.parent),
               "-o", str(image), *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / f"{image.stem}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {image.name}:\n{done.stdout}{done.stderr}")
    print(f"compiled {image.name}", flush=True)


def write_table(path):
    path.write_text("\n".join(f"{table_word(code):03x}" for code in range(CODES)) + "\n")


def check_ngspice(name, output):
    """Faults of the co-simulation that ngspice itself does not call errors."""
    found = re.search(r"d_cosim failed|Cannot open|Icarus shim failed|time reversal|mismatched XSPICE|"
                      r"impossible delay|event is in the past|time is behind|queue overflow", output)
    if found:
        raise BenchError(f"{name}: ngspice reported '{found[0]}'")


# Bench steps

def run_reset(folder, table):
    """(wrong values, unknown output bits) of the reset testbench against a weight table file."""
    print("reset test: Icarus, every flop starting unknown", flush=True)
    image = folder / "reset.vvp"
    compile_verilog(folder, image, [RESET_BENCH, RTL / "bilrot_ctrl.sv"])
    done = subprocess.run([tool("vvp"), "-n", str(image), f"+table={table}"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith(("pass", "FAIL")):
            print(f"reset test: {line}", flush=True)
    if done.returncode != 0:
        raise BenchError(f"vvp exit code {done.returncode} in the reset test, see reset.log")
    return parse_reset(done.stdout)


def model_phases(conditions):
    """Phase of every code against code 0 from the model's .ac at its default parameters, pins held by sources."""
    responses = model.model_sweeps(conditions, "logic_ac", {}, list(range(CODES)), [TRIM], VDD)[TRIM]
    phases = [math.degrees(cmath.phase(response)) for response in responses]
    return [measure.wrap_deg(phase - phases[0]) for phase in phases]


def deviations(phases):
    """Each code's phase against code 0 minus the table angle."""
    return [measure.wrap_deg(phase - table_angle(code)) for code, phase in enumerate(phases)]


def run_logic(conditions):
    folder = conditions.folder
    image = folder / "logic_shim.vvp"
    compile_verilog(folder, image, [SHIM, RTL / "bilrot_ctrl.sv"])
    codes = list(range(CODES))
    stimulus_file = folder / "logic.stim"
    stimulus_file.write_text(stimulus(codes))
    data, vcd = folder / "logic.data", folder / "logic.vcd"
    for path in (data, vcd):
        path.unlink(missing_ok=True)
    stop = START + len(codes) * SEGMENT
    try:
        output = sim.run(conditions, "logic", logic_deck(VDD, image, stimulus_file, data, vcd, stop), minutes=10)
    except sim.SimulationError as error:
        # Name the usual cause: an iverilog on PATH older than the libvvp that ngspice loads
        log = folder / "logic.log"
        found = re.search(r"VVP input file .* can not be run with run time version .*", log.read_text()) \
            if log.is_file() else None
        raise BenchError(f"{error}: {found[0]} ({tool('iverilog')})" if found else str(error)) from None
    check_ngspice("logic", output)
    if not vcd.is_file():
        raise BenchError("ngspice wrote no logic.vcd")
    traces = parse_vcd(vcd.read_text())
    missing = [name for name in CONTROL_PINS + CODE_BITS + WEIGHT_BITS if name not in traces]
    if missing:
        raise BenchError(f"logic.vcd lacks {', '.join(missing)}")
    columns = read_columns(data, DATA_COLUMNS)
    return codes, traces, columns


def check_logic(codes, traces, columns, tolerance):
    """Count every mismatch of the register, the edges, the weights and the phase, code by code.

    Returns the count and each code's phase against code 0.
    """
    failures = 0

    # Check the reset value before the first load
    reset_code = word_at(traces, CODE_BITS, START - 10e-9)
    reset_word = word_at(traces, WEIGHT_BITS, START - 10e-9)
    if reset_code != 0 or reset_word != table_word(0):
        failures += 1
        print(f"FAIL after reset: code register {reset_code}, weights {bits(reset_word)}", flush=True)

    phases = []
    for index, code in enumerate(codes):
        begin = START + index * SEGMENT
        end = begin + SEGMENT
        edges = rising_edges(traces["clk"], begin, end)
        loading = [edge for edge in edges if value_at(traces["load"], edge) == "1"]
        if len(edges) != EDGES_PER_SEGMENT or len(loading) != 1 or loading[0] == edges[-1]:
            raise BenchError(f"code {code}: the VCD shows clock edges {edges} and load edges {loading}, "
                             "not the stimulus")
        weight_edge = edges[edges.index(loading[0]) + 1]
        problems = []

        # Check the code register
        held = word_at(traces, CODE_BITS, begin + SAMPLE)
        if held != code:
            problems.append(f"code register holds {held}")

        # Check that every weight bit moves on the edge after load
        changes = moves(traces, WEIGHT_BITS, begin, end)
        for time, name, value, why in stray_moves(changes, edges, weight_edge):
            problems.append(f"{name} to {value} at {time * 1e9:.1f} ns {why}")

        # Check the weights against the table, as logic and at the model's pins
        word = word_at(traces, WEIGHT_BITS, begin + SAMPLE)
        if word != table_word(code):
            problems.append(f"weights {bits(word)}, table {bits(table_word(code))}")
        middle = begin + MEASURE_START + MEASURED_PERIODS * PERIOD / 2
        levels = sim.code_levels(code, VDD)
        wrong = [pin for pin in sim.CODE_PINS
                 if abs(np.interp(middle, columns["time"], columns[f"v({pin})"]) - levels[pin]) > PIN_MARGIN]
        if wrong:
            problems.append(f"model pins {', '.join(wrong)} off their levels")

        phases.append(phase_deg(columns["time"], columns["output"], columns["source"], begin + MEASURE_START))
        failures += len(problems)
        print(f"code {code:2d}: register {held}, weights {bits(word)}, {len(changes)} bit moves, "
              f"load edge {loading[0] * 1e6:.3f} us", flush=True)
        for problem in problems:
            print(f"FAIL code {code}: {problem}", flush=True)

    # Check each phase against the table's own error
    errors = measure.phase_errors(phases, codes)
    for code, error in zip(codes, errors):
        allowed = abs(table_error(code)) + tolerance
        verdict = "ok" if abs(error) <= allowed else "FAIL"
        print(f"code {code:2d}: phase error {error:+7.3f} deg, table {table_error(code):+6.3f} deg, "
              f"limit {allowed:.3f} deg, {verdict}", flush=True)
        if verdict == "FAIL":
            failures += 1
    return failures, [measure.wrap_deg(phase - phases[0]) for phase in phases]


def main():
    try:
        conditions = sim.Conditions.from_environment()
        for name in ("ngspice", "iverilog", "vvp"):
            tool(name)
        if not model.MODEL.is_file():
            raise BenchError(f"{model.MODEL} is missing: run make model")

        table = conditions.folder / "weights.hex"
        write_table(table)
        reset_failures, unknown = run_reset(conditions.folder, table)
        print(f"reset test: {reset_failures} wrong values, {unknown} unknown output bits", flush=True)

        # Take the tolerance from the model's own error at this trim
        reference = model_phases(conditions)
        model_code, model_error = measure.worst([abs(value) for value in deviations(reference)])
        if model_error > MODEL_ERROR_LIMIT_DEG:
            raise BenchError(f"the model is {model_error:.3f} deg off the table angle at code {model_code} with trim "
                             f"{TRIM}, above {MODEL_ERROR_LIMIT_DEG} deg, so the phase check would be loose")
        tolerance = model_error + READING_ALLOWANCE_DEG
        print(f"phase tolerance {tolerance:.3f} deg: the model's .ac is {model_error:.3f} deg off the table angle "
              f"at code {model_code} with trim {TRIM}, and the reading allows {READING_ALLOWANCE_DEG} deg", flush=True)

        print("logic bench: RTL in d_cosim around the model, codes 0 to 31", flush=True)
        codes, traces, columns = run_logic(conditions)
        failures, phases = check_logic(codes, traces, columns, tolerance)
        print(f"logic bench: {failures} mismatches", flush=True)

        # Compare the reading with the .ac, for the allowance
        code, difference = measure.worst([abs(measure.wrap_deg(phases[index] - reference[code]))
                                          for index, code in enumerate(codes)])
        print(f"transient against .ac: largest difference {difference:.4f} deg at code {codes[code]}", flush=True)

        excess = [abs(error) - abs(table_error(code))
                  for code, error in zip(codes, measure.phase_errors(phases, codes))]
        worst_index, worst_excess = measure.worst(excess)
    except (BenchError, sim.SimulationError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"logic bench stopped: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    # The reset test's wrong values count with the bench's
    print(f"trim_code = {TRIM}")
    print(f"phase_tolerance_deg = {tolerance:.4f}")
    print(f"worst_phase_code = {codes[worst_index]}")
    print(f"worst_phase_excess_deg = {worst_excess:.4f}")
    print(f"failures = {failures + reset_failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
