"""Phase accuracy and isolation of two rotators on one network"""

import argparse
import math

from bilrot import dual, measure, sim

CODES = list(range(32))


def held_sweeps(conditions, trim):
    """Each rotator through its 32 codes with the other held at code 0."""
    steps = dual.held_steps(CODES)
    found = dual.sweep(conditions, "phase", steps["a"] + steps["b"], trim, conditions.vdd, minutes=40)

    # Read each output's own sweep and the other output's move
    figures = {}
    for index, (name, other) in enumerate((("a", "b"), ("b", "a"))):
        own = [found[pair][index] for pair in steps[name]]
        held = [found[pair][index] for pair in steps[other]]
        rms, spread, phases, gains = sim.figures(own)
        held_phases = [math.degrees(math.atan2(value.imag, value.real)) for value in held]
        for code, phase, gain, still in zip(CODES, phases, gains, held_phases):
            print(f"output {name} code {code:2d}: phase {phase:8.3f} deg, gain {20 * math.log10(gain):6.3f} dB, "
                  f"with {other} at code {code:2d}: phase {still:8.3f} deg", flush=True)
        figures[name] = rms, spread, measure.phase_move_deg(held_phases)

    print(f"trim_code = {trim}")
    for name, (rms, spread, move) in figures.items():
        print(f"rms_error_{name}_deg = {rms:.4f}")
        print(f"gain_spread_{name}_db = {spread:.4f}")
        print(f"isolation_{name}_deg = {move:.4f}")


def together_sweeps(conditions, trim, offsets):
    """Both rotators stepping at once, b a fixed number of codes ahead of a, as when two beams are steered."""
    pairs = [(code, (code + offset) % 32) for offset in offsets for code in CODES]
    found = dual.sweep(conditions, "together", pairs, trim, conditions.vdd, minutes=40)
    print(f"trim_code = {trim}")
    for offset in offsets:
        steps = [(code, (code + offset) % 32) for code in CODES]
        for index, name in enumerate(dual.NAMES):
            order = sorted(steps, key=lambda pair: pair[index])
            rms, spread, _, _ = sim.figures([found[pair][index] for pair in order])
            print(f"together_{offset}_rms_error_{name}_deg = {rms:.4f}")
            print(f"together_{offset}_gain_spread_{name}_db = {spread:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--together", type=int, nargs="+", metavar="OFFSET",
                        help="step both rotators at once, b this many codes ahead of a, instead of one at a time")
    arguments = parser.parse_args()

    conditions = sim.Conditions.from_environment()
    trim, position = dual.trim_die(conditions)
    print(f"trim_position = {position:.3f}")
    if arguments.together:
        together_sweeps(conditions, trim, arguments.together)
    else:
        held_sweeps(conditions, trim)


if __name__ == "__main__":
    main()
