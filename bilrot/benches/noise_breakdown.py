"""Noise of each device at one code"""

import argparse
import math
import re
from collections import defaultdict

from bilrot import dual, sim

# Rows of the table, in print order, with the figure that each share of the architecture's split adds to
ROWS = [
    ("source", "resistors", "network_source"),
    ("network", "resistors", "network_source"),
    ("network", "switches", "network_source"),
    ("own I DAC", "signal legs", "legs_rf"),
    ("own I DAC", "dummy legs", "legs_rf"),
    ("own I DAC", "switches and decode", "legs_rf"),
    ("own Q DAC", "signal legs", "legs_rf"),
    ("own Q DAC", "dummy legs", "legs_rf"),
    ("own Q DAC", "switches and decode", "legs_rf"),
    ("own Rf", "legs", "legs_rf"),
    ("own Rf", "switches", "legs_rf"),
    ("own amplifier", "input pair", "amplifier"),
    ("own amplifier", "loads", "amplifier"),
    ("own amplifier", "other devices", "amplifier"),
    ("other rotator", "DAC legs", "other_rotator"),
    ("other rotator", "DAC switches and decode", "other_rotator"),
    ("other rotator", "Rf", "other_rotator"),
    ("other rotator", "amplifier", "other_rotator"),
    ("vcm block", "all devices", "vcm_bias"),
    ("bias", "all devices", "vcm_bias"),
]
SHARES = ["legs_rf", "amplifier", "network_source", "other_rotator", "vcm_bias"]

# Vectors of one noise generator: onoise.m.PATH.GENERATOR for a MOSFET, onoise_r.PATH_GENERATOR for a
# resistor, and onoise_NAME_GENERATOR at the top level
GENERATOR = re.compile(r"^onoise[._](.+)[._](id|1overf|thermal|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|igs|igd|igb|corl)$")
FLICKER = "1overf"

FIRST_STAGE = {"s1p", "s1n"}
DEGENERATION = {"sp", "sn"}
AMPLIFIER_INPUTS = {"inp", "inn"}

# The design's instances, each rotator by its name under the core
DESIGNS = {
    "dual": {"rotators": {"a": "xa", "b": "xb"}, "outputs": {"a": "out_a", "b": "out_b"}},
    "single": {"rotators": {"a": "xrot"}, "outputs": {"a": "out"}},
}


def subckt_devices(text, name):
    """Devices of one subcircuit of a netlist, as {instance: (nodes, model)}, all in lower case."""
    found, inside = {}, False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1] == name
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nodes[:-1], nodes[-1])
    if not found:
        raise sim.SimulationError(f"no device of {name} in the netlist")
    return found


def amplifier_kind(nodes, model):
    """The input pair by its gates, the first-stage loads by their nets, and the rest."""
    if "pfet_01v8_lvt" in model and nodes[1] in AMPLIFIER_INPUTS:
        return "input pair"
    if "nfet" in model and {nodes[0], nodes[2]} & FIRST_STAGE:
        return "loads"
    if "res_" in model and set(nodes[:2]) & DEGENERATION:
        return "loads"
    return "other devices"


def leg_kind(nodes):
    """A dummy leg hangs from vcm, a signal leg from the network."""
    return "dummy legs" if "vcm" in nodes[:2] else "signal legs"


def classify(device, cells, rotators, own):
    """(group, kind) of one noisy device, from its name in the noise vectors.

    cells holds the devices of the DAC and the amplifier, whose kind follows from their nets.
    """
    kind_letter, _, path = device.partition(".")
    if not path:
        if device in ("rsrcp", "rsrcn"):
            return "source", "resistors"
        if device == "rref":
            return "bias", "all devices"
        return None
    parts = path.split(".")
    if parts[:2] != ["xdut", "xopen"] or len(parts) < 4:
        return None
    block, rest = parts[2], parts[3:]
    if block == "xquad":
        return "network", "resistors" if kind_letter == "r" else "switches"
    if block == "xvcm":
        return "vcm block", "all devices"
    if block == "xbias":
        return "bias", "all devices"
    if block not in rotators.values():
        return None
    mine = block == rotators[own]
    part = rest[0]
    if part in ("xdaci", "xdacq"):
        if mine:
            side = "own I DAC" if part == "xdaci" else "own Q DAC"
            if kind_letter != "r":
                return side, "switches and decode"
            if len(rest) < 2 or rest[1] not in cells["bilrot_dac"]:
                return None
            return side, leg_kind(cells["bilrot_dac"][rest[1]][0])
        return "other rotator", "DAC legs" if kind_letter == "r" else "DAC switches and decode"
    if part.startswith(("xrf", "xmf")):
        if mine:
            return "own Rf", "legs" if part.startswith("xrf") else "switches"
        return "other rotator", "Rf"
    if part == "xota":
        if not mine:
            return "other rotator", "amplifier"
        if len(rest) < 2 or rest[1] not in cells["bilrot_ota"]:
            return None
        return "own amplifier", amplifier_kind(*cells["bilrot_ota"][rest[1]])
    return None


def read_raw(text):
    """Vectors of an ASCII raw file with one point, as {name: value}."""
    lines = text.splitlines()
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1].lower() for index in range(count)]
    values_at = lines.index("Values:") + 1
    words = " ".join(lines[values_at:]).split()
    numbers = [float(word) for word in words[1:count + 1]]
    if len(numbers) != count:
        raise sim.SimulationError(f"raw file holds {len(numbers)} values for {count} vectors")
    return dict(zip(names, numbers))


def breakdown(vectors, cells, rotators, own):
    """Squared output noise by row, its flicker part by row, and the total, from the noise vectors."""
    devices = defaultdict(float)
    flicker = defaultdict(float)
    for name, value in vectors.items():
        found = GENERATOR.match(name)
        if not found:
            continue
        device = found[1]
        devices[device] += value ** 2
        if found[2] == FLICKER:
            flicker[device] += value ** 2

    power, flicker_power, unknown = defaultdict(float), defaultdict(float), []
    for device, value in devices.items():
        row = classify(device, cells, rotators, own)
        if row is None:
            if value > 0:
                unknown.append(device)
            continue
        power[row] += value
        flicker_power[row] += flicker[device]
    if unknown:
        raise sim.SimulationError(f"{len(unknown)} noisy devices fit no row, such as {unknown[:3]}")
    return power, flicker_power


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", choices=sorted(DESIGNS), default="dual")
    parser.add_argument("--output", choices=("a", "b"), default="a")
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--other", type=int, default=0, help="code of the other rotator")
    arguments = parser.parse_args()
    design = DESIGNS[arguments.design]
    if arguments.output not in design["rotators"]:
        parser.error(f"the {arguments.design} design has no output {arguments.output}")

    conditions = sim.Conditions.from_environment()
    vdd = conditions.vdd
    netlist = conditions.netlist.read_text()
    cells = {name: subckt_devices(netlist, name) for name in ("bilrot_dac", "bilrot_ota")}
    raw = conditions.folder / "breakdown.raw"
    output = design["outputs"][arguments.output]

    # Trim the die and set the codes
    if arguments.design == "dual":
        trim, _ = dual.trim_die(conditions)
        pair = (arguments.code, arguments.other) if arguments.output == "a" else (arguments.other, arguments.code)
        circuit, codes, rotators, state = dual.static_circuit(vdd), dual.alter_codes(pair, vdd), dual.ROTATORS, pair
    else:
        trim = sim.trim_die(conditions)
        circuit, codes, rotators, state = sim.static_circuit(vdd), sim.alter_code(arguments.code, vdd), sim.SINGLE, arguments.code

    # Run .noise with one summary a point, so that every generator gets its own vector
    lines = [*codes, f"noise v({output}_p,{output}_n) vsig lin 1 {sim.FREQ:g} {sim.FREQ:g} 1",
             *sim.echo_point("total", "onoise_spectrum", "inoise_spectrum"),
             "set filetype=ascii", f"write {raw}", "destroy all"]

    # Keep the Sparse solver, because KLU breaks .noise
    circuit, control = sim.warm_start(conditions, "breakdown", circuit, sim.alter_trim(trim, vdd), [(state, lines)],
                                      vdd, options="", rotators=rotators)
    result = sim.run(conditions, "breakdown", sim.deck(conditions, "bilrot noise breakdown", circuit, control,
                                                       options=""))
    (onoise, inoise), = sim.points(result, "total", 1)
    if not raw.exists():
        raise sim.SimulationError("ngspice wrote no noise vectors")
    if onoise <= 0 or inoise <= 0:
        raise sim.SimulationError(f"noise totals {onoise} and {inoise} must be above zero")
    power, flicker_power = breakdown(read_raw(raw.read_text()), cells, design["rotators"], arguments.output)

    # Check that the rows hold the whole output noise
    summed = math.sqrt(sum(power.values()))
    if abs(summed / onoise - 1) > 0.01:
        raise sim.SimulationError(f"the rows sum to {summed:.4g} V/rtHz at the output, ngspice reads {onoise:.4g}")

    # Print the table, input-referred through the source-to-output gain
    gain = onoise / inoise
    print(f"trim_code = {trim}")
    print(f"output {arguments.output} at code {arguments.code}, {arguments.design} design, gain {gain:.3f}")
    print(f"{'group':<15} {'kind':<25} {'output nV/rtHz':>15} {'input nV/rtHz':>14} {'share':>6} {'1/f':>5}")
    shares = defaultdict(float)
    for group, kind, share in ROWS:
        value = power.get((group, kind), 0.0)
        shares[share] += value
        if arguments.design == "single" and group == "other rotator":
            continue
        flicker = flicker_power.get((group, kind), 0.0) / value if value else 0.0
        print(f"{group:<15} {kind:<25} {math.sqrt(value) * 1e9:15.2f} {math.sqrt(value) / gain * 1e9:14.2f} "
              f"{value / onoise ** 2:6.1%} {flicker:5.0%}", flush=True)
    print(f"{'total':<41} {onoise * 1e9:15.2f} {inoise * 1e9:14.2f}")
    for share in SHARES:
        print(f"{share}_nv = {math.sqrt(shares[share]) / gain * 1e9:.3f}")
    print(f"input_noise_nv = {inoise * 1e9:.3f}")


if __name__ == "__main__":
    main()
