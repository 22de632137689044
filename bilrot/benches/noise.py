"""Input-referred noise at 2 MHz"""

from bilrot import sim


def main():
    conditions = sim.Conditions.from_environment()
    trim = sim.trim_die(conditions)
    codes = list(range(32))

    # Run .noise at each code, referred to the differential source
    setup = sim.alter_trim(trim, conditions.vdd)
    blocks = [(code, [*sim.alter_code(code, conditions.vdd),
                      f"noise v(out_p,out_n) vsig lin 1 {sim.FREQ:g} {sim.FREQ:g}",
                      *sim.echo_point("noise", "inoise_spectrum"),
                      "destroy all"]) for code in codes]

    # Keep the Sparse solver, because KLU breaks .noise
    circuit, control = sim.warm_start(conditions, "noise", sim.static_circuit(conditions.vdd), setup, blocks, conditions.vdd,
                                      options="")
    output = sim.run(conditions, "noise", sim.deck(conditions, "bilrot noise", circuit, control, options=""))
    densities = [row[0] * 1e9 for row in sim.points(output, "noise", len(codes))]
    for code, density in enumerate(densities):
        print(f"code {code:2d}: {density:6.2f} nV/rtHz", flush=True)

    sim.report_worst("input_noise_nv", densities, trim)


if __name__ == "__main__":
    main()
