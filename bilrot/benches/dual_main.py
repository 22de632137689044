"""Main function of two rotators through both code registers"""

from bilrot import dual, measure, sim
from bilrot.benches import main as single

# Eight codes 45 deg apart for each rotator in turn, the other held at code 0 as in the phase rows.
# Stepping both together would add the cross-talk of the isolation rows to each output's error.
CODES = list(range(0, 32, 4))
REGISTERS = (("load_a", "phase_a"), ("load_b", "phase_b"))


def circuit(vdd, pairs, trim):
    pins = " ".join(f"{load} {bus}_4 {bus}_3 {bus}_2 {bus}_1 {bus}_0" for load, bus in REGISTERS)
    device = ("xdut in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref " + " ".join(sim.TRIM_PINS)
              + f" clk rst_n {pins} vdd 0 bilrot_dual_chip")
    lines = [f".include {sim.CORE}", f".include {dual.DUAL_CORE}", f".include {dual.DUAL_CHIP}",
             f".include {dual.DUAL_CTRL}",
             *dual.surroundings(vdd, device, f"dc 0 sin(0 {single.SIGNAL_PEAK} {sim.FREQ:g})")]
    lines += [f"v{pin} {pin} 0 dc {level:.4g}" for pin, level in sim.trim_levels(trim, vdd).items()]
    return lines + single.logic_sources(pairs, vdd, REGISTERS)


def main():
    conditions = sim.Conditions.from_environment()
    trim, _ = dual.trim_die(conditions)
    pairs = [pair for steps in dual.held_steps(CODES).values() for pair in steps]

    # Run one transient through a's codes, then b's, each register loaded in every segment
    stop = single.START + len(pairs) * single.SEGMENT
    found = single.transient(conditions, "main", circuit(conditions.vdd, pairs, trim), stop, dual.OUTPUTS, pairs)

    # Read each output over its own segments
    print(f"trim_code = {trim}")
    for index, (name, (phases, gains)) in enumerate(zip(dual.NAMES, found)):
        own = slice(index * len(CODES), (index + 1) * len(CODES))
        print(f"rms_error_{name}_deg = {measure.rms_phase_error(phases[own], CODES):.4f}")
        print(f"gain_spread_{name}_db = {measure.gain_spread_db(gains[own], CODES):.4f}")


if __name__ == "__main__":
    main()
