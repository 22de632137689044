# Finger merging tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def merged(case):
    lines, counts = merge_fingers.merge((CASES / f"{case}.spice").read_text(), case)
    return lines, counts


def devices(lines):
    return [line for line in lines if line.startswith("X")]


# Transistors
def test_swapped_fingers_merge():
    lines, counts = merged("merge_swapped")
    assert devices(lines) == ["X0 d g s b sky130_fd_pr__nfet_01v8 ad=5 pd=22 as=1 ps=4.5 w=8 l=2 nf=2"]
    assert lines[0] == ".subckt merge_swapped d g s b" and lines[-1] == ".ends merge_swapped"
    print(f"swapped fingers: {counts['mos_in']} transistors to {counts['mos_out']}")


def test_other_gate_length_or_model_stays_apart():
    lines, counts = merged("merge_gates")
    found = devices(lines)
    assert [line.split()[0] for line in found] == ["X0", "X1", "X2", "X3"]
    assert found[0].endswith("w=8 l=1 nf=2")
    assert all(line.endswith("w=4 l=1") or line.endswith("w=4 l=2") for line in found[1:])
    print(f"gates, lengths and models: {counts['mos_in']} transistors to {counts['mos_out']}")


def test_merging_twice_changes_nothing():
    once, _ = merged("merge_gates")
    twice, _ = merge_fingers.merge("\n".join(once), "merged once")
    assert twice == once
    print("a merged netlist merges to itself")


# Capacitors and resistors
def test_capacitors_sum_and_resistors_stay():
    lines, counts = merged("merge_caps")
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert [words[:3] for words in capacitors] == [["Cw0", "a", "b"], ["Cw2", "a", "c"]]
    assert float(capacitors[0][3]) == pytest.approx(3.5e-15)
    assert float(capacitors[1][3]) == pytest.approx(3e-15)
    assert [line for line in lines if line.startswith("R")] == ["Rw0 a c 100", "Rw1 a c 100"]
    print(f"capacitors: {counts['cap_in']} to {counts['cap_out']}, resistors kept")


# Refusals
@pytest.mark.parametrize("case, message", [("merge_unreadable", "cannot read the card"),
                                           ("merge_value", "cannot read the number")])
def test_unreadable_line_fails(case, message, tmp_path):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merged(case)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASES / f"{case}.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "out.spice").exists()
    print(f"{case}: refused with '{message}'")
