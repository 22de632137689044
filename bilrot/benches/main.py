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


def logic_sources(codes, vdd, registers=(("load", "phase"),)):
    """Reset, then for each code and register the phase pins, a load pulse and two clock pulses around it.

    codes holds a tuple of codes for each segment when there are several registers, each named by its
    load pin and phase bus. Each register takes its own 60 ns window at the start of the segment, so
    that the weights move after the previous segment's reading has ended. The clock runs only around
    each load, because a free-running clock would multiply the time points.
    """
    clock, lines = [], [f"vrst rst_drv 0 {pwl([(0, 0), (40e-9, 0), (40e-9 + EDGE, vdd)])}"]
    pins = ["rst_n", "clk"]
    for slot, (load_pin, bus) in enumerate(registers):
        load = [(0, 0)]
        phase = {bit: [(0, 0)] for bit in range(5)}
        for index, segment in enumerate(codes):
            code = segment[slot] if len(registers) > 1 else segment
            begin = START + index * SEGMENT + 60e-9 * slot
            for bit in range(5):
                level = vdd * ((code >> bit) & 1)
                phase[bit] += [(begin, phase[bit][-1][1]), (begin + EDGE, level)]
            load += [(begin + 5e-9, 0), (begin + 5e-9 + EDGE, vdd), (begin + 45e-9, vdd), (begin + 45e-9 + EDGE, 0)]
            clock += [begin + 15e-9, begin + 35e-9]
        lines.append(f"v{load_pin} {load_pin}_drv 0 {pwl(load)}")
        lines += [f"v{bus}{bit} {bus}_{bit}_drv 0 {pwl(points)}" for bit, points in phase.items()]
        pins += [load_pin, *(f"{bus}_{bit}" for bit in range(5))]
    pulses = [(0, 0)]
    for rise in sorted(clock):
        pulses += [(rise, 0), (rise + EDGE, vdd), (rise + 5e-9, vdd), (rise + 5e-9 + EDGE, 0)]
    lines.append(f"vclk clk_drv 0 {pwl(pulses)}")
    for pin in pins:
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


def transient(conditions, name, circuit_lines, stop, outputs, codes):
    """One transient through every segment, and each output's phase and gain in each, as [(phases, gains)]."""
    data = conditions.folder / f"{name}.data"
    saved = " ".join(f"v({output}_p) v({output}_n)" for output in outputs)
    written = " ".join(f"v({output}_p)-v({output}_n)" for output in outputs)
    control = [f"save {saved} v(sig)", f"tran 5n {stop:.6g} 0 10n", f"wrdata {data} {written} v(sig)"]
    text = sim.deck(conditions, f"bilrot {name} function", circuit_lines, control)
    sim.run(conditions, name, text, minutes=40)

    # Take each code's phasor over whole periods
    table = np.loadtxt(data)
    columns = 2 * (len(outputs) + 1)
    if table.ndim != 2 or table.shape[1] != columns:
        raise sim.SimulationError(f"{data} has no {columns} columns")
    time, source = table[:, 0], table[:, -1]
    found = []
    for column, output in enumerate(outputs):
        phases, gains = [], []
        for index, segment in enumerate(codes):
            begin = START + index * SEGMENT + SETTLE
            response = measure.phasor(time, table[:, 2 * column + 1], sim.FREQ, begin, MEASURED_PERIODS) / measure.phasor(
                time, source, sim.FREQ, begin, MEASURED_PERIODS)
            phases.append(math.degrees(np.angle(response)))
            gains.append(abs(response))
            print(f"{output} segment {index}, code {segment}: phase {phases[-1]:8.3f} deg, "
                  f"gain {20 * math.log10(gains[-1]):6.3f} dB", flush=True)
        found.append((phases, gains))
    return found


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
    circuit_lines = circuit(conditions.vdd, codes, trim, arguments.cm_offset)
    phases, gains = transient(conditions, "main", circuit_lines, stop, ["out"], codes)[0]
    print(f"trim_code = {trim}")
    print(f"rms_error_deg = {measure.rms_phase_error(phases, codes):.4f}")
    print(f"gain_spread_db = {measure.gain_spread_db(gains, codes):.4f}")


if __name__ == "__main__":
    main()
