"""Phase accuracy after trim"""

import math

from bilrot import measure, sim, trim


def main():
    conditions = sim.Conditions.from_environment()
    pick, position = sim.measure_trim(conditions)
    print(f"trim_position = {position:.3f}")

    # Compare the pick with its neighbours at the corners only
    # A mismatch sample runs the pick alone, because three sweeps triple the longest runs.
    neighbours = [] if conditions.seed else [code for code in (pick - 1, pick + 1) if 0 <= code < trim.TRIM_CODES]
    trim_codes = neighbours + [pick]

    # Sweep every code at the corner with each trim code, the pick last
    found, (ron, ru) = sim.ac_sweeps(conditions, "phase", list(range(32)), trim_codes, conditions.vdd, probe_leg=True,
                                     minutes=20 * len(trim_codes))
    errors, curves = {}, {}
    for trim_code in trim_codes:
        errors[trim_code], spread, phases, gains = sim.figures(found[trim_code])
        curves[trim_code] = phases, gains
        print(f"trim code {trim_code:2d}: rms error {errors[trim_code]:.4f} deg, gain spread {spread:.4f} dB", flush=True)

    # Report the picked trim code
    phases, gains = curves[pick]
    for code, (phase, gain) in enumerate(zip(phases, gains)):
        print(f"code {code:2d}: phase {phase:8.3f} deg, gain {20 * math.log10(gain):6.3f} dB", flush=True)

    print(f"trim_code = {pick}")
    print(f"ron_ru_pct = {100 * ron / ru:.3f}")
    print(f"rms_error_deg = {errors[pick]:.4f}")
    print(f"gain_spread_db = {measure.gain_spread_db(gains):.4f}")
    if neighbours:
        print(f"trim_loss_deg = {trim.trim_loss(errors, pick):.4f}")


if __name__ == "__main__":
    main()
