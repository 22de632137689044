# Capacitor trim procedure

import cmath
import math
import numbers
from dataclasses import dataclass

from bilrot.measure import scalar, wrap_deg

TRIM_CODES = 16
CAP_BASE = 0.71
CAP_STEP = 0.045
MEASURE_TRIM_CODE = 8

# Aim |H8|/|H0| below 1. At a loop gain of about 5 at 2 MHz the summing nodes carry signal and selected
# legs load I and Q unlike parked ones, so the 32-code .ac at tt has its least rms error near this ratio.
TARGET_RATIO = 0.98

PHASE_CODES = (0, 8)
QUADRATURE_DEG = 90.0
QUADRATURE_TOL_DEG = 10.0
PHASE_TOL_DEG = 6.0

# Phase of the path from source to output apart from the I lowpass, at code 0 on a tt die at 27 C, from
# the bench's 1 kOhm differential source: the 500 Ohm sides against the network's input, which trim code 8
# loads with seven pulled-down highpass units, and the closed-loop lag. The feedback legs cross over
# (out_p to sum_n), so the path does not invert. The five corners read from -27.8 to -31.5 deg.
PHASE_OFFSET_DEG = -29.9

# Tester's source and the network's R
# phase_offset_deg is taken with the testbench's 1 kOhm differential source. A tester with another source
# moves the phase of H(0) by the change of its divider against the network's input impedance.
BENCH_SOURCE_OHM = 1000.0
NETWORK_R_OHM = 1510.0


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


def position_for_ratio(ratio, trim_code=MEASURE_TRIM_CODE):
    """Unrounded trim position that brings the ratio measured at trim_code to TARGET_RATIO."""
    ratio = _finite(ratio, "ratio")
    if ratio <= 0.0:
        raise TrimError(f"ratio {ratio} must be above zero")
    wanted = capacitance(trim_code) * TARGET_RATIO / ratio
    return (wanted - CAP_BASE) / CAP_STEP


def code_for_position(position):
    """Nearest trim code, refusing a position whose nearest code lies outside 0..15."""
    position = _finite(position, "trim position")
    if not -0.5 <= position <= TRIM_CODES - 0.5:
        wanted = CAP_BASE + CAP_STEP * position
        raise TrimError(
            f"trim position {position:.2f} (C/C_nom = {wanted:.3f}) is beyond the range of codes 0 to "
            f"{TRIM_CODES - 1} ({capacitance(0):.3f} to {capacitance(TRIM_CODES - 1):.3f})"
        )
    return min(range(TRIM_CODES), key=lambda code: abs(code - position))


def code_for_ratio(ratio, trim_code=MEASURE_TRIM_CODE):
    return code_for_position(position_for_ratio(ratio, trim_code))


def trim_loss(errors, pick):
    """rms error of the picked trim code minus the least over the codes compared, from {trim code: rms error}."""
    if not isinstance(errors, dict) or not errors:
        raise TrimError(f"expected rms errors by trim code, got {errors!r}")
    values = {}
    for code, error in errors.items():
        _integer(code, "trim code")
        values[code] = _finite(error, f"rms error of trim code {code}")
        if values[code] < 0.0:
            raise TrimError(f"rms error of trim code {code} is {values[code]}, it cannot be negative")
    _integer(pick, "picked trim code")
    if pick not in values:
        raise TrimError(f"the picked code {pick!r} is not among the codes compared, {sorted(values)}")
    return values[pick] - min(values.values())


def input_impedance(ratio, rotators=1):
    """Input impedance of one side of the network at trim code 8, in Ohm, at the measured ratio omega R C.

    The lowpass R feeds C with the DACs' rotators/R across it, the highpass C feeds half the shunt 2R with
    the DACs across it, and the highpass units whose bits are off hang from the input to vss.
    """
    lowpass = NETWORK_R_OHM * (1.0 + 1.0 / (rotators + 1j * ratio))
    highpass = NETWORK_R_OHM * (1.0 / (1j * ratio) + 1.0 / (1.0 + rotators))
    off_units = (TRIM_CODES - 1 - MEASURE_TRIM_CODE) * CAP_STEP / capacitance(MEASURE_TRIM_CODE)
    return 1.0 / (1.0 / lowpass + 1.0 / highpass + 1j * ratio * off_units / NETWORK_R_OHM)


def source_phase_deg(source_ohm, ratio, rotators=1):
    """Phase of the network's input against the source, for a differential source impedance in Ohm."""
    return -math.degrees(cmath.phase(1.0 + 0.5 * source_ohm / input_impedance(ratio, rotators)))


def trim_position(records, *, phase_offset_deg=PHASE_OFFSET_DEG, source_ohm=BENCH_SOURCE_OHM, tol_deg=PHASE_TOL_DEG,
                  rotators=1):
    """Unrounded trim position from the code 0 and code 8 records taken at trim code 8.

    Each rotator on the network loads I and Q with one DAC's conductance, about 1/R, so the I lowpass
    is 1/(1 + rotators + j ratio) at the measured ratio. phase_offset_deg is the rest of the path's phase
    with the bench's source, and source_ohm is the tester's differential source impedance.
    """
    phase_offset_deg = _finite(phase_offset_deg, "phase_offset_deg")
    tol_deg = _finite(tol_deg, "tol_deg")
    if tol_deg <= 0.0:
        raise TrimError(f"tol_deg must be above zero, got {tol_deg}")
    source_ohm = _finite(source_ohm, "source_ohm")
    if source_ohm < 0.0:
        raise TrimError(f"source_ohm must be zero or above, got {source_ohm}")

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
    if isinstance(rotators, bool) or not isinstance(rotators, int) or rotators < 1:
        raise TrimError(f"rotators must be a whole number of at least 1, got {rotators!r}")
    ratio = amplitude_8 / amplitude_0
    expected = -math.degrees(math.atan(ratio / (1.0 + rotators))) + phase_offset_deg
    expected += source_phase_deg(source_ohm, ratio, rotators) - source_phase_deg(BENCH_SOURCE_OHM, ratio, rotators)
    deviation = wrap_deg(phase_0 - expected)
    if abs(deviation) > tol_deg:
        raise TrimError(
            f"phase of code 0 is {wrap_deg(phase_0):.1f} deg, the ratio {ratio:.4f} predicts "
            f"{wrap_deg(expected):.1f} deg, off by {deviation:.1f} deg (limit {tol_deg:.1f})"
        )

    return position_for_ratio(ratio)


def pick_code(records, *, phase_offset_deg=PHASE_OFFSET_DEG, source_ohm=BENCH_SOURCE_OHM, tol_deg=PHASE_TOL_DEG,
              rotators=1):
    """Return the trim code from the code 0 and code 8 records taken at trim code 8."""
    return code_for_position(trim_position(records, phase_offset_deg=phase_offset_deg, source_ohm=source_ohm,
                                           tol_deg=tol_deg, rotators=rotators))
