"""Input-referred noise of two rotators on one network"""

from bilrot import dual, measure, sim

CODES = list(range(32))


def main():
    conditions = sim.Conditions.from_environment()
    trim, _ = dual.trim_die(conditions)

    # Run .noise of each output at each of its codes, the other rotator at code 0
    steps = [(name, pair) for name, pairs in dual.held_steps(CODES).items() for pair in pairs]
    setup = sim.alter_trim(trim, conditions.vdd)
    blocks = [(pair, [*dual.alter_codes(pair, conditions.vdd),
                      f"noise v(out_{name}_p,out_{name}_n) vsig lin 1 {sim.FREQ:g} {sim.FREQ:g}",
                      *sim.echo_point("noise", "inoise_spectrum"),
                      "destroy all"]) for name, pair in steps]

    # Keep the Sparse solver, because KLU breaks .noise
    circuit, control = sim.warm_start(conditions, "noise", dual.static_circuit(conditions.vdd), setup, blocks,
                                      conditions.vdd, options="", rotators=dual.ROTATORS)
    output = sim.run(conditions, "noise", sim.deck(conditions, "bilrot noise of two rotators", circuit, control,
                                                   options=""), minutes=40)
    densities = [row[0] * 1e9 for row in sim.points(output, "noise", len(steps))]

    print(f"trim_code = {trim}")
    for index, name in enumerate(dual.NAMES):
        own = densities[index * len(CODES):(index + 1) * len(CODES)]
        for code, density in enumerate(own):
            print(f"output {name} code {code:2d}: {density:6.2f} nV/rtHz", flush=True)
        worst_code, worst_value = measure.worst(own)
        print(f"worst_code_{name} = {worst_code}")
        print(f"input_noise_{name}_nv = {worst_value:.3f}")


if __name__ == "__main__":
    main()
