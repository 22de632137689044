"""Control logic bench"""

import argparse
import cmath
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bilrot import measure, model, sim, weights

ROOT = sim.ROOT
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"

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

# Nodes of model.model_circuit that each rotator has for its own: the source network, the model and its loads
OWN_NODES = {"src_p", "src_n", "cmbuf", "cmref", "in_p", "in_n", "out_p", "out_n", "vcm", *sim.CODE_PINS}
NAME = re.compile(r"\b\w+\b")

VCD_TIMESCALE = re.compile(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end")
VCD_VAR = re.compile(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end")
VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
RESET_VERDICT = re.compile(r"^reset_failures (\d+) unknown_outputs (\d+)$", re.M)


class BenchError(RuntimeError):
    pass


# Designs

def owned(line):
    return bool(OWN_NODES & set(NAME.findall(line)))


@dataclass(frozen=True)
class Rotator:
    """Pin and trace names of one rotator, and the order of the codes it is loaded with.

    The single rotator has no name, so its names are those of bilrot_ctrl.
    """

    name: str = ""
    stride: int = 1
    offset: int = 0

    @property
    def label(self):
        return f"{self.name} " if self.name else ""

    @property
    def prefix(self):
        return f"{self.name}_" if self.name else ""

    @property
    def suffix(self):
        return f"_{self.name}" if self.name else ""

    @property
    def load(self):
        return f"load{self.suffix}"

    @property
    def phase_pins(self):
        return [f"phase{self.suffix}_{bit}" for bit in range(4, -1, -1)]

    @property
    def code_bits(self):
        return [f"{self.prefix}code_{bit}" for bit in range(4, -1, -1)]

    @property
    def model_pins(self):
        return [self.prefix + pin for pin in sim.CODE_PINS]

    @property
    def weight_bits(self):
        return [f"d_{pin}" for pin in self.model_pins]

    @property
    def output(self):
        return f"{self.prefix}output"

    def phase_levels(self, code):
        return {f"phase{self.suffix}_{bit}": (code >> bit) & 1 for bit in range(5)}

    def code(self, turn):
        return (self.stride * turn + self.offset) % CODES

    def renamed(self, line):
        """A line of the model circuit on this rotator's own nodes, and an element on them under its own name."""
        element, space, rest = line.partition(" ")
        if owned(line) and not element.startswith("."):
            element += self.suffix
        names = {node: self.prefix + node for node in OWN_NODES}
        return element + space + NAME.sub(lambda found: names.get(found[0], found[0]), rest)


@dataclass(frozen=True)
class Design:
    top: str
    shim: Path
    reset_bench: Path
    rotators: tuple
    models: str
    rtl: Path = RTL

    @property
    def sources(self):
        files = [self.rtl / "bilrot_ctrl.sv"]
        if self.top != "bilrot_ctrl":
            files.append(self.rtl / f"{self.top}.sv")
        return files

    @property
    def control_pins(self):
        return ["clk", "rst_n", *[pin for rotator in self.rotators for pin in [rotator.load, *rotator.phase_pins]]]

    @property
    def state_bits(self):
        return [bit for rotator in self.rotators for bit in rotator.code_bits + rotator.weight_bits]

    @property
    def data_columns(self):
        return [*[rotator.output for rotator in self.rotators], "source",
                *[f"v({pin})" for rotator in self.rotators for pin in rotator.model_pins]]

    def segments(self):
        """(rotator index, code) of each segment: the rotators load in turn, each every code once."""
        return [(index, rotator.code(turn)) for turn in range(CODES) for index, rotator in enumerate(self.rotators)]


# Rotator b's codes run in a stride of 13 from 7, so that after the first segment a and b never hold one code
DESIGNS = {
    "single": Design("bilrot_ctrl", CASES / "bilrot_ctrl_shim.sv", CASES / "bilrot_ctrl_reset_tb.sv",
                     (Rotator(),), "the model"),
    "dual": Design("bilrot_dual_ctrl", CASES / "bilrot_dual_ctrl_shim.sv", CASES / "bilrot_dual_ctrl_reset_tb.sv",
                   (Rotator("a"), Rotator("b", 13, 7)), "a model for each rotator"),
}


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

def stimulus(design, segments):
    """d_source rows: reset, then for each segment the phase, a load pulse and four clock pulses around it.

    The clock stops between segments, because a free-running clock would multiply the time points. The
    phase pins turn to the inverse code once load falls, and a rotator not loaded sees the inverse of its
    own code, so a register that samples them late or on another rotator's load shows it.
    """
    pins = design.control_pins
    events = [(0.0, {pin: 0 for pin in pins}), (RESET_RELEASE, {"rst_n": 1})]
    held = [0] * len(design.rotators)
    for index, (loaded, code) in enumerate(segments):
        begin = START + index * SEGMENT
        rotator = design.rotators[loaded]
        levels = {}
        for other, other_code in enumerate(held):
            if other != loaded:
                levels.update(design.rotators[other].phase_levels(~other_code & 31))
        events.append((begin, levels | rotator.phase_levels(code)))
        for edge in (PRE_EDGE, LOAD_EDGE, WEIGHT_EDGE, IDLE_EDGE):
            events += [(begin + edge, {"clk": 1}), (begin + edge + CLOCK_HIGH, {"clk": 0})]
        events += [(begin + LOAD_RISE, {rotator.load: 1}),
                   (begin + LOAD_FALL, {rotator.load: 0, **rotator.phase_levels(~code & 31)})]
        held[loaded] = code
    levels = {}
    rows = ["* time " + " ".join(pins)]
    for time, changes in sorted(events, key=lambda event: event[0]):
        levels.update(changes)
        rows.append(f"{time:.9e} " + " ".join(f"{levels[pin]}s" for pin in pins))
    return "\n".join(rows) + "\n"


def model_circuit(design, vdd):
    """The model bench with a model for each rotator, every model driven from the one signal.

    Each rotator has its own copy of the source network, because a model's input impedance follows its code.
    Through a shared 500 ohm source, a load of one rotator moves the phase of the other by up to 0.25 deg.
    The supply, the signal, the trim pins and the model card are shared.
    """
    lines = model.model_circuit({}, vdd, TRIM, f"dc 0 ac 1 sin(0 {SIGNAL_PEAK} {sim.FREQ:g})", code_sources=False)
    own = [line for line in lines if owned(line)]
    first, *others = design.rotators
    return [first.renamed(line) for line in lines] + [rotator.renamed(line) for rotator in others for line in own]


def logic_deck(design, vdd, vvp, stimulus_file, data, vcd, stop):
    """The models at their default parameters, their weight pins driven by the RTL through d_cosim and DAC bridges."""
    pins = design.control_pins
    lines = model_circuit(design, vdd)
    lines += [
        f"astimulus [{' '.join(pins)}] stimulus",
        f'.model stimulus d_source(input_file="{stimulus_file}")',
        f"alogic [{' '.join(pins)}] [{' '.join(design.state_bits)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        *[f"aweights{rotator.suffix} [{' '.join(rotator.weight_bits)}] [{' '.join(rotator.model_pins)}] weight_dac"
          for rotator in design.rotators],
        f".model weight_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)",
    ]
    outputs = [f"v({rotator.prefix}{node})" for rotator in design.rotators for node in ("out_p", "out_n")]
    model_pins = [f"v({pin})" for rotator in design.rotators for pin in rotator.model_pins]
    steps = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(outputs)} v(sig) {' '.join(model_pins)}",
        f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
        *[f"let {rotator.output} = v({rotator.prefix}out_p) - v({rotator.prefix}out_n)" for rotator in design.rotators],
        "let source = v(sig)",
        f"wrdata {data} {' '.join(design.data_columns)}",
        f"eprvcd {' '.join(pins + design.state_bits)} > {vcd}",
    ]
    return model.model_deck(f"Bilrot control logic around {design.models}", lines, steps, options=None)


# Tools

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_verilog(folder, image, sources):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(RTL), "-I", str(CASES),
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

def run_reset(folder, table, design=DESIGNS["single"]):
    """(wrong values, unknown output bits) of the reset testbench against a weight table file."""
    print("reset test: Icarus, every flop starting unknown", flush=True)
    image = folder / "reset.vvp"
    compile_verilog(folder, image, [design.reset_bench, *design.sources])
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


def run_logic(conditions, design):
    folder = conditions.folder
    image = folder / "logic_shim.vvp"
    compile_verilog(folder, image, [design.shim, *design.sources])
    segments = design.segments()
    stimulus_file = folder / "logic.stim"
    stimulus_file.write_text(stimulus(design, segments))
    data, vcd = folder / "logic.data", folder / "logic.vcd"
    for path in (data, vcd):
        path.unlink(missing_ok=True)
    stop = START + len(segments) * SEGMENT
    try:
        output = sim.run(conditions, "logic", logic_deck(design, VDD, image, stimulus_file, data, vcd, stop),
                         minutes=10 * len(design.rotators))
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
    missing = [name for name in design.control_pins + design.state_bits if name not in traces]
    if missing:
        raise BenchError(f"logic.vcd lacks {', '.join(missing)}")
    columns = read_columns(data, design.data_columns)
    return segments, traces, columns


def check_logic(design, segments, traces, columns, tolerance):
    """Count every mismatch of the registers, the edges, the weights and the phases, segment by segment.

    In each segment one rotator loads a code. Its register, weights and phase must follow on the edge after
    load, while every other rotator keeps its register, weights and phase. Returns the count and, for each
    rotator, the codes it loaded with the phase read after each load against its code 0.
    """
    failures = 0

    # Check the reset value before the first load
    for rotator in design.rotators:
        reset_code = word_at(traces, rotator.code_bits, START - 10e-9)
        reset_word = word_at(traces, rotator.weight_bits, START - 10e-9)
        if reset_code != 0 or reset_word != table_word(0):
            failures += 1
            print(f"FAIL {rotator.label}after reset: code register {reset_code}, weights {bits(reset_word)}",
                  flush=True)

    held = [0] * len(design.rotators)
    last = [None] * len(design.rotators)
    loaded_phases = [{} for _ in design.rotators]
    kept_moves = []
    for index, (loaded, code) in enumerate(segments):
        begin = START + index * SEGMENT
        end = begin + SEGMENT
        edges = rising_edges(traces["clk"], begin, end)
        loads = [[edge for edge in edges if value_at(traces[rotator.load], edge) == "1"] for rotator in design.rotators]
        loading = loads[loaded]
        stray = sum(len(found) for other, found in enumerate(loads) if other != loaded)
        if len(edges) != EDGES_PER_SEGMENT or len(loading) != 1 or loading[0] == edges[-1] or stray:
            raise BenchError(f"{design.rotators[loaded].label}code {code}: the VCD shows clock edges {edges} and "
                             f"load edges {loads}, not the stimulus")
        weight_edge = edges[edges.index(loading[0]) + 1]
        held[loaded] = code

        for position, rotator in enumerate(design.rotators):
            expected = held[position]
            problems = []

            # Check the code register
            register = word_at(traces, rotator.code_bits, begin + SAMPLE)
            if register != expected:
                problems.append(f"code register holds {register}")

            # Check that weight bits move only on the edge after their own load
            changes = moves(traces, rotator.weight_bits, begin, end)
            own_edge = weight_edge if position == loaded else None
            for time, name, value, why in stray_moves(changes, edges, own_edge):
                problems.append(f"{name} to {value} at {time * 1e9:.1f} ns {why}")

            # Check the weights against the table, as logic and at the model's pins
            word = word_at(traces, rotator.weight_bits, begin + SAMPLE)
            if word != table_word(expected):
                problems.append(f"weights {bits(word)}, table {bits(table_word(expected))}")
            middle = begin + MEASURE_START + MEASURED_PERIODS * PERIOD / 2
            levels = sim.code_levels(expected, VDD)
            wrong = [rotator.prefix + pin for pin in sim.CODE_PINS
                     if abs(np.interp(middle, columns["time"], columns[f"v({rotator.prefix}{pin})"]) - levels[pin])
                     > PIN_MARGIN]
            if wrong:
                problems.append(f"model pins {', '.join(wrong)} off their levels")

            # Read the phase, and check that a rotator not loaded keeps it
            phase = phase_deg(columns["time"], columns[rotator.output], columns["source"], begin + MEASURE_START)
            if position == loaded:
                loaded_phases[position][code] = phase
            elif last[position] is not None:
                moved = measure.wrap_deg(phase - last[position])
                kept_moves.append(abs(moved))
                if abs(moved) > READING_ALLOWANCE_DEG:
                    problems.append(f"phase moved {moved:+.3f} deg on {design.rotators[loaded].load}")
            last[position] = phase

            failures += len(problems)
            print(f"{rotator.label}code {expected:2d}: register {register}, weights {bits(word)}, "
                  f"{len(changes)} bit moves, {design.rotators[loaded].load} edge {loading[0] * 1e6:.3f} us",
                  flush=True)
            for problem in problems:
                print(f"FAIL {rotator.label}code {expected}: {problem}", flush=True)

    if kept_moves:
        print(f"rotators not loaded: phase moved at most {max(kept_moves):.4f} deg, limit {READING_ALLOWANCE_DEG} deg",
              flush=True)

    # Check each phase against the table's own error
    readings = []
    for rotator, found in zip(design.rotators, loaded_phases):
        codes, phases = list(found), list(found.values())
        errors = measure.phase_errors(phases, codes)
        for code, error in zip(codes, errors):
            allowed = abs(table_error(code)) + tolerance
            verdict = "ok" if abs(error) <= allowed else "FAIL"
            print(f"{rotator.label}code {code:2d}: phase error {error:+7.3f} deg, table {table_error(code):+6.3f} deg, "
                  f"limit {allowed:.3f} deg, {verdict}", flush=True)
            if verdict == "FAIL":
                failures += 1
        readings.append((codes, [measure.wrap_deg(phase - found[0]) for phase in phases]))
    return failures, readings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", choices=sorted(DESIGNS), default="single",
                        help="single rotator (bilrot_ctrl) or two rotators (bilrot_dual_ctrl)")
    design = DESIGNS[parser.parse_args().design]
    try:
        conditions = sim.Conditions.from_environment()
        for name in ("ngspice", "iverilog", "vvp"):
            tool(name)
        if not model.MODEL.is_file():
            raise BenchError(f"{model.MODEL} is missing: run make model")

        table = conditions.folder / "weights.hex"
        write_table(table)
        reset_failures, unknown = run_reset(conditions.folder, table, design)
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

        print(f"logic bench: RTL in d_cosim around {design.models}, codes 0 to 31", flush=True)
        segments, traces, columns = run_logic(conditions, design)
        failures, readings = check_logic(design, segments, traces, columns, tolerance)
        print(f"logic bench: {failures} mismatches", flush=True)

        # Compare the reading with the .ac, for the allowance
        codes = [code for found, _ in readings for code in found]
        phases = [phase for _, found in readings for phase in found]
        index, difference = measure.worst([abs(measure.wrap_deg(phase - reference[code]))
                                           for code, phase in zip(codes, phases)])
        print(f"transient against .ac: largest difference {difference:.4f} deg at code {codes[index]}", flush=True)

        excess = [abs(error) - abs(table_error(code))
                  for found, relative in readings for code, error in zip(found, measure.phase_errors(relative, found))]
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
