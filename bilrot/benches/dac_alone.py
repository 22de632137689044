"""Phase accuracy of the I and Q DACs alone"""

import cmath
import math

from bilrot import measure, sim, weights

CODES = list(range(measure.CODES))
DAC_PINS = ["sign", "mag_3", "mag_2", "mag_1", "mag_0"]


def circuit(vdd):
    """Both DACs on an ideal quadrature pair about vcm, their summing nodes held at vcm by sources."""
    lines = [f"vsup vdd 0 dc {vdd}", f"vvcm vcm 0 dc {vdd / 3:.6g}"]

    # Drive I at 0 deg and Q at +90 deg, 1 V differential each
    for name, phase in (("i", 0), ("q", 90)):
        lines += [f"v{name}p {name}_p vcm dc 0 ac 0.5 {phase}", f"v{name}n {name}_n vcm dc 0 ac 0.5 {phase + 180}"]

    # Hold both summing nodes at vcm and read their currents
    lines += ["vsump sum_p vcm dc 0", "vsumn sum_n vcm dc 0"]
    levels = sim.code_levels(0, vdd)
    for name in ("i", "q"):
        pins = " ".join(f"{name}_{pin}" for pin in DAC_PINS)
        lines.append(f"x{name}dac {name}_p {name}_n sum_p sum_n vcm {pins} vdd 0 bilrot_dac")
        lines += [f"v{name}_{pin} {name}_{pin} 0 dc {levels[f'{name}_{pin}']:.4g}" for pin in DAC_PINS]
    return lines


def control(vdd):
    """One .ac at 2 MHz per code, echoing the differential summing current."""
    lines = []
    for code in CODES:
        lines += sim.alter_code(code, vdd)
        lines.append(f"ac lin 1 {sim.FREQ:g} {sim.FREQ:g}")
        lines += sim.echo_point("ac", "real(i(vsump)-i(vsumn))", "imag(i(vsump)-i(vsumn))")
        lines.append("destroy all")
    return lines


def summing_currents(output):
    """The 32 complex summing currents that the control block echoed."""
    return [complex(real, imag) for real, imag in sim.points(output, "ac", len(CODES))]


def figures(currents):
    """rms phase error in deg, gain spread in dB and phases in deg of the 32 summing currents."""
    if len(currents) != len(CODES):
        raise ValueError(f"{len(currents)} summing currents, expected {len(CODES)}")
    phases = [math.degrees(cmath.phase(complex(current))) for current in currents]
    return measure.rms_phase_error(phases), measure.gain_spread_db(currents), phases


def own_error(phases):
    """rms phase error of the DACs against the weight table's own angles, in deg.

    Each code's phase is taken less its table angle, and the rms is taken after the same reference to code 0 and
    mean removal as the rms error, so the table's 0.5884 deg drops out and a common phase of the die cancels.
    """
    if phases is None or isinstance(phases, (str, bytes)) or len(phases) != len(CODES):
        raise ValueError(f"expected {len(CODES)} phases, got {phases!r}")
    table = [math.degrees(math.atan2(k1, k2)) for k2, k1 in weights.TABLE]

    # Move each code by its table angle's distance from the ideal step, which leaves the DACs' own error
    offsets = [measure.scalar(phase, f"phase of code {code}") - angle + measure.STEP_DEG * code
               for code, (phase, angle) in enumerate(zip(phases, table))]
    return measure.rms_phase_error(offsets)


def main():
    conditions = sim.Conditions.from_environment()
    vdd = conditions.vdd
    output = sim.run(conditions, "dac_alone", sim.deck(conditions, "bilrot DACs alone", circuit(vdd), control(vdd)))
    currents = summing_currents(output)
    rms, spread, phases = figures(currents)

    # Report each code against its ideal phase
    errors = measure.phase_errors(phases)
    for code, (current, error) in enumerate(zip(currents, errors)):
        print(f"code {code:2d}: {abs(current) * 1e6:7.3f} uA, error {error:+7.3f} deg", flush=True)
    print(f"gain_spread_db = {spread:.4f}")
    print(f"own_error_deg = {own_error(phases):.5f}")
    print(f"rms_error_deg = {rms:.4f}")


if __name__ == "__main__":
    main()
