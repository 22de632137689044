"""Two rotators on one quadrature network"""

from bilrot import sim

DUAL_CORE = sim.ROOT / "spice" / "bilrot_dual_core.spice"
DUAL_CHIP = sim.ROOT / "spice" / "bilrot_dual_chip.spice"
DUAL_CTRL = sim.ROOT / "build" / "ctrl" / "bilrot_dual_ctrl.spice"

NAMES = ("a", "b")
ROTATORS = (("a_", "xdut.xopen.xa"), ("b_", "xdut.xopen.xb"))
OUTPUTS = ("out_a", "out_b")
CODE_PINS = [f"{name}_{pin}" for name in NAMES for pin in sim.CODE_PINS]


def held_steps(codes, held=0):
    """Each rotator's steps through codes with the other held at one code, as {name: [(code of a, code of b)]}."""
    return {"a": [(code, held) for code in codes], "b": [(held, code) for code in codes]}


def worse_of_held(figures):
    """The worst of each figure over the held codes, from {held code: (figure, ...)}, each the larger."""
    if not figures:
        raise ValueError("no held code to take the worse of")
    return tuple(max(values) for values in zip(*figures.values()))


def levels(codes, vdd):
    """Pin voltages of both rotators' weight inputs for a pair of phase codes."""
    found = {}
    for code, (prefix, _) in zip(codes, ROTATORS):
        found |= sim.code_levels(code, vdd, prefix)
    return found


def alter_codes(codes, vdd):
    return [line for code, (prefix, _) in zip(codes, ROTATORS) for line in sim.alter_code(code, vdd, prefix)]


def surroundings(vdd, device, signal, cm_offset=0.0):
    return sim.surroundings(vdd, device, signal, cm_offset, OUTPUTS)


def static_circuit(vdd, signal=f"dc 0 ac 1 sin(0 0.05 {sim.FREQ:g})"):
    """The two-rotator core between the bench source and loads, both rotators at code 0 and the trim at mid."""
    held = levels((0, 0), vdd) | sim.trim_levels(sim.TRIM_MID, vdd)
    pins = sim.TRIM_PINS + CODE_PINS
    device = ("xdut in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref " + " ".join(pins)
              + " vdd 0 bilrot_dual_core")
    lines = [f".include {sim.CORE}", f".include {DUAL_CORE}", *surroundings(vdd, device, signal)]
    return lines + [f"v{pin} {pin} 0 dc {held[pin]:.4g}" for pin in pins]


def output_points(tag, codes):
    """Control lines that print both outputs' response at a pair of codes after an .ac."""
    return sim.echo_point(tag, str(codes[0]), str(codes[1]),
                          *(f"{part}(v({output}_p)-v({output}_n))" for output in OUTPUTS for part in ("real", "imag")))


def sweep(conditions, name, pairs, trim_code, vdd, temp=None, minutes=20):
    """Complex gains of both outputs at 2 MHz for each pair of codes, as {pair: (output a, output b)}."""
    setup = ([f"option temp={temp}"] if temp is not None else []) + [f"alter vsup dc={vdd}"]
    setup += sim.alter_trim(trim_code, vdd)
    blocks = [(pair, [*alter_codes(pair, vdd), f"ac lin 1 {sim.FREQ:g} {sim.FREQ:g}",
                      *output_points("pair", pair), "destroy all"]) for pair in pairs]
    circuit, control = sim.warm_start(conditions, name, static_circuit(conditions.vdd), setup, blocks, vdd,
                                      rotators=ROTATORS)
    output = sim.run(conditions, name, sim.deck(conditions, name, circuit, control), minutes)
    found = {}
    for code_a, code_b, real_a, imag_a, real_b, imag_b in sim.points(output, "pair", len(pairs)):
        found[int(code_a), int(code_b)] = (complex(real_a, imag_a), complex(real_b, imag_b))
    missing = [pair for pair in pairs if pair not in found]
    if missing:
        raise sim.SimulationError(f"no .ac result for code pairs {missing[:4]}")
    return found


def trim_die(conditions):
    """The trim procedure on rotator a's codes 0 and 8 with b held at code 0, at 27 C and 1.8 V."""
    found = sweep(conditions, "trim", [(0, 0), (8, 0)], sim.TRIM_MID, sim.TRIM_VDD, sim.TRIM_TEMP)
    return sim.pick_trim(found[0, 0][0], found[8, 0][0], "trim", rotators=len(ROTATORS))
