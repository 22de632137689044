# Capacitor trim procedure

import math
import numbers
from dataclasses import dataclass

from bilrot.measure import scalar, wrap_deg

TRIM_CODES = 16
CAP_BASE = 0.77
CAP_STEP = 0.038
MEASURE_TRIM_CODE = 8
PHASE_CODES = (0, 8)
QUADRATURE_DEG = 90.0
QUADRATURE_TOL_DEG = 10.0
PHASE_OFFSET_DEG = 180.0
PHASE_TOL_DEG = 6.0


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    phase_code: int
    trim_code: int
    amplitude: float
    phase_deg: float


def capacitance(code):
    """Designed C(code)/C_nom of the RC-CR network."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code must be an integer in 0..{TRIM_CODES - 1}, got {code!r}")
    return CAP_BASE + CAP_STEP * code


def _integer(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TrimError(f"{what} must be an integer, got {value!r}")
    return value


def _finite(value, what):
    try:
        return scalar(value, what)
    except ValueError as error:
        raise TrimError(str(error)) from None


def _sort_records(records):
    if records is None:
        raise TrimError("no records given")
    found = {}
    for record in records:
        if not isinstance(record, Record):
            raise TrimError(f"expected a Record, got {record!r}")
        code = _integer(record.phase_code, "phase code")
        if code not in PHASE_CODES:
            raise TrimError(
                f"record has phase code {code}, the trim measures codes {PHASE_CODES[0]} and {PHASE_CODES[1]} only"
            )
        if code in found:
            raise TrimError(f"two records for phase code {code}")
        found[code] = record
    for code in PHASE_CODES:
        if code not in found:
            raise TrimError(f"the record for phase code {code} is missing")
    return found[PHASE_CODES[0]], found[PHASE_CODES[1]]


def _check_record(record, trim_code):
    applied = _integer(record.trim_code, f"trim code of the code {record.phase_code} record")
    if applied != trim_code:
        raise TrimError(
            f"code {record.phase_code} was measured with trim code {applied}, the procedure needs {trim_code}"
        )
    amplitude = _finite(record.amplitude, f"amplitude of the code {record.phase_code} record")
    phase = _finite(record.phase_deg, f"phase of the code {record.phase_code} record")
    if amplitude <= 0.0:
        raise TrimError(f"amplitude of the code {record.phase_code} record is {amplitude}, it must be above zero")
    return amplitude, phase


def code_for_ratio(ratio, trim_code=MEASURE_TRIM_CODE):
    """Pick the trim code whose capacitance makes omega R C equal to 1."""
    ratio = _finite(ratio, "ratio")
    if ratio <= 0.0:
        raise TrimError(f"ratio {ratio} must be above zero")
    wanted = capacitance(trim_code) / ratio
    position = (wanted - CAP_BASE) / CAP_STEP

    # Clamp within one step of either end, refuse beyond
    if position < -1.0 or position > TRIM_CODES:
        raise TrimError(
            f"ratio {ratio:.4f} asks for C/C_nom = {wanted:.3f}, more than one step outside "
            f"{capacitance(0):.3f} to {capacitance(TRIM_CODES - 1):.3f}"
        )
    return min(range(TRIM_CODES), key=lambda code: abs(capacitance(code) - wanted))


def pick_code(records, *, phase_offset_deg=PHASE_OFFSET_DEG, tol_deg=PHASE_TOL_DEG):
    """Return the trim code from the code 0 and code 8 records taken at trim code 8."""
    phase_offset_deg = _finite(phase_offset_deg, "phase_offset_deg")
    tol_deg = _finite(tol_deg, "tol_deg")
    if tol_deg <= 0.0:
        raise TrimError(f"tol_deg must be above zero, got {tol_deg}")

    first, second = _sort_records(records)
    amplitude_0, phase_0 = _check_record(first, MEASURE_TRIM_CODE)
    amplitude_8, phase_8 = _check_record(second, MEASURE_TRIM_CODE)

    # Check quadrature
    difference = wrap_deg(phase_8 - phase_0)
    if abs(difference - QUADRATURE_DEG) > QUADRATURE_TOL_DEG:
        raise TrimError(
            f"phase of code 8 minus code 0 is {difference:.1f} deg, "
            f"outside {QUADRATURE_DEG:.0f} +/- {QUADRATURE_TOL_DEG:.0f} deg"
        )

    # Check the code 0 phase against the lowpass the ratio implies
    # Two records cannot show a scale error common to both, but an error on one
    # amplitude moves the ratio away from the measured lowpass phase.
    ratio = amplitude_8 / amplitude_0
    expected = -math.degrees(math.atan(ratio / 2.0)) + phase_offset_deg
    deviation = wrap_deg(phase_0 - expected)
    if abs(deviation) > tol_deg:
        raise TrimError(
            f"phase of code 0 is {wrap_deg(phase_0):.1f} deg, the ratio {ratio:.4f} predicts "
            f"{wrap_deg(expected):.1f} deg, off by {deviation:.1f} deg (limit {tol_deg:.1f})"
        )

    return code_for_ratio(ratio)
