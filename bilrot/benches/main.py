"""Main function with the logic acting"""

import argparse
import math

import numpy as np

from bilrot import measure, sim

PERIOD = 1 / sim.FREQ
SETTLE = 0.5e-6
MEASURED_PERIODS = 2
SEGMENT = SETTLE + MEASURED_PERIODS * PERIOD
START = 1.0e-6
EDGE = 1e-9
SIGNAL_PEAK = 0.08


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.4g}" for time, level in points) + ")"


def logic_sources(codes, vdd):
    """Reset, then for each code the phase pins, a load pulse and two clock pulses around it.

    The clock runs only around each load, because a free-running clock would multiply the time points.
    """
    clock, load = [(0, 0)], [(0, 0)]
    phase = {bit: [(0, 0)] for bit in range(5)}
    for index, code in enumerate(codes):
        begin = START + index * SEGMENT - 60e-9
        for bit in range(5):
            level = vdd * ((code >> bit) & 1)
            phase[bit] += [(begin, phase[bit][-1][1]), (begin + EDGE, level)]
        load += [(begin + 5e-9, 0), (begin + 5e-9 + EDGE, vdd), (begin + 45e-9, vdd), (begin + 45e-9 + EDGE, 0)]
        for rise in (begin + 15e-9, begin + 35e-9):
            clock += [(rise, 0), (rise + EDGE, vdd), (rise + 5e-9, vdd), (rise + 5e-9 + EDGE, 0)]
    lines = [
        f"vrst rst_drv 0 {pwl([(0, 0), (40e-9, 0), (40e-9 + EDGE, vdd)])}",
        f"vclk clk_drv 0 {pwl(clock)}",
        f"vload load_drv 0 {pwl(load)}",
    ]
    lines += [f"vph{bit} phase_{bit}_drv 0 {pwl(points)}" for bit, points in phase.items()]
    for pin in ["rst_n", "clk", "load"] + [f"phase_{bit}" for bit in range(5)]:
        driver = pin.replace("rst_n", "rst") + "_drv"
        lines.append(f"r{pin} {driver} {pin} 1k")
    return lines


def circuit(vdd, codes, trim, cm_offset):
    device = ("xdut in_p in_n out_p out_n vcm iref " + " ".join(sim.TRIM_PINS)
              + " clk rst_n load phase_4 phase_3 phase_2 phase_1 phase_0 vdd 0 bilrot_chip")
    lines = [f".include {sim.CORE}", f".include {sim.CHIP}", f".include {sim.CTRL}",
             *sim.surroundings(vdd, device, f"dc 0 sin(0 {SIGNAL_PEAK} {sim.FREQ:g})", cm_offset)]
    lines += [f"v{pin} {pin} 0 dc {level:.4g}" for pin, level in sim.trim_levels(trim, vdd).items()]
    return lines + logic_sources(codes, vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="all 32 codes instead of eight 45 degrees apart")
    parser.add_argument("--cm-offset", type=float, default=0.02, help="input common mode against vcm, volts")
    arguments = parser.parse_args()

    conditions = sim.Conditions.from_environment()
    codes = list(range(32)) if arguments.full else list(range(0, 32, 4))
    trim = sim.trim_die(conditions, arguments.cm_offset)

    # Run one transient through every code
    stop = START + len(codes) * SEGMENT
    data = conditions.folder / "main.data"
    control = [
        "save v(out_p) v(out_n) v(sig)",
        f"tran 5n {stop:.6g} 0 10n",
        f"wrdata {data} v(out_p)-v(out_n) v(sig)",
    ]
    text = sim.deck(conditions, "bilrot main function", circuit(conditions.vdd, codes, trim, arguments.cm_offset), control)
    sim.run(conditions, "main", text, minutes=40)

    # Take each code's phasor over whole periods
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 4:
        raise sim.SimulationError(f"{data} has no four columns")
    time, output, source = table[:, 0], table[:, 1], table[:, 3]
    phases, gains = [], []
    for index, code in enumerate(codes):
        begin = START + index * SEGMENT + SETTLE
        response = measure.phasor(time, output, sim.FREQ, begin, MEASURED_PERIODS) / measure.phasor(
            time, source, sim.FREQ, begin, MEASURED_PERIODS)
        phases.append(math.degrees(np.angle(response)))
        gains.append(abs(response))
        print(f"code {code:2d}: phase {phases[-1]:8.3f} deg, gain {20 * math.log10(gains[-1]):6.3f} dB", flush=True)

    print(f"trim_code = {trim}")
    print(f"rms_error_deg = {measure.rms_phase_error(phases, codes):.4f}")
    print(f"gain_spread_db = {measure.gain_spread_db(gains, codes):.4f}")


if __name__ == "__main__":
    main()
