"""Bilrot testbench runs"""

import cmath
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from bilrot import measure, trim, weights

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "bilrot_core.spice"
DAC_SCHEMATIC = ROOT / "spice" / "bilrot_dac.spice"
CHIP = ROOT / "spice" / "bilrot_chip.spice"
CTRL = ROOT / "build" / "ctrl" / "bilrot_ctrl.spice"

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRIM_MID = 8
FREQ = 2e6

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such command|unable to open|could not find|too (few|many) parameters|undefined parameter|"
                     r"singular matrix|is not available|can't evaluate", re.I | re.M)
POINT = re.compile(r"^POINT[ \t]+(\S+)((?:[ \t]+\S+)+)[ \t]*$", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Conditions:
    """Where a bench runs: the sign-off corner and its sample, read from the environment."""

    corner: str
    vdd: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_SEED", ""),
                   Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]))


def code_levels(code, vdd, prefix=""):
    """Pin voltages of the weight inputs for one phase code, the pin names after prefix."""
    i_sign, i_mag, q_sign, q_mag = weights.encode(code)
    pins = {"i_sign": i_sign, "q_sign": q_sign}
    for bit in range(4):
        pins[f"i_mag_{bit}"] = (i_mag >> bit) & 1
        pins[f"q_mag_{bit}"] = (q_mag >> bit) & 1
    return {prefix + name: vdd * level for name, level in pins.items()}


def trim_levels(code, vdd):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} outside 0..15")
    return {f"trim_{bit}": vdd * ((code >> bit) & 1) for bit in range(4)}


CODE_PINS = ["i_sign", "i_mag_3", "i_mag_2", "i_mag_1", "i_mag_0", "q_sign", "q_mag_3", "q_mag_2", "q_mag_1", "q_mag_0"]
TRIM_PINS = ["trim_3", "trim_2", "trim_1", "trim_0"]


def static_circuit(vdd, cm_offset=0.0, signal=f"dc 0 ac 1 sin(0 0.05 {FREQ:g})"):
    """The core between its bench source and loads, with every digital pin held by a source at code 0 and mid trim.

    Every run of one bench writes this same netlist, so that a mismatch sample stays the same die, and its
    control block alters the pins.
    """
    levels = code_levels(0, vdd) | trim_levels(TRIM_MID, vdd)
    device = "xdut in_p in_n out_p out_n vcm iref " + " ".join(TRIM_PINS + CODE_PINS) + " vdd 0 bilrot_core"
    lines = [f".include {CORE}", *surroundings(vdd, device, signal, cm_offset)]
    lines += [f"v{pin} {pin} 0 dc {levels[pin]:.4g}" for pin in TRIM_PINS + CODE_PINS]
    return lines


def surroundings(vdd, device, signal, cm_offset, outputs=("out",)):
    """Supply, reference, a source that takes its common mode from vcm without loading it, and the loads."""
    return [
        f"vsup vdd 0 dc {vdd}",
        "iref 0 iref dc 10u",
        "rref iref 0 1meg",
        f"vsig sig 0 {signal}",
        "ecm cmbuf 0 vcm 0 1",
        f"vcmoff cmref cmbuf dc {cm_offset}",
        "esrcp src_p cmref sig 0 0.5",
        "esrcn src_n cmref sig 0 -0.5",
        "rsrcp src_p in_p 500",
        "rsrcn src_n in_n 500",
        device,
        *(f"cload{output}{side} {output}_{side} 0 2p" for output in outputs for side in "pn"),
        nodeset(vdd, outputs),
    ]


def nodeset(vdd, outputs=("out",)):
    """A first guess at the common mode, without which every operating point falls back to gmin and source stepping."""
    nodes = ["vcm", *(f"{output}_{side}" for output in outputs for side in "pn")]
    return ".nodeset " + " ".join(f"v({node})={vdd / 3:.4g}" for node in nodes)


def alter_code(code, vdd, prefix=""):
    return [f"alter v{pin} dc={level:.4g}" for pin, level in code_levels(code, vdd, prefix).items()]


def alter_trim(code, vdd):
    return [f"alter v{pin} dc={level:.4g}" for pin, level in trim_levels(code, vdd).items()]


def code_parameters(code, prefix=""):
    """The bits of one phase code as parameters of the decode nodesets."""
    i_sign, i_mag, q_sign, q_mag = weights.encode(code)
    values = {f"code_{prefix}i_sign": i_sign, f"code_{prefix}q_sign": q_sign}
    for bit in range(4):
        values[f"code_{prefix}i_mag_{bit}"] = (i_mag >> bit) & 1
        values[f"code_{prefix}q_mag_{bit}"] = (q_mag >> bit) & 1
    return values


# Each rotator of a core as (pin prefix, instance path). A block of a core with several rotators
# carries a tuple of codes, one for each.
SINGLE = (("", "xdut.xopen.xrot"),)


def rotator_codes(code, rotators):
    codes = code if isinstance(code, tuple) else (code,)
    if len(codes) != len(rotators):
        raise SimulationError(f"codes {codes!r} do not match {len(rotators)} rotators")
    return zip(codes, rotators)


def decode_nodesets(code, vdd, rotators=SINGLE):
    """Nodesets on the decode outputs of every weight DAC, as expressions of the code's bits.

    In each DAC, off_k = not mag_k, pos_k = mag_k and not sign, neg_k = mag_k and sign, sign_b = not sign.
    ngspice evaluates the expressions when it reads the deck, so alterparam and reset move them to another code.
    """
    lines = []
    for own, (prefix, path) in rotator_codes(code, rotators):
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in code_parameters(own, prefix).items()))
        for side in "iq":
            sign = f"code_{prefix}{side}_sign"
            levels = {"sign_b": f"1-{sign}"}
            for bit in range(4):
                mag = f"code_{prefix}{side}_mag_{bit}"
                levels |= {f"off_{bit}": f"1-{mag}", f"pos_{bit}": f"{mag}*(1-{sign})", f"neg_{bit}": f"{mag}*{sign}"}
            lines += [f".nodeset v({path}.xdac{side}.{net})={{{vdd:.4g}*({level})}}" for net, level in levels.items()]
    return lines


def alter_parameters(code, rotators=SINGLE):
    return [f"alterparam {name}={value}" for own, (prefix, _) in rotator_codes(code, rotators)
            for name, value in code_parameters(own, prefix).items()]


DEFAULT_OPTIONS = "reltol=1e-4 klu"


def deck(conditions, title, circuit, control, options=DEFAULT_OPTIONS):
    """A deck on the sign-off header and netlist, with its own control block.

    KLU solves the extracted core two to three times faster than Sparse, but breaks .noise, so a noise
    deck passes its own options.
    """
    lines = [f"* {title}", f".include {conditions.header}", f".include {conditions.netlist}", *circuit]
    if options:
        lines.append(f".options {options}")
    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(conditions, name, text, minutes=20):
    """Run one deck in the bench's folder; any ngspice error is fatal."""
    path = conditions.folder / f"{name}.sp"
    path.write_text(text)
    log = conditions.folder / f"{name}.log"
    print(f"running {name} at {conditions.corner}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=conditions.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    if found := FAILURE.search(output):
        raise SimulationError(f"{name}: ngspice reported '{found[0].strip()}', see {log}")
    if "Transient op finished" in output:
        raise SimulationError(f"{name}: the operating point needed the transient fallback, see {log}")
    if stepped := stepped_points(output):
        print(f"{name}: {stepped} operating points needed gmin or source stepping, see {log}", flush=True)
    return output


ANALYSIS = re.compile(r"^(op|ac|dc|tran|noise)\b")
WARM_NODE = re.compile(r"^\.ic v\(([^)\s]+)\) = (\S+)\s*$", re.M)
SOURCE = re.compile(r"^[ve]\S*\s+(\S+)\s+(\S+)\s", re.I)

# Nodes whose level is set by the phase or trim code: the decode outputs of each weight DAC with the
# inner nodes of its NOR gates, and the network's inverted trim bits with the highpass switch nodes
FOLLOWS_CODE = re.compile(r"\.xdac[iq]\.(sign_b|off_\d+|pos_\d+|neg_\d+|(pos|neg)\d+_mid)$|\.xquad\.(off_\d+|hp_[pn]\d+)$")

STEP_START = re.compile(r"Starting (dynamic gmin|gmin|source) stepping", re.I)
STEP_START_SOURCE = re.compile(r"Starting source stepping", re.I)
GMIN_FAILED = re.compile(r"gmin stepping failed", re.I)


def stepped_points(output):
    """How many operating points of one ngspice run needed gmin or source stepping.

    Source stepping starts only after gmin stepping failed on the same operating point, so it is
    counted once with it.
    """
    starts = len(STEP_START.findall(output))
    return starts - min(len(STEP_START_SOURCE.findall(output)), len(GMIN_FAILED.findall(output)))


# Nodes left to Newton: the inner nodes of kit resistors. While nodesets hold, ngspice walks the whole
# node list for each of them at every iteration, so a nodeset costs time in proportion to the circuit.
# These nodes hang between two resistor terminals and settle in the first iterations without one. On
# the extracted netlist of two rotators one operating point took 4.0 s with all 796 nodesets and 2.1 s
# with the 402 left here, both in 16 iterations. The network's nodes and the DACs' leg nodes keep
# theirs: without the network's, the operating point at ff_cold fell back to gmin stepping (1,271
# iterations against 18), and without the DACs' so did the one at tt under KLU (548 against 16).
LEFT_TO_NEWTON = re.compile(r"\.r[a-z]*$")

# With Sparse each nodeset costs more again, because the solver finds a node's matrix elements by
# walking lists. The .noise runs, which ngspice refuses with KLU, converged in the same iterations
# without the DACs' nodesets, four points of two rotators at ss_hot in 9.6 s against 23.5 s with them.
LEFT_TO_NEWTON_SPARSE = re.compile(r"\.xdac[iq]\.|\.r[a-z]*$")


def warm_nodesets(node_text, circuit, left=LEFT_TO_NEWTON):
    """Nodesets at a solved operating point, for the nodes that hold the analog operating point.

    A node that a source of the bench holds or that the code sets gets none. A node between voltage
    sources alone has no diagonal element, and with KLU a nodeset there aborts the run.
    """
    held = {node.lower() for line in circuit if (found := SOURCE.match(line)) for node in found.groups()}
    found = [(node, float(value)) for node, value in WARM_NODE.findall(node_text)]
    return [f".nodeset v({node})={value:.6g}" for node, value in found
            if node.lower() not in held and not FOLLOWS_CODE.search(node) and not left.search(node)]


def warm_start(conditions, name, circuit, setup, blocks, vdd, options=DEFAULT_OPTIONS, rotators=SINGLE):
    """Nodesets at the solved operating point of the first state, and the control lines that use them.

    blocks is a list of (phase code, control lines), and each block sets its own code's pins before its
    analyses. setup holds the lines that every block needs first, such as the supply and the trim.

    One operating point is solved, by gmin stepping where it must, in the state that setup and the
    first block set before their first analysis, and every node is written out. Every node then gets
    a nodeset at that solution, except the nodes that a source of the bench holds and the decode nodes
    that follow the code. The analog nodes move by millivolts from code to code.

    A second run solves the same state from these nodesets. Where that needs stepping (ff_cold), a
    third run adds nodesets on the DAC decode outputs at the first code. A decode nodeset at another
    code's level sends Newton into gmin stepping, and ngspice re-reads a nodeset only on reset, so
    the control lines then set each block's bits with alterparam and reset the deck before the
    block. A reset takes about 3.4 CPU seconds on the extracted core, and the phase run at ff_cold
    took 98 CPU seconds this way against 331 with gmin stepping at each of its 97 operating points.
    Where the third run steps too, the run goes without nodesets.
    """
    first = []
    for line in blocks[0][1]:
        if ANALYSIS.match(line):
            break
        first.append(line)
    prefix = [*setup, *first]
    plain = [*setup, *(line for _, lines in blocks for line in lines)]

    nodes = conditions.folder / f"{name}_warm.nodes"
    run(conditions, f"{name}_warm",
        deck(conditions, f"{name} warm start", circuit, prefix + ["op", f"wrnodev {nodes}"], options))
    if not nodes.exists():
        raise SimulationError(f"{name}_warm: ngspice wrote no node voltages")
    kept = warm_nodesets(nodes.read_text(), circuit, LEFT_TO_NEWTON if "klu" in options else LEFT_TO_NEWTON_SPARSE)
    if not any(".nodeset v(xdut." in line for line in kept):
        raise SimulationError(f"{name}_warm: no inner node of the core in {nodes}")

    # Try the nodesets that hold at every code
    warmed = [*circuit, *kept]
    check = run(conditions, f"{name}_warm_check", deck(conditions, f"{name} warm start check", warmed, prefix + ["op"], options))
    if not stepped_points(check):
        print(f"warm start of {name}: {len(kept)} nodesets", flush=True)
        return warmed, plain

    # Add the decode nodesets, reset to each block's code
    following = [*warmed, *decode_nodesets(blocks[0][0], vdd, rotators)]
    check = run(conditions, f"{name}_code_check", deck(conditions, f"{name} code nodeset check", following, prefix + ["op"],
                                                       options))
    if not stepped_points(check):
        control = [*setup, *blocks[0][1]]
        for code, lines in blocks[1:]:
            control += [*alter_parameters(code, rotators), "reset", *setup, *lines]
        print(f"warm start of {name}: {len(kept)} nodesets and the decode nodesets of each code, "
              f"{len(blocks) - 1} resets", flush=True)
        return following, control

    print(f"warm start of {name}: the nodesets still needed stepping, so the run goes without them", flush=True)
    return circuit, plain


def points(output, tag, count):
    """The numbers of every 'POINT tag ...' line that a control block echoed."""
    rows = [[float(word) for word in words.split()] for name, words in POINT.findall(output) if name == tag]
    if len(rows) != count:
        raise SimulationError(f"expected {count} '{tag}' points from ngspice, found {len(rows)}")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise SimulationError(f"a '{tag}' point is not finite")
    return rows


def echo_point(tag, *expressions):
    """Control lines that print one POINT line of real numbers."""
    names = [f"pt{tag}{index}" for index in range(len(expressions))]
    lines = [f"let {name} = {expression}" for name, expression in zip(names, expressions)]
    return lines + ["echo POINT " + tag + " " + " ".join(f"$&{name}" for name in names)]


LEG = "xdut.xopen.xrot.xrfp1"
SWITCH = "xdut.xopen.xrot.xmfp1"


def leg_probe():
    """Control lines that print the resistance of one feedback unit leg and the Ron of its switch."""
    body = f"@r.{LEG}.rbody[resistance] + @r.{LEG}.rhead[resistance]"
    return ["op", *echo_point("leg", body, f"@m.{SWITCH}.msky130_fd_pr__nfet_01v8[gds]")]


def ac_response(conditions, name, codes, trim_code, vdd, temp=None, cm_offset=0.0, probe_leg=False):
    """Complex gain at 2 MHz from the source to the differential output, one per code.

    With probe_leg, also the unit leg's Ron and Ru at the last code, as (responses, (ron, ru)).
    """
    found = ac_sweeps(conditions, name, codes, [trim_code], vdd, temp, cm_offset, probe_leg)
    return (found[0][trim_code], found[1]) if probe_leg else found[trim_code]


def figures(responses):
    """rms phase error, gain spread, phases in deg and gains of a 32-code sweep."""
    phases = [math.degrees(cmath.phase(response)) for response in responses]
    gains = [abs(response) for response in responses]
    return measure.rms_phase_error(phases), measure.gain_spread_db(gains), phases, gains


def sweep_blocks(codes, trim_codes, vdd):
    """One block per phase code, with one .ac at 2 MHz for each trim code in turn."""
    blocks = []
    for code in codes:
        lines = []
        for trim_code in trim_codes:
            lines += alter_trim(trim_code, vdd) + alter_code(code, vdd)
            lines.append(f"ac lin 1 {FREQ:g} {FREQ:g}")
            lines += echo_point("sweep", str(trim_code), str(code), "real(v(out_p)-v(out_n))", "imag(v(out_p)-v(out_n))")
            lines.append("destroy all")
        blocks.append((code, lines))
    return blocks


def block_responses(output, codes, trim_codes):
    """The complex gains that sweep_blocks echoed, as {trim code: responses in the order of codes}."""
    found = {}
    for trim_code, code, real, imag in points(output, "sweep", len(codes) * len(trim_codes)):
        found[int(trim_code), int(code)] = complex(real, imag)
    missing = [(trim_code, code) for trim_code in trim_codes for code in codes if (trim_code, code) not in found]
    if missing:
        raise SimulationError(f"no .ac result for trim and phase codes {missing[:4]}")
    return {trim_code: [found[trim_code, code] for code in codes] for trim_code in trim_codes}


def ac_sweeps(conditions, name, codes, trim_codes, vdd, temp=None, cm_offset=0.0, probe_leg=False, minutes=20):
    """Complex gains as ac_response, for each trim code within one ngspice run, as {trim code: responses}.

    The last trim code is left applied, so a leg probe sees it.
    """
    if not trim_codes or len(set(trim_codes)) != len(trim_codes):
        raise SimulationError(f"trim codes {trim_codes!r} must be distinct and at least one")
    setup = ([f"option temp={temp}"] if temp is not None else []) + [f"alter vsup dc={vdd}"]
    blocks = sweep_blocks(codes, trim_codes, vdd)
    if probe_leg:
        code, lines = blocks[-1]
        blocks[-1] = (code, lines + leg_probe())
    circuit, control = warm_start(conditions, name, static_circuit(conditions.vdd, cm_offset=cm_offset), setup, blocks, vdd)
    output = run(conditions, name, deck(conditions, name, circuit, control), minutes)
    found = block_responses(output, codes, trim_codes)
    if not probe_leg:
        return found
    (ru, gds), = points(output, "leg", 1)
    if ru <= 0 or gds <= 0:
        raise SimulationError(f"unit leg probe gave Ru {ru} and gds {gds}")
    return found, (1 / gds, ru)


def measure_trim(conditions, cm_offset=0.0):
    """Measure codes 0 and 8 at 27 C and 1.8 V on this sample, as a tester does, and return the trim code and position."""
    h0, h8 = ac_response(conditions, "trim", [0, 8], TRIM_MID, TRIM_VDD, TRIM_TEMP, cm_offset)
    return pick_trim(h0, h8, "trim")


def pick_trim(h0, h8, label, rotators=1):
    """The trim procedure on the responses of codes 0 and 8 at the middle trim code, as (code, position)."""
    records = [trim.Record(code, TRIM_MID, abs(h), math.degrees(cmath.phase(h))) for code, h in ((0, h0), (8, h8))]
    position = trim.trim_position(records, rotators=rotators)
    code = trim.code_for_position(position)
    for record in records:
        print(f"{label} record: phase code {record.phase_code}, trim code {record.trim_code}, "
              f"amplitude {record.amplitude:.6f}, phase {record.phase_deg:.3f} deg", flush=True)
    print(f"{label}: |H8|/|H0| = {abs(h8) / abs(h0):.4f}, position {position:.2f}, code {code}", flush=True)
    return code, position


def trim_die(conditions, cm_offset=0.0):
    """Measure codes 0 and 8 at 27 C and 1.8 V on this sample, as a tester does, and pick the trim code."""
    return measure_trim(conditions, cm_offset)[0]


def report_worst(figure, values, trim_code):
    """Print the worst code's figure with the code and the die's trim."""
    worst_code, worst_value = measure.worst(values)
    print(f"trim_code = {trim_code}")
    print(f"worst_code = {worst_code}")
    print(f"{figure} = {worst_value:.3f}")
