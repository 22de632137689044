"""Quadrature error of the network alone"""

import cmath
import math
import numbers
import re
import sys

from bilrot import measure, sim

DACS_PER_NODE = 2
TRIM_CODES = range(16)

# The lowpass switch nodes sit at vss in every trim code, through the switch when its bit is on and through
# its leakage when off. Without a nodeset there, the floating nodes sent every code with bit 0 on into gmin
# stepping at ff_cold.
LOWPASS_NODES = [f"xdut.lp_{side}{bit}" for side in "pn" for bit in range(4)]
LEG = re.compile(r"^X\S+\s+in_p\s+\S+\s+\S+\s+(sky130_fd_pr__res_high_po)\s+w=(\S+)\s+l=(\S+)", re.M)


def dac_leg(text):
    """Model, width and length of the DAC's unit leg, and the legs on one input side."""
    legs = LEG.findall(text)
    if not legs:
        raise sim.SimulationError(f"no unit leg on in_p found in {sim.DAC_SCHEMATIC}")
    if len(set(legs)) != 1:
        raise sim.SimulationError(f"the legs on in_p differ in size: {sorted(set(legs))}")
    model, width, length = legs[0]
    return model, float(width), float(length), len(legs)


def quadrature_errors(i_phasors, q_phasors):
    """Wrapped angle of Q against I less 90 deg, one per pair, in deg."""
    if i_phasors is None or q_phasors is None:
        raise ValueError("phasors are missing")
    if len(i_phasors) != len(q_phasors) or not i_phasors:
        raise ValueError(f"{len(i_phasors)} I phasors against {len(q_phasors)} Q phasors")
    errors = []
    for i, q in zip(i_phasors, q_phasors):
        if not all(isinstance(value, numbers.Number) and not isinstance(value, bool) for value in (i, q)):
            raise ValueError(f"phasors must be numbers, got {i!r} and {q!r}")
        i, q = complex(i), complex(q)
        if not (cmath.isfinite(i) and cmath.isfinite(q)):
            raise ValueError("a phasor is not finite")
        if abs(i) == 0 or abs(q) == 0:
            raise ValueError("a phasor is zero")
        errors.append(measure.wrap_deg(math.degrees(cmath.phase(q / i)) - 90.0))
    return errors


def quadrature_error(i_phasors, q_phasors):
    """Largest magnitude of the quadrature error, as (index, deg)."""
    return measure.worst([abs(error) for error in quadrature_errors(i_phasors, q_phasors)])


def circuit(vdd, leg):
    """The network between a 1 kOhm differential source about vcm and the legs of two DACs on each output."""
    model, width, length, count = leg
    lines = [
        f"vsup vdd 0 dc {vdd}",
        f"vcm vcm 0 dc {vdd / 3:.4g}",
        "vsig sig 0 dc 0 ac 1",
        "esrcp src_p vcm sig 0 0.5",
        "esrcn src_n vcm sig 0 -0.5",
        "rsrcp src_p in_p 500",
        "rsrcn src_n in_n 500",
        "xdut in_p in_n i_p i_n q_p q_n " + " ".join(sim.TRIM_PINS) + " vdd 0 bilrot_quad",
    ]
    levels = sim.trim_levels(0, vdd)
    lines += [f"v{pin} {pin} 0 dc {levels[pin]:.4g}" for pin in sim.TRIM_PINS]
    for node in ("i_p", "i_n", "q_p", "q_n"):
        for index in range(DACS_PER_NODE * count):
            lines.append(f"xleg_{node}_{index} {node} vcm 0 {model} w={width:g} l={length:g}")
    lines.append(".nodeset " + " ".join(f"v({node})=0" for node in LOWPASS_NODES))
    return lines


def main():
    conditions = sim.Conditions.from_environment()
    leg = dac_leg(sim.DAC_SCHEMATIC.read_text())
    print(f"quad_alone: {DACS_PER_NODE * leg[3]} legs of {leg[1]:g} x {leg[2]:g} um on each of i_p i_n q_p q_n",
          flush=True)

    # run one .ac at 2 MHz for each trim code
    control = []
    for code in TRIM_CODES:
        control += sim.alter_trim(code, conditions.vdd)
        control.append(f"ac lin 1 {sim.FREQ:g} {sim.FREQ:g}")
        control += sim.echo_point("quad", "real(v(i_p)-v(i_n))", "imag(v(i_p)-v(i_n))",
                                  "real(v(q_p)-v(q_n))", "imag(v(q_p)-v(q_n))")
        control.append("destroy all")
    deck = sim.deck(conditions, "quad_alone", circuit(conditions.vdd, leg), control)
    output = sim.run(conditions, "quad_alone", deck, minutes=5)

    rows = sim.points(output, "quad", len(TRIM_CODES))
    i_phasors = [complex(a, b) for a, b, _, _ in rows]
    q_phasors = [complex(c, d) for _, _, c, d in rows]
    errors = quadrature_errors(i_phasors, q_phasors)
    for code, error, i, q in zip(TRIM_CODES, errors, i_phasors, q_phasors):
        print(f"trim {code:2d}: |Q|/|I| {abs(q) / abs(i):.4f}, error {error:+.3f} deg")
    worst_index, worst_value = quadrature_error(i_phasors, q_phasors)
    print(f"worst_trim_code = {list(TRIM_CODES)[worst_index]}")
    print(f"quadrature_error_deg = {worst_value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"quad_alone: {error}", file=sys.stderr)
        sys.exit(1)
