# DAC bench tests

import cmath
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bilrot import sim, weights  # noqa: E402
from bilrot.benches import dac_alone  # noqa: E402

TABLE_RMS, TABLE_SPREAD = weights.figures(weights.TABLE)


def table_currents(q_phase_deg=90.0, q_scale=1.0, common=complex(3e-4, -1e-4)):
    """Summing currents of ideal DACs on the weight table, Q driven at q_phase_deg."""
    q = q_scale * cmath.exp(1j * math.radians(q_phase_deg))
    return [common * (k2 + k1 * q) for k2, k1 in weights.TABLE]


def echoed(currents):
    return "\n".join(f"POINT ac {c.real:.9e} {c.imag:.9e}" for c in currents) + "\n"


def test_ideal_dacs_give_the_table():
    rms, spread, phases = dac_alone.figures(table_currents())
    print(f"ideal DACs: {rms:.4f} deg, {spread:.4f} dB, table {TABLE_RMS:.4f} deg")
    assert rms == pytest.approx(TABLE_RMS, abs=1e-9)
    assert spread == pytest.approx(TABLE_SPREAD, abs=1e-9)
    assert len(phases) == 32


def test_q_at_minus_90_is_caught():
    rms, _, _ = dac_alone.figures(table_currents(q_phase_deg=-90.0))
    print(f"Q at -90 deg: {rms:.2f} deg")
    assert rms > 50


def test_q_at_double_weight_is_caught():
    rms, _, _ = dac_alone.figures(table_currents(q_scale=2.0))
    print(f"Q at twice its weight: {rms:.2f} deg")
    assert rms > 5


def test_a_lost_group_is_caught():
    # Group 2 adds nothing on either DAC, as with the planted steering fault
    currents = [complex(3e-4, 0) * ((k2 - math.copysign(4, k2) * (abs(k2) >> 2 & 1))
                                    + 1j * (k1 - math.copysign(4, k1) * (abs(k1) >> 2 & 1)))
                for k2, k1 in weights.TABLE]
    rms, _, _ = dac_alone.figures(currents)
    print(f"group 2 lost: {rms:.2f} deg")
    assert rms > 0.8


def test_echoed_points_are_read_in_order():
    currents = table_currents()
    read = dac_alone.summing_currents(echoed(currents))
    assert read == pytest.approx(currents, rel=1e-8)


@pytest.mark.parametrize("garble", ["missing", "nan", "text"])
def test_garbled_output_fails(garble):
    lines = echoed(table_currents()).splitlines()
    if garble == "missing":
        lines = lines[:-1]
    elif garble == "nan":
        lines[5] = "POINT ac nan 0"
    else:
        lines[5] = "POINT ac 1.0e-4 j"
    print(f"reading echoed points with one {garble}")
    with pytest.raises((sim.SimulationError, ValueError)):
        dac_alone.summing_currents("\n".join(lines))


def test_missing_or_garbled_currents_fail():
    currents = table_currents()
    with pytest.raises(ValueError):
        dac_alone.figures(currents[:31])
    with pytest.raises(ValueError):
        dac_alone.figures(currents[:5] + [complex(math.nan, 0)] + currents[6:])
    with pytest.raises(ValueError):
        dac_alone.figures(currents[:5] + [0j] + currents[6:])


def test_every_altered_pin_has_a_source():
    circuit = "\n".join(dac_alone.circuit(1.8))
    control = dac_alone.control(1.8)
    sources = set(re.findall(r"^(v\w+) ", circuit, re.M))
    altered = set(re.findall(r"^alter (v\w+) ", "\n".join(control), re.M))
    print(f"{len(altered)} pins altered, {len(sources)} sources")
    assert altered and altered <= sources
    assert sum(line.startswith("ac ") for line in control) == 32


def test_q_leads_i_by_90_deg():
    circuit = dac_alone.circuit(1.8)
    drive = {line.split()[0]: float(line.split()[-1]) for line in circuit if " ac " in line}
    assert drive["vqp"] - drive["vip"] == 90
    assert drive["vin"] - drive["vip"] == 180


def test_own_error_of_ideal_dacs_is_zero():
    _, _, phases = dac_alone.figures(table_currents())
    assert dac_alone.own_error(phases) == pytest.approx(0.0, abs=1e-9)


def test_own_error_of_one_code_off():
    # Code 3 leads by 0.5 deg, every other code is exact
    currents = table_currents()
    currents[3] *= cmath.exp(1j * math.radians(0.5))
    _, _, phases = dac_alone.figures(currents)
    expected = 0.5 * math.sqrt((1 / 32) * (1 - 1 / 32))
    print(f"one code 0.5 deg off: {dac_alone.own_error(phases):.5f} deg, expected {expected:.5f}")
    assert dac_alone.own_error(phases) == pytest.approx(expected, rel=1e-6)
    doubled = table_currents(q_scale=2.0)
    assert dac_alone.own_error(dac_alone.figures(doubled)[2]) > 5


def test_own_error_of_an_ideal_rotator_is_the_table():
    # Phases exactly on the 11.25 deg steps differ from the table by the table's own error
    phases = [11.25 * code + 17.0 for code in range(32)]
    print(f"ideal rotator: own error {dac_alone.own_error(phases):.4f} deg, table {TABLE_RMS:.4f} deg")
    assert dac_alone.own_error(phases) == pytest.approx(TABLE_RMS, abs=1e-9)


def test_own_error_scales_with_the_error():
    # Twice the offset on one code gives twice the figure, and a common gain of 2 gives none
    once, twice = table_currents(), table_currents()
    once[3] *= cmath.exp(1j * math.radians(0.5))
    twice[3] *= cmath.exp(1j * math.radians(1.0))
    single = dac_alone.own_error(dac_alone.figures(once)[2])
    double = dac_alone.own_error(dac_alone.figures(twice)[2])
    print(f"one code 0.5 and 1.0 deg off: {single:.5f} and {double:.5f} deg")
    assert double == pytest.approx(2 * single, rel=1e-6)
    louder = [2 * current for current in table_currents()]
    assert dac_alone.own_error(dac_alone.figures(louder)[2]) == pytest.approx(0.0, abs=1e-9)


def test_own_error_sign():
    # A lag reads as a lead does, and Q driven at -90 deg is caught
    lead, lag = table_currents(), table_currents()
    lead[3] *= cmath.exp(1j * math.radians(0.5))
    lag[3] *= cmath.exp(-1j * math.radians(0.5))
    leading = dac_alone.own_error(dac_alone.figures(lead)[2])
    lagging = dac_alone.own_error(dac_alone.figures(lag)[2])
    assert lagging == pytest.approx(leading, rel=1e-9)
    swapped = dac_alone.own_error(dac_alone.figures(table_currents(q_phase_deg=-90.0))[2])
    print(f"Q at -90 deg: own error {swapped:.2f} deg")
    assert swapped > 50


@pytest.mark.parametrize("garble", ["short", "long", "nan", "text", "none"])
def test_own_error_refuses_garbled_phases(garble):
    phases = [11.25 * code for code in range(32)]
    bad = {"short": phases[:31], "long": phases + [0.0], "nan": phases[:5] + [math.nan] + phases[6:],
           "text": phases[:5] + ["5.0"] + phases[6:], "none": None}[garble]
    print(f"own error of {garble} phases")
    with pytest.raises(ValueError):
        dac_alone.own_error(bad)
