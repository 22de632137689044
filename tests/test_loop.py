"""Loop gain lines of the loop benches"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from bilrot import sim

ROOT = Path(__file__).resolve().parent.parent
LINES = ROOT / "benches/loop_gain.ctl"

# two transconductance stages, each into a parallel RC
GM1, R1, C1 = 0.1e-3, 100e3, 16e-12
GM2, R2, C2 = 1e-3, 10e3, 2e-12
# The forward side's input is as low as the return side's output, so that a voltage ratio alone reads far off.
RIN, CIN = 10e3, 1e-12


def loop_deck(gm1=GM1, probes=True, sign=1):
    settings = ['set loop_fwd = "v(x)"', 'set loop_ret = "v(y)"', 'set loop_iret = "i(vinj)"'] if probes else []
    return "\n".join([
        "two-pole loop",
        ".param loop_voltage=1 loop_current=0",
        "vsig sig 0 dc 0 ac 1",
        "gsig n1 0 sig 0 1m",
        f"g1 n1 0 x 0 {gm1:g}",
        f"r1 n1 0 {R1:g}",
        f"c1 n1 0 {C1:g}",
        f"g2 0 y n1 0 {sign * GM2:g}",
        f"r2 y 0 {R2:g}",
        f"c2 y 0 {C2:g}",
        f"rin x 0 {RIN:g}",
        f"cin x 0 {CIN:g}",
        "vinj x y dc 0 ac {loop_voltage}",
        "iinj 0 x dc 0 ac {loop_current}",
        ".control",
        "set num_threads=1",
        "set loop_quiet = ( vsig )",
        "set loop_sweep = ( dec 100 1k 1g )",
        *settings,
        f".include {LINES}",
        ".endc",
        ".end",
    ]) + "\n"


def run(folder, text):
    conditions = sim.Conditions("toy", 0.0, 27.0, "", folder, folder / "none", folder / "none")
    output = sim.run(conditions, "loop", text, minutes=1)
    margins = [float(value) for value in re.findall(r"(?m)^phase_margin_deg\s*=\s*(\S+)", output)]
    crossovers = [float(value) for value in re.findall(r"(?m)^crossover_hz\s*=\s*(\S+)", output)]
    return margins, crossovers


def known_margin(gm1=GM1):
    """Crossover in Hz and phase margin in degrees of the closed loop, from its two poles."""
    load = R2 * RIN / (R2 + RIN)
    gain = gm1 * R1 * GM2 * load
    pole1, pole2 = 1 / (R1 * C1), 1 / (load * (C2 + CIN))

    # solve (1 + w^2/p1^2)(1 + w^2/p2^2) = gain^2 for w^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * math.pi), 180 - math.degrees(math.atan(omega / pole1) + math.atan(omega / pole2))


def voltage_only_margin():
    """What the voltage ratio alone would read, with the forward side loading the return side."""
    frequency = np.logspace(3, 9, 60001)
    s = 2j * np.pi * frequency
    inner = GM1 * R1 / (1 + s * R1 * C1)
    output = R2 / (1 + s * R2 * C2)
    ratio = inner * GM2 * output + output * (1 / RIN + s * CIN)
    below = np.nonzero(np.abs(ratio) < 1)[0][0]
    return 180 + math.degrees(np.unwrap(np.angle(ratio))[below])


def test_two_pole_loop_margin(tmp_path):
    crossover, margin = known_margin()
    print(f"two-pole loop: {margin:.2f} deg at {crossover / 1e6:.3f} MHz by hand")
    assert 60 < margin < 75

    # Make sure that the voltage ratio alone would miss the known answer.
    assert abs(voltage_only_margin() - margin) > 10

    margins, crossovers = run(tmp_path, loop_deck())
    print(f"loop lines read {margins} deg at {crossovers} Hz")
    assert len(margins) == 1 and len(crossovers) == 1
    assert margins[0] == pytest.approx(margin, abs=1.0)
    assert crossovers[0] == pytest.approx(crossover, rel=0.02)


def test_inverted_loop_reads_no_margin(tmp_path):
    crossover, margin = known_margin()
    print(f"the same loop with its sign turned must read {margin - 180:.2f} deg, whichever side of 180 deg it starts")
    margins, crossovers = run(tmp_path, loop_deck(sign=-1))
    print(f"loop lines read {margins} deg at {crossovers} Hz")
    assert len(margins) == 1
    assert margins[0] == pytest.approx(margin - 180, abs=1.0)


def test_loop_without_crossover_fails(tmp_path):
    print("a loop whose gain stays below 1 must give no margin")
    with pytest.raises(sim.SimulationError):
        run(tmp_path, loop_deck(gm1=1e-6))
    log = (tmp_path / "loop.log").read_text()
    assert re.search(r"measure\s+crossover_hz\b.*out of interval", log)
    assert not re.search(r"(?m)^phase_margin_deg\s*=", log)


def test_missing_probe_fails(tmp_path):
    print("a deck that names no probes must fail")
    with pytest.raises(sim.SimulationError):
        run(tmp_path, loop_deck(probes=False))


def test_missing_lines_fail(tmp_path):
    print("a deck whose loop lines are missing must fail")
    text = loop_deck().replace(str(LINES), str(tmp_path / "nothing.ctl"))
    with pytest.raises(sim.SimulationError):
        run(tmp_path, text)
