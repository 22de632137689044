"""Phase accuracy and isolation of two rotators on one network"""

import argparse
import math

from bilrot import dual, measure, sim

CODES = list(range(32))

# The other rotator's held codes: code 0 weights I alone and code 8 Q alone, so each shared node's
# coupling is read once at its strongest
HELD = (0, 8)


def held_sweeps(conditions, trim):
    """Each rotator through its 32 codes with the other held at code 0 and at code 8, each figure the worse."""
    runs = {held: dual.held_steps(CODES, held) for held in HELD}
    pairs = list(dict.fromkeys(pair for steps in runs.values() for name in dual.NAMES for pair in steps[name]))
    found = dual.sweep(conditions, "phase", pairs, trim, conditions.vdd, minutes=60)

    # Read each output's own sweep and its move while the other steps, at each held code
    figures = {}
    for index, (name, other) in enumerate((("a", "b"), ("b", "a"))):
        for held in HELD:
            own = [found[pair][index] for pair in runs[held][name]]
            still = [found[pair][index] for pair in runs[held][other]]
            rms, spread, phases, gains = sim.figures(own)
            still_phases = [math.degrees(math.atan2(value.imag, value.real)) for value in still]
            for code, phase, gain, move in zip(CODES, phases, gains, still_phases):
                print(f"output {name} code {code:2d}, {other} at {held}: phase {phase:8.3f} deg, "
                      f"gain {20 * math.log10(gain):6.3f} dB; {name} at {held}, {other} at {code:2d}: "
                      f"phase {move:8.3f} deg", flush=True)
            figures[name, held] = rms, spread, measure.phase_move_deg(still_phases)
            print(f"output {name}, {other} held at {held}: rms {rms:.4f} deg, spread {spread:.4f} dB, "
                  f"isolation {figures[name, held][2]:.4f} deg", flush=True)

    print(f"trim_code = {trim}")
    for name in dual.NAMES:
        rms, spread, move = dual.worse_of_held({held: figures[name, held] for held in HELD})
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
