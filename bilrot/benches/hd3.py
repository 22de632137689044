"""Third harmonic at 400 mVpp output"""

import numpy as np

from bilrot import measure, sim

PERIOD = 1 / sim.FREQ
SETTLE = 1e-6
PERIODS = 2
OUTPUT_PEAK = 0.2


def main():
    conditions = sim.Conditions.from_environment()
    trim = sim.trim_die(conditions)
    codes = list(range(32))

    # Set each code's drive for 400 mVpp differential output
    gains = [abs(response) for response in sim.ac_response(conditions, "gain", codes, trim, conditions.vdd)]
    stop = SETTLE + PERIODS * PERIOD

    # Loop the codes inside one run
    setup = sim.alter_trim(trim, conditions.vdd) + ["save v(out_p) v(out_n)"]
    blocks = []
    for code, gain in zip(codes, gains):
        blocks.append((code, [*sim.alter_code(code, conditions.vdd),
                              f"alter @vsig[sin] = [ 0 {OUTPUT_PEAK / gain:.6g} {sim.FREQ:g} ]",
                              f"tran 1n {stop:.6g} 0 2n",
                              f"wrdata {conditions.folder / f'hd3_{code:02d}.data'} v(out_p)-v(out_n)",
                              "destroy all"]))
    circuit, control = sim.warm_start(conditions, "hd3", sim.static_circuit(conditions.vdd), setup, blocks, conditions.vdd)
    sim.run(conditions, "hd3", sim.deck(conditions, "bilrot hd3", circuit, control), minutes=40)

    levels = []
    for code in codes:
        table = np.loadtxt(conditions.folder / f"hd3_{code:02d}.data")
        if table.ndim != 2 or table.shape[1] != 2:
            raise sim.SimulationError(f"hd3 data of code {code} has no two columns")
        levels.append(measure.hd3_dbc(table[:, 0], table[:, 1], sim.FREQ, SETTLE, PERIODS))
        print(f"code {code:2d}: hd3 {levels[-1]:7.2f} dBc", flush=True)

    sim.report_worst("hd3_dbc", levels, trim)


if __name__ == "__main__":
    main()
