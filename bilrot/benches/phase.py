"""Phase accuracy after trim"""

import cmath
import math

from bilrot import measure, sim


def main():
    conditions = sim.Conditions.from_environment()
    trim = sim.trim_die(conditions)

    # Sweep every code at the corner with the die's trim
    responses, (ron, ru) = sim.ac_response(conditions, "phase", list(range(32)), trim, conditions.vdd, probe_leg=True)
    phases = [math.degrees(cmath.phase(response)) for response in responses]
    gains = [abs(response) for response in responses]
    for code, (phase, gain) in enumerate(zip(phases, gains)):
        print(f"code {code:2d}: phase {phase:8.3f} deg, gain {20 * math.log10(gain):6.3f} dB", flush=True)

    print(f"trim_code = {trim}")
    print(f"ron_ru_pct = {100 * ron / ru:.3f}")
    print(f"rms_error_deg = {measure.rms_phase_error(phases):.4f}")
    print(f"gain_spread_db = {measure.gain_spread_db(gains):.4f}")


if __name__ == "__main__":
    main()
