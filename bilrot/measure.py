# Phase rotator measurements

import math
import numbers

import numpy as np

CODES = 32
STEP_DEG = 360.0 / CODES
MIN_POINTS_PER_PERIOD = 256

# Largest raw time step, as a fraction of the period
# Linear interpolation of coarser steps adds harmonics of its own, which
# moved a -60 dBc third harmonic by 0.25 dB at 1/50 of the period.
PHASOR_MAX_STEP = 1.0 / 20.0
HD3_MAX_STEP = 1.0 / 100.0


def _array(values, what, length=None, dtype=float):
    if values is None:
        raise ValueError(f"{what} is missing")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{what} must be numbers, got a string")
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} must be numbers ({error})") from None
    if raw.dtype.kind in "USVb" or (
        raw.dtype.kind == "O"
        and not all(isinstance(x, numbers.Number) and not isinstance(x, bool) for x in raw.ravel())
    ):
        raise ValueError(f"{what} must be numbers, got {raw.dtype} entries")
    try:
        data = raw.astype(dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} must be numbers ({error})") from None
    if data.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional, got shape {data.shape}")
    if data.size == 0:
        raise ValueError(f"{what} is empty")
    if length is not None and data.size != length:
        raise ValueError(f"{what} has {data.size} entries, expected {length}")
    if not np.all(np.isfinite(data)):
        bad = int(np.flatnonzero(~np.isfinite(data))[0])
        raise ValueError(f"{what} has a non-finite entry at index {bad}")
    return data


def scalar(value, what):
    if value is None:
        raise ValueError(f"{what} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what} must be a real number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{what} is not finite ({value!r})")
    return number


def wrap_deg(x):
    """Wrap degrees to (-180, 180], for a number or a sequence."""
    if np.ndim(x) == 0:
        value = scalar(x, "angle")
        wrapped = (value + 180.0) % 360.0 - 180.0
        return 180.0 if wrapped <= -180.0 else wrapped
    data = _array(x, "angles")
    wrapped = np.mod(data + 180.0, 360.0) - 180.0
    return np.where(wrapped <= -180.0, wrapped + 360.0, wrapped)


def _codes(codes, count):
    if codes is None:
        if count != CODES:
            raise ValueError(f"{count} entries given without their codes, expected {CODES}")
        return np.arange(CODES)
    if isinstance(codes, (str, bytes)) or np.ndim(codes) != 1 or len(codes) == 0:
        raise ValueError(f"codes must be a list of phase codes, got {codes!r}")
    if not all(isinstance(k, numbers.Integral) and not isinstance(k, bool) and 0 <= k < CODES for k in codes):
        raise ValueError(f"codes must be integers in 0..{CODES - 1}, got {list(codes)}")
    if len(set(int(k) for k in codes)) != len(codes):
        raise ValueError(f"codes repeat, got {list(codes)}")
    if len(codes) != count:
        raise ValueError(f"{count} entries given for {len(codes)} codes")
    return np.asarray(codes, dtype=int)


def phase_errors(phases_deg, codes=None):
    """Return the wrapped phi(k) - phi(0) - 11.25 k, for all 32 codes or the codes listed."""
    phases = _array(phases_deg, "phases", None if codes is not None else CODES)
    order = _codes(codes, phases.size)
    if 0 not in order:
        raise ValueError("code 0 is the phase reference and must be among the codes")
    reference = phases[int(np.flatnonzero(order == 0)[0])]
    return [float(e) for e in wrap_deg(phases - reference - STEP_DEG * order)]


def rms_phase_error(phases_deg, codes=None):
    """Return the rms phase error in degrees after mean removal."""
    errors = np.asarray(phase_errors(phases_deg, codes))
    return float(np.sqrt(np.mean((errors - errors.mean()) ** 2)))


def phase_move_deg(phases_deg):
    """Return the peak-to-peak of phases that should stay put, each taken against the first."""
    phases = _array(phases_deg, "phases")
    moves = wrap_deg(phases - phases[0]) if phases.size > 1 else np.zeros(1)
    return float(np.max(moves) - np.min(moves))


def gain_spread_db(gains, codes=None):
    """Return the peak-to-peak of 20 log10 |H|, over all 32 codes or the codes listed."""
    data = _array(gains, "gains", None if codes is not None else CODES, dtype=complex)
    _codes(codes, data.size)
    magnitude = np.abs(data)
    if np.any(magnitude <= 0.0):
        raise ValueError(f"gain entry {int(np.flatnonzero(magnitude <= 0.0)[0])} is zero")
    levels = 20.0 * np.log10(magnitude)
    return float(levels.max() - levels.min())


def _resample(t, v, f, t_start, periods, max_step):
    time = _array(t, "time")
    values = _array(v, "waveform", time.size)
    frequency = scalar(f, "frequency")
    start = scalar(t_start, "start time")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods!r}")
    if frequency <= 0.0:
        raise ValueError(f"frequency must be above zero, got {frequency}")
    if time.size < 2 or np.any(np.diff(time) <= 0.0):
        raise ValueError("time must rise strictly")

    # Allow the window to meet the ends of the run within rounding
    stop = start + periods / frequency
    slack = 1e-6 / frequency
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window {start:.4g} s to {stop:.4g} s is outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)"
        )

    # Refuse steps too coarse for the interpolation
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    step = float(np.max(np.diff(time[first:last + 1])))
    if step > max_step / frequency:
        raise ValueError(
            f"largest time step {step:.3g} s in the window is above {max_step:.3g} of the period, "
            "set a smaller maximum step in the simulation"
        )

    # Resample on a uniform grid, at least as dense as the raw steps
    inside = last - first + 1
    points = max(MIN_POINTS_PER_PERIOD * periods, 2 * inside)
    points = periods * math.ceil(points / periods)
    grid = start + np.arange(points) * (stop - start) / points
    return np.interp(grid, time, values), grid


def phasor(t, v, f, t_start, periods):
    """Return the complex amplitude at f of v(t) over whole periods from t_start."""
    samples, grid = _resample(t, v, f, t_start, periods, PHASOR_MAX_STEP)
    frequency = float(f)
    result = 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
    if not np.isfinite(result):
        raise ValueError("phasor is not finite")
    return complex(result)


def hd3_dbc(t, v, f, t_start, periods):
    """Return the third harmonic against the fundamental in dB."""
    samples, _ = _resample(t, v, f, t_start, periods, HD3_MAX_STEP)
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    third = spectrum[3 * periods]
    if not fundamental > 0.0:
        raise ValueError("the fundamental is zero")
    if not third > 0.0:
        raise ValueError("the third harmonic is exactly zero, the waveform is not a simulation result")
    return float(20.0 * np.log10(third / fundamental))


def worst(values):
    """Return (index, value) of the largest entry, the first one on a tie."""
    data = _array(values, "values")
    index = int(np.argmax(data))
    return index, float(data[index])
