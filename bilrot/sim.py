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
CHIP = ROOT / "spice" / "bilrot_chip.spice"
CTRL = ROOT / "build" / "ctrl" / "bilrot_ctrl.spice"

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRIM_MID = 8
FREQ = 2e6

# Phase of the path from source to output apart from the I lowpass, at code 0 on a tt die at 27 C:
# the 500 Ohm source sides against the network's input, which trim code 8 loads with seven
# pulled-down highpass units, and the closed-loop lag. The feedback legs cross over (out_p to sum_n),
# so the path does not invert. The five corners read from -27.8 to -31.5 deg.
AMPLIFIER_PHASE_DEG = -29.9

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


def code_levels(code, vdd):
    """Pin voltages of the weight inputs for one phase code."""
    i_sign, i_mag, q_sign, q_mag = weights.encode(code)
    pins = {"i_sign": i_sign, "q_sign": q_sign}
    for bit in range(4):
        pins[f"i_mag_{bit}"] = (i_mag >> bit) & 1
        pins[f"q_mag_{bit}"] = (q_mag >> bit) & 1
    return {name: vdd * level for name, level in pins.items()}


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


def surroundings(vdd, device, signal, cm_offset):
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
        "cloadp out_p 0 2p",
        "cloadn out_n 0 2p",
        nodeset(vdd),
    ]


def nodeset(vdd):
    """A first guess at the common mode, without which every operating point falls back to gmin and source stepping."""
    return ".nodeset " + " ".join(f"v({node})={vdd / 3:.4g}" for node in ("vcm", "out_p", "out_n"))


def alter_code(code, vdd):
    return [f"alter v{pin} dc={level:.4g}" for pin, level in code_levels(code, vdd).items()]


def alter_trim(code, vdd):
    return [f"alter v{pin} dc={level:.4g}" for pin, level in trim_levels(code, vdd).items()]


def deck(conditions, title, circuit, control, options="reltol=1e-4 klu"):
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
    return output


ANALYSIS = re.compile(r"^(op|ac|dc|tran|noise)\b")
WARM_NODE = re.compile(r"^\.ic v\((xdut\.[^)\s]+)\) = (\S+)\s*$", re.M)
STEPPING = re.compile(r"gmin stepping|source stepping", re.I)
RAIL_MARGIN = 0.05


def warm_start(conditions, name, circuit, control, vdd):
    """The circuit with nodesets at the solved operating point of the control block's first state.

    One operating point is solved, by gmin stepping where it must, with the pins as the control lines
    set them before their first analysis, and every inner node of the core is written out. Nodes within
    RAIL_MARGIN of a rail are left out: they are the logic and switch nodes, whose level flips from code
    to code, so a nodeset there would start Newton on the wrong rail. The analog nodes move by
    millivolts from code to code, so each later operating point of the run converges directly instead
    of by gmin stepping, to the same solution.

    A second run solves the same state from these nodesets. Where that still needs stepping (ff_cold in
    the clean-clone runs), the nodesets only slow the stepping down, and the circuit is returned
    without them.
    """
    prefix = []
    for line in control:
        if ANALYSIS.match(line):
            break
        prefix.append(line)
    nodes = conditions.folder / f"{name}_warm.nodes"
    run(conditions, f"{name}_warm", deck(conditions, f"{name} warm start", circuit, prefix + ["op", f"wrnodev {nodes}"]))
    if not nodes.exists():
        raise SimulationError(f"{name}_warm: ngspice wrote no node voltages")
    found = [(node, float(value)) for node, value in WARM_NODE.findall(nodes.read_text())]
    kept = [f".nodeset v({node})={value:.6g}" for node, value in found if RAIL_MARGIN < value < vdd - RAIL_MARGIN]
    if not kept:
        raise SimulationError(f"{name}_warm: no inner node of the core between the rails in {nodes}")
    warmed = [*circuit, *kept]
    check = run(conditions, f"{name}_warm_check", deck(conditions, f"{name} warm start check", warmed, prefix + ["op"]))
    if STEPPING.search(check):
        print(f"warm start of {name}: the nodesets still needed stepping, so the run goes without them", flush=True)
        return circuit
    print(f"warm start of {name}: {len(kept)} nodesets", flush=True)
    return warmed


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


LEG = "xdut.xopen.xframe.xrfp1"
SWITCH = "xdut.xopen.xframe.xmfp1"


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


def sweep_lines(codes, trim_codes, vdd):
    """Control lines of one .ac at 2 MHz per phase code, for each trim code in turn."""
    control = []
    for trim_code in trim_codes:
        control += alter_trim(trim_code, vdd)
        for code in codes:
            control += alter_code(code, vdd)
            control.append(f"ac lin 1 {FREQ:g} {FREQ:g}")
            control += echo_point("ac", "real(v(out_p)-v(out_n))", "imag(v(out_p)-v(out_n))")
            control.append("destroy all")
    return control


def sweep_responses(output, codes, trim_codes):
    """The complex gains that sweep_lines echoed, as {trim code: responses}."""
    pairs = points(output, "ac", len(codes) * len(trim_codes))
    responses = [complex(real, imag) for real, imag in pairs]
    return {trim_code: responses[index * len(codes):(index + 1) * len(codes)] for index, trim_code in enumerate(trim_codes)}


def figures(responses):
    """rms phase error, gain spread, phases in deg and gains of a 32-code sweep."""
    phases = [math.degrees(cmath.phase(response)) for response in responses]
    gains = [abs(response) for response in responses]
    return measure.rms_phase_error(phases), measure.gain_spread_db(gains), phases, gains


def ac_sweeps(conditions, name, codes, trim_codes, vdd, temp=None, cm_offset=0.0, probe_leg=False, minutes=20):
    """Complex gains as ac_response, for each trim code in turn within one ngspice run, as {trim code: responses}.

    The last trim code is left applied, so a leg probe sees it.
    """
    if not trim_codes or len(set(trim_codes)) != len(trim_codes):
        raise SimulationError(f"trim codes {trim_codes!r} must be distinct and at least one")
    control = []
    if temp is not None:
        control.append(f"option temp={temp}")
    control.append(f"alter vsup dc={vdd}")
    control += sweep_lines(codes, trim_codes, vdd)
    if probe_leg:
        control += leg_probe()
    circuit = warm_start(conditions, name, static_circuit(conditions.vdd, cm_offset=cm_offset), control, vdd)
    output = run(conditions, name, deck(conditions, name, circuit, control), minutes)
    found = sweep_responses(output, codes, trim_codes)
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


def pick_trim(h0, h8, label):
    """The trim procedure on the responses of codes 0 and 8 at the middle trim code, as (code, position)."""
    records = [trim.Record(code, TRIM_MID, abs(h), math.degrees(cmath.phase(h))) for code, h in ((0, h0), (8, h8))]
    position = trim.trim_position(records, phase_offset_deg=AMPLIFIER_PHASE_DEG)
    code = trim.code_for_position(position)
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
