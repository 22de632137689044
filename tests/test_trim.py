# Trim procedure tests

import cmath
import inspect
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bilrot.trim import (Record, TrimError, capacitance, code_for_position, code_for_ratio, pick_code,  # noqa: E402
                         trim_loss, trim_position)
from bilrot.weights import TABLE  # noqa: E402

MISSES = ROOT / "tests" / "cases" / "trim_listed_misses.txt"
RECORDS = ROOT / "tests" / "cases" / "trim_records_tt.txt"
GAIN = 2.5
DB3 = math.sqrt(2.0)

# The circuit's path apart from the I lowpass, from the 1 kOhm differential source: it does not invert,
# and it lags by the source against the network's input plus the closed-loop lag (datasheet, "Trim
# procedure"). Typed in here, so that the known answers do not lean on the procedure's own constant.
CIRCUIT_PHASE_DEG = -29.9


# Equation-level die
def response(omega_rc_nom, phase_code, trim_code=8, path_deg=CIRCUIT_PHASE_DEG, rotators=1):
    x = omega_rc_nom * capacitance(trim_code)
    i_path = 1.0 / (1.0 + rotators + 1j * x)
    q_path = 1j * x / (1.0 + rotators + 1j * x)
    k2, k1 = TABLE[phase_code]
    return GAIN * cmath.exp(1j * math.radians(path_deg)) * (k2 * i_path + k1 * q_path) / 15.0


def die(omega_rc_nom, trim_code=8, path_deg=CIRCUIT_PHASE_DEG, recorded_trim=None, rotators=1):
    records = []
    for code in (0, 8):
        h = response(omega_rc_nom, code, trim_code, path_deg, rotators)
        applied = trim_code if recorded_trim is None else recorded_trim
        records.append(Record(code, applied, abs(h), math.degrees(cmath.phase(h))))
    return records


def omega_rc_for(position):
    """omega R C_nom of a die whose ideal trim lands at this code position, for a target ratio of 0.98."""
    return 0.98 / (0.71 + 0.045 * position)


def scaled(records, code, factor):
    return [Record(r.phase_code, r.trim_code, r.amplitude * factor, r.phase_deg) if r.phase_code == code else r
            for r in records]


def changed(records, code, **fields):
    out = []
    for r in records:
        values = dict(phase_code=r.phase_code, trim_code=r.trim_code, amplitude=r.amplitude, phase_deg=r.phase_deg)
        if r.phase_code == code:
            values.update(fields)
        out.append(Record(**values))
    return out


# Known answers
def test_every_code_exactly():
    for code in range(16):
        assert pick_code(die(omega_rc_for(code))) == code
    print("known answer: dies built for codes 0..15 pick exactly their code")


def test_rounding_between_codes():
    assert pick_code(die(omega_rc_for(5.4))) == 5
    assert pick_code(die(omega_rc_for(5.6))) == 6
    assert pick_code(die(omega_rc_for(11.45))) == 11
    print("known answer: positions 5.4, 5.6 and 11.45 pick 5, 6 and 11")


def test_unrounded_position():
    for position in (-0.3, 2.25, 7.5, 14.8):
        assert trim_position(die(omega_rc_for(position))) == pytest.approx(position, abs=1e-9)
    print("known answer: positions -0.3, 2.25, 7.5 and 14.8 read back unrounded")


def test_nominal_die():
    # omega R C_nom = 1 aims at C = 0.98 C_nom, which is code 6 exactly
    assert trim_position(die(1.0)) == pytest.approx(6.0, abs=1e-9)
    assert pick_code(die(1.0)) == 6
    print("known answer: omega R C_nom = 1 lands on position 6.0")


def test_target_ratio():
    # A die already at the target ratio at trim code 8 keeps code 8
    assert code_for_ratio(0.98) == 8
    assert code_for_ratio(0.98 * capacitance(8) / capacitance(3)) == 3
    assert code_for_ratio(1.04) == 7
    assert code_for_ratio(0.93) == 9
    print("known answer: ratio 0.98 at code 8 keeps code 8, ratios 1.04 and 0.93 pick codes 7 and 9")


def test_range_ends():
    assert pick_code(die(omega_rc_for(0))) == 0
    assert pick_code(die(omega_rc_for(15))) == 15
    assert pick_code(die(omega_rc_for(-0.45))) == 0
    assert pick_code(die(omega_rc_for(15.45))) == 15
    print("range: positions -0.45 and 15.45 round to codes 0 and 15")


def test_range_refused():
    for position in (-0.55, 15.55, -1.2, 16.2, -5.0, 25.0):
        with pytest.raises(TrimError, match="beyond the range"):
            pick_code(die(omega_rc_for(position)))
    for position in (-0.51, 15.51, math.nan):
        with pytest.raises(TrimError):
            code_for_position(position)
    print("range: positions beyond either end refused, not clamped")


def test_record_order_and_wrap():
    records = die(omega_rc_for(9))
    assert pick_code(list(reversed(records))) == 9
    turned = [Record(r.phase_code, r.trim_code, r.amplitude, r.phase_deg + 720.0) for r in records]
    assert pick_code(turned) == 9
    print("order: reversed records and phases 720 deg off accepted")


def test_difference_near_minus_270_accepted():
    # A path of 180 deg puts code 0 near +154 deg and code 8 near -116 deg
    records = die(omega_rc_for(3), path_deg=180.0)
    code_0 = next(r for r in records if r.phase_code == 0)
    code_8 = next(r for r in records if r.phase_code == 8)
    raw = code_8.phase_deg - code_0.phase_deg
    print(f"wrap: raw phase difference {raw:.1f} deg")
    assert -280.0 < raw < -260.0
    assert pick_code([code_0, code_8], phase_offset_deg=180.0) == 3

    unwrapped = Record(8, 8, code_8.amplitude, code_8.phase_deg + 360.0)
    assert 80.0 < unwrapped.phase_deg - code_0.phase_deg < 100.0
    assert pick_code([code_0, unwrapped], phase_offset_deg=180.0) == 3


def test_common_scale_is_harmless():
    # An rms read as a peak on both records leaves the ratio and the code alone
    records = die(omega_rc_for(12))
    both = scaled(scaled(records, 0, DB3), 8, DB3)
    assert pick_code(both) == 12
    print("scale: both records 3 dB high still pick code 12")


# Refused records
def test_missing_record():
    records = die(omega_rc_for(8))
    for partial in ([records[0]], [records[1]], [], None):
        with pytest.raises(TrimError):
            pick_code(partial)
    print("refused: missing record, empty list, None")


def test_not_finite():
    records = die(omega_rc_for(8))
    for code in (0, 8):
        for field in ("amplitude", "phase_deg"):
            for bad in (math.nan, math.inf, -math.inf, None, "1.0"):
                with pytest.raises(TrimError):
                    pick_code(changed(records, code, **{field: bad}))
    print("refused: NaN, infinite, None and text in amplitude or phase")


def test_wrong_phase_code():
    records = die(omega_rc_for(8))
    for bad in (7, 16, 24, 1):
        with pytest.raises(TrimError, match="phase code"):
            pick_code(changed(records, 8, phase_code=bad))
    with pytest.raises(TrimError, match="two records"):
        pick_code([records[0], records[0], records[1]])
    print("refused: phase codes 7, 16, 24, 1 and a duplicate record")


def test_wrong_applied_trim():
    records = die(omega_rc_for(8))
    for bad in (7, 9, 15):
        with pytest.raises(TrimError, match="trim code"):
            pick_code(changed(records, 0, trim_code=bad))
    print("refused: records taken at trim codes 7, 9 and 15")


def test_trim_pins_left_at_zero():
    for position in (0, 4, 8, 15):
        with pytest.raises(TrimError, match="trim code 0"):
            pick_code(die(omega_rc_for(position), trim_code=0))
    print("refused: records that carry applied trim code 0")


def test_amplitude_not_positive():
    records = die(omega_rc_for(8))
    for code in (0, 8):
        for bad in (0.0, -0.3):
            with pytest.raises(TrimError, match="above zero"):
                pick_code(changed(records, code, amplitude=bad))
    print("refused: zero and negative amplitudes")


def test_amplitude_in_dbv():
    records = die(omega_rc_for(8))
    dbv = [Record(r.phase_code, r.trim_code, 20.0 * math.log10(r.amplitude) - 20.0, r.phase_deg) for r in records]
    with pytest.raises(TrimError):
        pick_code(dbv)
    print("refused: amplitudes given in dBV")


def test_phase_in_radians():
    records = die(omega_rc_for(8))
    radians = [Record(r.phase_code, r.trim_code, r.amplitude, math.radians(r.phase_deg)) for r in records]
    with pytest.raises(TrimError, match="code 8 minus code 0"):
        pick_code(radians)
    print("refused: phases given in radians")


def test_conjugate_and_swapped():
    records = die(omega_rc_for(8))
    conjugate = [Record(r.phase_code, r.trim_code, r.amplitude, -r.phase_deg) for r in records]
    swapped = [Record(8 - r.phase_code, r.trim_code, r.amplitude, r.phase_deg) for r in records]
    for bad in (conjugate, swapped):
        with pytest.raises(TrimError, match="code 8 minus code 0"):
            pick_code(bad)
    print("refused: conjugated phases and swapped code labels")


def test_code_8_read_3db_high():
    # rms taken as peak on the code 8 record alone, over the whole trim range
    for position in (0, 4, 8, 12, 15):
        records = scaled(die(omega_rc_for(position)), 8, DB3)
        with pytest.raises(TrimError, match="predicts") as caught:
            pick_code(records)
        print(f"refused: code 8 read 3 dB high on the code {position} die, {caught.value}")

    # Low R and C die whose true ratio is 0.789, which reads 1.116 when garbled
    records = scaled(die(0.789 / capacitance(8)), 8, DB3)
    with pytest.raises(TrimError, match="predicts") as caught:
        pick_code(records)
    print(f"refused: code 8 read 3 dB high on the die with ratio 0.789, {caught.value}")


def test_code_0_read_3db_high():
    for position in (0, 4, 8, 12, 15):
        with pytest.raises(TrimError) as caught:
            pick_code(scaled(die(omega_rc_for(position)), 0, DB3))
        print(f"refused: code 0 read 3 dB high on the code {position} die, {caught.value}")


def test_3db_caught_when_offset_matches_path():
    # The path's phase must be known to the check, as phase_offset_deg
    lagging = CIRCUIT_PHASE_DEG - 5.0
    records = scaled(die(omega_rc_for(15), path_deg=lagging), 8, DB3)
    with pytest.raises(TrimError, match="predicts"):
        pick_code(records, phase_offset_deg=lagging)
    assert pick_code(die(omega_rc_for(15), path_deg=lagging)) == 15
    print(f"phase check: 3 dB garble caught with phase_offset_deg at the path's {lagging:.1f} deg")


def test_phase_check_tolerance():
    records = die(omega_rc_for(8), path_deg=CIRCUIT_PHASE_DEG + 5.5)
    assert pick_code(records) == 8
    with pytest.raises(TrimError, match="predicts"):
        pick_code(die(omega_rc_for(8), path_deg=CIRCUIT_PHASE_DEG + 6.5))
    with pytest.raises(TrimError, match="predicts"):
        pick_code(die(omega_rc_for(8), path_deg=CIRCUIT_PHASE_DEG - 6.5))
    assert pick_code(die(omega_rc_for(8), path_deg=190.0), phase_offset_deg=190.0, tol_deg=1.0) == 8
    print("phase check: 5.5 deg accepted, 6.5 deg refused on either side, keywords honoured")


def test_two_rotators_on_one_network():
    # Two DACs on I and Q move the lowpass phase by about 8 deg, while the ratio stays
    for position in (0, 8, 15):
        records = die(omega_rc_for(position), rotators=2)
        assert pick_code(records, rotators=2) == position
        with pytest.raises(TrimError, match="predicts"):
            pick_code(records)
    with pytest.raises(TrimError, match="rotators"):
        pick_code(die(omega_rc_for(8)), rotators=0)
    print("two rotators: every die picked with their lowpass, refused with one rotator's")


# Records of the extracted circuit
def extracted_records():
    """{die: (rotators, expected code, records)} from tests/cases/trim_records_tt.txt."""
    assert RECORDS.is_file(), f"{RECORDS} is missing"
    records, expected = {}, {}
    for number, line in enumerate(RECORDS.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] == "record" and len(fields) == 6:
            records.setdefault(fields[1], []).append(
                Record(int(fields[2]), int(fields[3]), float(fields[4]), float(fields[5])))
        elif fields[0] == "expect" and len(fields) == 4:
            expected[fields[1]] = (int(fields[2]), int(fields[3]))
        else:
            raise AssertionError(f"{RECORDS.name} line {number} is not understood: {line!r}")
    assert sorted(records) == sorted(expected) == ["dual", "single"], f"dice {sorted(records)}, {sorted(expected)}"
    return {name: (*expected[name], records[name]) for name in records}


def test_extracted_records_with_defaults():
    # The procedure as the datasheet gives it: only the records, and rotators for two rotators
    for name, (rotators, code, records) in extracted_records().items():
        position = trim_position(records, rotators=rotators)
        assert pick_code(records, rotators=rotators) == code
        print(f"extracted {name} die at tt: position {position:.2f}, code {code} with the defaults")


def test_extracted_records_3db_high():
    rotators, _, records = extracted_records()["single"]
    for code in (0, 8):
        with pytest.raises(TrimError, match="predicts") as caught:
            pick_code(scaled(records, code, DB3), rotators=rotators)
        print(f"refused: extracted single die at tt, code {code} read 3 dB high, {caught.value}")
    rotators, _, records = extracted_records()["dual"]
    with pytest.raises(TrimError, match="predicts") as caught:
        pick_code(scaled(records, 8, DB3), rotators=rotators)
    print(f"refused: extracted dual die at tt, code 8 read 3 dB high, {caught.value}")


# Source impedance
# Schematic run at tt, 27 C, 1.8 V, trim code 8: the whole rotator's .ac at 2 MHz, source 500 and 50 Ohm a side
SCHEMATIC_1K = [Record(0, 8, 2.130612, -56.911), Record(8, 8, 2.262317, 33.330)]
SCHEMATIC_100 = [Record(0, 8, 2.923117, -40.996), Record(8, 8, 3.128380, 49.017)]

# Closed-loop lag of the circuit at 2 MHz: its -29.9 deg less the 1 kOhm source's -18.4 deg against the
# network's input at tt
LOOP_LAG_DEG = -11.5


def network_die(omega_rc_nom, source_ohm, lag_deg=LOOP_LAG_DEG, rotators=1, r_ohm=1510.0):
    """Records of a die whose half network is solved node by node behind source_ohm/2.

    Half the shunt 2R and the DACs' rotators/R load q, the DACs load i, and the seven highpass units
    whose bits are off at trim code 8 hang from the input to vss. The amplifier passes the nodes
    without inverting, with lag_deg of closed-loop lag.
    """
    x = omega_rc_nom * capacitance(8)
    g, c, off = 1.0 / r_ohm, x / r_ohm, omega_rc_nom * 7 * 0.045 / r_ohm
    dac = rotators / r_ohm

    # Solve nodes in, i and q for a 1 V source, admittances in S
    source = 1.0 / (source_ohm / 2.0) if source_ohm > 0 else 1e9
    matrix = np.array([[source + g + 1j * c + 1j * off, -g, -1j * c],
                       [-g, g + 1j * c + dac, 0.0],
                       [-1j * c, 0.0, 1j * c + g + dac]])
    _, i_node, q_node = np.linalg.solve(matrix, np.array([source, 0.0, 0.0]))
    records = []
    for code, node in ((0, i_node), (8, q_node)):
        h = GAIN * cmath.exp(1j * math.radians(lag_deg)) * node
        records.append(Record(code, 8, abs(h), math.degrees(cmath.phase(h))))
    return records


def bench_offset(records, rotators=1):
    """phase_offset_deg as the bench takes it, from the code 0 phase with the 1 kOhm source."""
    ratio = records[1].amplitude / records[0].amplitude
    return records[0].phase_deg + math.degrees(math.atan(ratio / (1.0 + rotators)))


def test_schematic_records_at_100_ohm():
    assert pick_code(SCHEMATIC_1K) == 6
    assert pick_code(SCHEMATIC_1K, source_ohm=1000.0) == 6
    assert pick_code(SCHEMATIC_100, source_ohm=100.0) == 6
    with pytest.raises(TrimError, match="predicts"):
        pick_code(SCHEMATIC_100)
    with pytest.raises(TrimError, match="predicts"):
        pick_code(SCHEMATIC_1K, source_ohm=100.0)
    print("source: schematic records at 100 Ohm accepted with 100 Ohm and refused with 1 kOhm, and the reverse")


def test_network_dies_at_100_ohm():
    # The 1 kOhm records set the offset, as the bench's do, and the 100 Ohm records of the same die must
    # meet the moved prediction within 0.1 deg
    for rotators in (1, 2):
        for position in (0, 4, 8, 12, 15):
            bench = network_die(omega_rc_for(position), 1000.0, rotators=rotators)
            tester = network_die(omega_rc_for(position), 100.0, rotators=rotators)
            offset = bench_offset(bench, rotators)
            code = pick_code(bench, phase_offset_deg=offset, tol_deg=0.1, rotators=rotators)
            assert pick_code(tester, phase_offset_deg=offset, source_ohm=100.0, tol_deg=0.1, rotators=rotators) == code
            with pytest.raises(TrimError, match="predicts"):
                pick_code(tester, phase_offset_deg=offset, rotators=rotators)
    print("source: network dies at 100 Ohm within 0.1 deg of the prediction, refused at the default 1 kOhm")


def test_network_die_at_zero_ohm():
    bench = network_die(omega_rc_for(8), 1000.0)
    tester = network_die(omega_rc_for(8), 0.0)
    offset = bench_offset(bench)
    assert pick_code(tester, phase_offset_deg=offset, source_ohm=0.0, tol_deg=0.1) == 8
    with pytest.raises(TrimError, match="predicts"):
        pick_code(tester, phase_offset_deg=offset)
    print("source: a die driven from 0 Ohm accepted with 0 Ohm and refused with 1 kOhm")


def test_code_8_read_3db_high_at_100_ohm():
    # From a low source the phase of H(0) follows the ratio less, so the garble is caught up to about code 10
    for position in (0, 4, 8):
        bench = network_die(omega_rc_for(position), 1000.0)
        tester = scaled(network_die(omega_rc_for(position), 100.0), 8, DB3)
        with pytest.raises(TrimError, match="predicts") as caught:
            pick_code(tester, phase_offset_deg=bench_offset(bench), source_ohm=100.0)
        print(f"source: code 8 read 3 dB high at 100 Ohm on the code {position} die refused, {caught.value}")


def test_source_impedance_refused():
    records = die(omega_rc_for(8))
    for bad in (-1.0, math.nan, math.inf, None, "100"):
        with pytest.raises(TrimError, match="source_ohm"):
            pick_code(records, source_ohm=bad)
    print("source: negative, not finite and text impedances refused")


# Loss of the pick against its neighbours
def test_trim_loss_known_answer():
    assert trim_loss({5: 0.80, 6: 0.60, 7: 0.70}, 5) == pytest.approx(0.20)
    assert trim_loss({5: 0.80, 6: 0.60, 7: 0.70}, 6) == 0.0
    assert trim_loss({7: 0.70, 6: 0.60, 5: 0.80}, 7) == pytest.approx(0.10)
    assert trim_loss({15: 1.44, 14: 0.90}, 15) == pytest.approx(0.54)
    assert trim_loss({14: 0.90, 15: 1.44}, 14) == 0.0
    print("trim loss: 0.20, 0, 0.10 deg against three codes, 0.54 and 0 at the top end")


def test_trim_loss_refused():
    errors = {5: 0.80, 6: 0.60, 7: 0.70}
    for bad in (None, {}, [0.8, 0.6, 0.7], {5: 0.8, 6: math.nan}, {5: 0.8, 6: None}, {5: 0.8, 6: -0.1},
                {5.0: 0.8, 6: 0.6}):
        with pytest.raises(TrimError):
            trim_loss(bad, 6)
    for pick in (4, None, "6", True):
        with pytest.raises(TrimError):
            trim_loss(errors, pick)
    print("trim loss: missing, empty, not finite, negative and mislabelled errors refused")


# Listed misses
@pytest.mark.xfail(strict=True, reason="the pins were at 0 but the records say 8, and both records agree with each other")
def test_miss_trim_pins_zero_recorded_as_8():
    records = die(omega_rc_for(2), trim_code=0, recorded_trim=8)
    print(f"miss: pins at 0 recorded as 8 picks code {code_for_ratio(records[1].amplitude / records[0].amplitude)}")
    with pytest.raises(TrimError):
        pick_code(records)


@pytest.mark.xfail(strict=True, reason="a 1 dB error moves the code 0 phase check by 2.7 deg, inside the 6 deg tolerance")
def test_miss_code_8_read_1db_high():
    records = scaled(die(omega_rc_for(8)), 8, 10 ** (1.0 / 20.0))
    with pytest.raises(TrimError):
        pick_code(records)


@pytest.mark.xfail(strict=True, reason="5 deg of path lag left out of phase_offset_deg eats the 7.4 deg "
                   "the 3 dB error gives at the code 15 end")
def test_miss_code_8_3db_with_unmodelled_lag():
    records = scaled(die(omega_rc_for(15), path_deg=CIRCUIT_PHASE_DEG - 5.0), 8, DB3)
    with pytest.raises(TrimError):
        pick_code(records)


@pytest.mark.xfail(strict=True, reason="from a 100 Ohm source the 3 dB error moves the code 0 phase check by 5.6 deg "
                   "at the code 12 end, inside the 6 deg tolerance")
def test_miss_code_8_3db_at_100_ohm():
    bench = network_die(omega_rc_for(12), 1000.0)
    tester = scaled(network_die(omega_rc_for(12), 100.0), 8, DB3)
    with pytest.raises(TrimError):
        pick_code(tester, phase_offset_deg=bench_offset(bench), source_ohm=100.0)


@pytest.mark.xfail(strict=True, reason="with two rotators the I lowpass is 1/(3 + j r), so the 3 dB error on the "
                   "code 0 record moves the code 0 phase check by 4.8 deg at tt, inside the 6 deg tolerance")
def test_miss_dual_code_0_3db_high():
    rotators, _, records = extracted_records()["dual"]
    with pytest.raises(TrimError):
        pick_code(scaled(records, 0, DB3), rotators=rotators)


def test_listed_misses_file():
    assert MISSES.is_file(), "tests/cases/trim_listed_misses.txt is missing"
    listed = []
    for line in MISSES.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        case, separator, reason = line.partition(":")
        assert separator and reason.strip(), f"unparsed line {line!r}"
        listed.append(case.strip())
    tests = sorted(name for name, item in globals().items() if name.startswith("test_miss_") and inspect.isfunction(item))
    print(f"misses: {len(listed)} listed, {len(tests)} tests")
    assert sorted(listed) == tests
