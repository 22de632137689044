"""Model fits and the compiled model"""

import cmath
import math

import pytest

from bilrot import measure, model, sim, weights

FREQS = model.FIT_FREQS


def test_two_pole_fit_recovers_known_amplifier():
    responses = model.two_pole(FREQS, 135.8, 151.5e6, 90.0e6)
    gbw, pole2 = model.fit_two_pole(FREQS, responses, 135.8)
    print(f"fitted gbw {gbw / 1e6:.3f} MHz, second pole {pole2 / 1e6:.3f} MHz")
    assert gbw == pytest.approx(151.5e6, rel=1e-4)
    assert pole2 == pytest.approx(90.0e6, rel=1e-4)


def test_two_pole_fit_tells_the_poles_apart():
    # A second pole twice as high must come out twice as high, not swapped with the first
    low = model.fit_two_pole(FREQS, model.two_pole(FREQS, 200.0, 100e6, 40e6), 200.0)
    high = model.fit_two_pole(FREQS, model.two_pole(FREQS, 200.0, 100e6, 80e6), 200.0)
    print(f"second poles {low[1] / 1e6:.2f} and {high[1] / 1e6:.2f} MHz")
    assert high[1] / low[1] == pytest.approx(2.0, rel=1e-3)
    assert low[0] == pytest.approx(high[0], rel=1e-3)


def test_two_pole_fit_refuses_garbage():
    with pytest.raises((sim.SimulationError, ValueError, FloatingPointError)):
        model.fit_two_pole(FREQS, [float("nan")] * len(FREQS), 100.0)


def test_line_fit_known_answer_and_refusal():
    codes = list(range(16))
    fixed, step = model.line_fit(codes, [37.6e-12 + 2.4e-12 * code for code in codes], "test C")
    assert fixed == pytest.approx(37.6e-12, rel=1e-9)
    assert step == pytest.approx(2.4e-12, rel=1e-9)

    # One code 2 % off is not a trim table
    bent = [37.6e-12 + 2.4e-12 * code for code in codes]
    bent[9] *= 1.02
    with pytest.raises(sim.SimulationError):
        model.line_fit(codes, bent, "bent C")


def test_line_fit_judged_against_a_larger_scale():
    # A 0.5 pF parasitic bent by 0.05 pF fails alone and passes beside 40 pF, not beside 4 pF
    codes = list(range(16))
    small = [0.5e-12 + 0.03e-12 * code for code in codes]
    small[7] += 0.05e-12
    with pytest.raises(sim.SimulationError):
        model.line_fit(codes, small, "Q node C")
    fixed, step = model.line_fit(codes, small, "Q node C", scale=40e-12)
    assert fixed == pytest.approx(0.5e-12, rel=0.05)
    with pytest.raises(sim.SimulationError):
        model.line_fit(codes, small, "Q node C", scale=4e-12)


def test_mean_of_refuses_spread_and_sign():
    assert model.mean_of([1500.0, 1501.0], "R") == pytest.approx(1500.5)
    with pytest.raises(sim.SimulationError):
        model.mean_of([1500.0, 1600.0], "R")
    with pytest.raises(sim.SimulationError):
        model.mean_of([-1500.0, -1500.0], "R")


def test_core_wire_loads_and_feedback_leg():
    loads = model.core_wire_loads()
    print(f"wire loads {loads}")
    assert loads["i_p"] == pytest.approx(150e-15)
    assert loads["sum_p"] == pytest.approx(80e-15)
    resistor, switch = model.feedback_leg()
    assert "res_high_po" in resistor and "nfet_01v8" in switch


def test_admittances_refuse_a_missing_point():
    with pytest.raises(sim.SimulationError):
        model.admittances("POINT yi_p 1e-3 2e-4\n", "yi_p", 2)


def test_compiled_model_rotates_the_right_way(tmp_path):
    assert model.MODEL.is_file(), f"{model.MODEL} is missing: run make model"
    conditions = sim.Conditions("tt", 1.8, 27.0, "", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")

    # Run the model at its design values, nominal trim
    defaults = {}
    found = model.model_sweeps(conditions, "model_test", defaults, list(range(32)), [6], 1.8)[6]
    phases = [math.degrees(cmath.phase(response)) for response in found]
    errors = measure.phase_errors(phases)
    print("errors " + " ".join(f"{error:.2f}" for error in errors))

    # Each code lands near 11.25 k, within the table's own error and the RC's quadrature error
    for code, (error, (k2, k1)) in enumerate(zip(errors, weights.TABLE)):
        table_error = measure.wrap_deg(math.degrees(math.atan2(k1, k2)) - weights.STEP_DEG * code)
        assert abs(error) <= abs(table_error) + 2.0, f"code {code} is {error:.2f} deg off"
    assert measure.rms_phase_error(phases) < 1.5


def test_dac_unit_leg_copies_the_schematic_leg(tmp_path, monkeypatch):
    resistor, switch = model.dac_unit_leg()
    assert resistor.split()[:3] == ["xrprobe", "bias", "probe_leg"]
    assert "w=1.41" in resistor and "l=96.49" in resistor
    assert switch.split()[:5] == ["xmprobe", "probe_leg", "vdd", "bias", "0"]
    assert "w=6" in switch

    # A DAC without its group 0 leg cannot be probed
    broken = tmp_path / "bilrot_dac.spice"
    broken.write_text(sim.DAC_SCHEMATIC.read_text().replace("XRleg_p0_0", "XRleg_p0_9"))
    monkeypatch.setattr(sim, "DAC_SCHEMATIC", broken)
    with pytest.raises(sim.SimulationError):
        model.dac_unit_leg()
