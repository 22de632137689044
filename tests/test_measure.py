# Measurement tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bilrot.measure import (  # noqa: E402
    gain_spread_db,
    phase_move_deg,
    hd3_dbc,
    phase_errors,
    phasor,
    rms_phase_error,
    worst,
    wrap_deg,
)

F = 2e6
SEED = 20240


def uneven_time(stop=3e-6, low=0.3e-9, high=1.5e-9, seed=SEED):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(stop / low) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def tone(t, amplitude, phase_deg, harmonics=(), offset=0.0):
    v = offset + amplitude * np.cos(2 * np.pi * F * t + math.radians(phase_deg))
    for order, level_dbc, phase in harmonics:
        v = v + amplitude * 10 ** (level_dbc / 20) * np.cos(2 * np.pi * order * F * t + math.radians(phase))
    return v


# Wrapping
def test_wrap_deg():
    assert wrap_deg(190.0) == pytest.approx(-170.0)
    assert wrap_deg(-190.0) == pytest.approx(170.0)
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(540.0) == 180.0
    assert wrap_deg(-270.0) == pytest.approx(90.0)
    assert wrap_deg(0) == 0.0
    assert np.allclose(wrap_deg([370.0, -350.0, 720.0]), [10.0, 10.0, 0.0])
    print("wrap: 190, -190, +-180, 540, -270 and a list wrap into (-180, 180]")


# Phase errors and rms
def test_phase_errors_known():
    errors = [0.0] * 32
    errors[3] = 1.5
    errors[20] = -2.0
    phases = [170.0 + 11.25 * k + errors[k] for k in range(32)]
    result = phase_errors(phases)
    assert len(result) == 32
    assert result[3] == pytest.approx(1.5)
    assert result[20] == pytest.approx(-2.0)
    assert sum(abs(e) for k, e in enumerate(result) if k not in (3, 20)) == pytest.approx(0.0, abs=1e-9)
    print("errors: +1.5 deg at code 3 and -2 deg at code 20 found through the wrap")


def test_rms_known():
    # Errors of 0 and -1 deg in turn have a mean of -0.5 and an rms of 0.5 about it
    phases = [-100.0 + 11.25 * k + (0.25 if k % 2 == 0 else -0.75) for k in range(32)]
    assert rms_phase_error(phases) == pytest.approx(0.5, abs=1e-9)

    # A common offset is removed, a falling sequence is not mistaken for a rising one
    assert rms_phase_error([33.0 + 11.25 * k + 4.0 * (k > 0) for k in range(32)]) == pytest.approx(
        math.sqrt(31) / 32 * 4.0, abs=1e-9
    )
    falling = rms_phase_error([-11.25 * k for k in range(32)])
    assert falling > 50.0
    print(f"rms: known 0.5 deg found, offset removed, falling codes give {falling:.1f} deg")


def test_code_subset():
    # Eight codes 45 deg apart, as in the main-function run
    codes = list(range(0, 32, 4))
    phases = [80.0 + 11.25 * k + (1.0 if k == 12 else 0.0) for k in codes]
    errors = phase_errors(phases, codes)
    assert errors[codes.index(12)] == pytest.approx(1.0)
    assert rms_phase_error(phases, codes) == pytest.approx(math.sqrt(7) / 8, abs=1e-9)
    assert rms_phase_error(list(reversed(phases)), list(reversed(codes))) == pytest.approx(math.sqrt(7) / 8, abs=1e-9)
    assert gain_spread_db([1.0] * 7 + [0.5], codes) == pytest.approx(20 * math.log10(2), abs=1e-9)
    print("subset: eight codes give the known rms in either order")


def test_gain_spread_known():
    gains = [1.0 + 0.0j] * 32
    gains[7] = 2.0j
    assert gain_spread_db(gains) == pytest.approx(20 * math.log10(2), abs=1e-9)
    gains[30] = -0.5
    assert gain_spread_db(gains) == pytest.approx(20 * math.log10(4), abs=1e-9)
    print("spread: 6.02 dB and 12.04 dB from complex gains")


# Waveforms
def test_phase_move_across_the_wrap():
    # A held output near 180 deg moves by 1.5 deg peak to peak, not by 358.5
    phases = [179.5, -179.5, 179.0, -180.0, 179.8]
    assert phase_move_deg(phases) == pytest.approx(1.5)
    assert phase_move_deg([12.0]) == 0.0
    print("held phase across +/-180 deg: 1.5 deg peak to peak")


def test_phasor_of_uneven_samples():
    t = uneven_time()
    for amplitude, phase in ((0.3, 40.0), (0.05, -130.0)):
        v = tone(t, amplitude, phase, harmonics=((3, -40.0, 10.0),), offset=0.6)
        h = phasor(t, v, F, 1e-6, 3)
        print(f"phasor: {abs(h):.5f} V at {math.degrees(np.angle(h)):.3f} deg, expected {amplitude} V at {phase} deg")
        assert abs(h) == pytest.approx(amplitude, rel=2e-4)
        assert math.degrees(np.angle(h)) == pytest.approx(phase, abs=0.02)


def test_window_at_run_end():
    # The stop time of a run can land a rounding step short of the window end
    t = uneven_time(stop=2e-6)
    t = np.append(t[t < 2e-6 - 1e-10], 2e-6 * (1 - 1e-15))
    v = tone(t, 0.1, 0.0, harmonics=((3, -50.0, 0.0),))
    result = hd3_dbc(t, v, F, 1e-6, 2)
    print(f"window: run ending just short of the window gives {result:.2f} dBc")
    assert result == pytest.approx(-50.0, abs=0.5)


def test_hd3_known():
    t = uneven_time()
    for level in (-40.0, -60.0):
        v = tone(t, 0.2, 25.0, harmonics=((2, -30.0, 0.0), (3, level, 70.0), (5, -45.0, 0.0)), offset=0.6)
        result = hd3_dbc(t, v, F, 1e-6, 2)
        print(f"hd3: {result:.2f} dBc, expected {level} dBc")
        assert result == pytest.approx(level, abs=0.5)


def test_worst_both_orders():
    assert worst([1.0, 5.0, 3.0]) == (1, 5.0)
    assert worst([3.0, 5.0, 1.0]) == (1, 5.0)
    assert worst([5.0, 1.0, 3.0]) == (0, 5.0)
    assert worst([1.0, 3.0, 5.0]) == (2, 5.0)
    assert worst([-60.0, -52.0, -55.0]) == (1, -52.0)
    assert worst([-55.0, -52.0, -60.0]) == (1, -52.0)
    print("worst: largest entry found first, middle and last, in both orders")


# Garbled inputs
def test_garbled_inputs_raise():
    good = [11.25 * k for k in range(32)]
    t = uneven_time(stop=2e-6)
    v = tone(t, 0.3, 0.0)
    cases = {
        "wrap None": lambda: wrap_deg(None),
        "wrap NaN": lambda: wrap_deg(math.nan),
        "wrap inf in list": lambda: wrap_deg([1.0, math.inf]),
        "wrap empty": lambda: wrap_deg([]),
        "errors None": lambda: phase_errors(None),
        "errors short": lambda: phase_errors(good[:31]),
        "errors long": lambda: phase_errors(good + [0.0]),
        "errors NaN": lambda: phase_errors(good[:5] + [math.nan] + good[6:]),
        "errors text": lambda: phase_errors(["1"] * 32),
        "rms empty": lambda: rms_phase_error([]),
        "subset without code 0": lambda: rms_phase_error([0.0, 45.0], [4, 8]),
        "subset repeated code": lambda: rms_phase_error([0.0, 45.0, 45.0], [0, 4, 4]),
        "subset length": lambda: rms_phase_error([0.0, 45.0], [0, 4, 8]),
        "subset code 32": lambda: rms_phase_error([0.0, 45.0], [0, 32]),
        "subset text codes": lambda: rms_phase_error([0.0, 45.0], "04"),
        "spread subset length": lambda: gain_spread_db([1.0, 1.0], [0, 4, 8]),
        "rms inf": lambda: rms_phase_error([math.inf] * 32),
        "spread zero gain": lambda: gain_spread_db([1.0] * 31 + [0.0]),
        "spread NaN": lambda: gain_spread_db([1.0] * 31 + [complex(math.nan, 0.0)]),
        "spread short": lambda: gain_spread_db([1.0] * 8),
        "phasor None": lambda: phasor(None, v, F, 0.5e-6, 2),
        "phasor length": lambda: phasor(t, v[:-1], F, 0.5e-6, 2),
        "phasor NaN": lambda: phasor(t, np.where(np.arange(v.size) == 100, math.nan, v), F, 0.5e-6, 2),
        "phasor window late": lambda: phasor(t, v, F, 1.5e-6, 2),
        "phasor window early": lambda: phasor(t, v, F, -1e-7, 2),
        "phasor zero frequency": lambda: phasor(t, v, 0.0, 0.5e-6, 2),
        "phasor fractional periods": lambda: phasor(t, v, F, 0.5e-6, 2.5),
        "phasor no periods": lambda: phasor(t, v, F, 0.5e-6, 0),
        "phasor time reversed": lambda: phasor(t[::-1], v, F, 0.5e-6, 2),
        "phasor repeated time": lambda: phasor(np.repeat(t, 2), np.repeat(v, 2), F, 0.5e-6, 2),
        "hd3 zero waveform": lambda: hd3_dbc(t, np.zeros_like(v), F, 0.5e-6, 2),
        "hd3 empty": lambda: hd3_dbc([], [], F, 0.5e-6, 2),
        "hd3 NaN start": lambda: hd3_dbc(t, v, F, math.nan, 2),
        "hd3 coarse steps": lambda: hd3_dbc(t[::10], v[::10], F, 0.5e-6, 2),
        "phasor coarse steps": lambda: phasor(t[::40], v[::40], F, 0.5e-6, 2),
        "worst empty": lambda: worst([]),
        "worst None": lambda: worst(None),
        "worst NaN": lambda: worst([1.0, math.nan, 3.0]),
    }
    passed = []
    for name, call in cases.items():
        try:
            call()
        except ValueError:
            continue
        passed.append(name)
    assert not passed, f"accepted garbled input: {passed}"
    print(f"garbled: {len(cases)} missing, empty, wrong-length and non-finite inputs raise")
