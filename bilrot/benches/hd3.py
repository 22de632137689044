"""Third harmonic at 400 mVpp output"""

import numpy as np

from bilrot import measure, sim

PERIOD = 1 / sim.FREQ
SETTLE = 1e-6
PERIODS = 2
OUTPUT_PEAK = 0.2

# The coarse step, just under the largest that hd3_dbc accepts, only ranks the codes. The worst
# FINE_CODES of them are run again at the fine step, which gives the figure.
COARSE_STEP = 0.9 * measure.HD3_MAX_STEP * PERIOD
FINE_STEP = 2e-9
FINE_CODES = 4


def transients(conditions, name, trim, drives, step):
    """One transient a code at the given maximum step, in one ngspice run; the hd3 of each, by code."""
    stop = SETTLE + PERIODS * PERIOD
    setup = sim.alter_trim(trim, conditions.vdd) + ["save v(out_p) v(out_n)"]
    blocks = []
    for code, drive in drives.items():
        blocks.append((code, [*sim.alter_code(code, conditions.vdd),
                              f"alter @vsig[sin] = [ 0 {drive:.6g} {sim.FREQ:g} ]",
                              f"tran 1n {stop:.6g} 0 {step:.6g}",
                              f"wrdata {conditions.folder / f'{name}_{code:02d}.data'} v(out_p)-v(out_n)",
                              "destroy all"]))
    circuit, control = sim.warm_start(conditions, name, sim.static_circuit(conditions.vdd), setup, blocks, conditions.vdd)
    sim.run(conditions, name, sim.deck(conditions, f"bilrot {name}", circuit, control), minutes=40)

    levels = {}
    for code in drives:
        table = np.loadtxt(conditions.folder / f"{name}_{code:02d}.data")
        if table.ndim != 2 or table.shape[1] != 2:
            raise sim.SimulationError(f"{name} data of code {code} has no two columns")
        levels[code] = measure.hd3_dbc(table[:, 0], table[:, 1], sim.FREQ, SETTLE, PERIODS)
    return levels


def worst_codes(levels, count):
    """The count codes of the highest hd3, worst first."""
    return sorted(levels, key=lambda code: (-levels[code], code))[:count]


def main():
    conditions = sim.Conditions.from_environment()
    trim = sim.trim_die(conditions)
    codes = list(range(32))

    # Set each code's drive for 400 mVpp differential output
    gains = [abs(response) for response in sim.ac_response(conditions, "gain", codes, trim, conditions.vdd)]
    drives = {code: OUTPUT_PEAK / gain for code, gain in zip(codes, gains)}

    # Rank every code at the coarse step
    coarse = transients(conditions, "hd3_coarse", trim, drives, COARSE_STEP)
    for code in codes:
        print(f"code {code:2d}: hd3 {coarse[code]:7.2f} dBc at the coarse step", flush=True)

    # Run the worst codes again at the fine step
    picked = worst_codes(coarse, FINE_CODES)
    fine = transients(conditions, "hd3", trim, {code: drives[code] for code in picked}, FINE_STEP)
    for code in picked:
        print(f"code {code:2d}: hd3 {fine[code]:7.2f} dBc at the fine step, {coarse[code]:7.2f} at the coarse", flush=True)

    worst = worst_codes(fine, 1)[0]
    print(f"trim_code = {trim}")
    print(f"worst_code = {worst}")
    print(f"hd3_dbc = {fine[worst]:.3f}")


if __name__ == "__main__":
    main()
