# Quadrature network bench tests

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bilrot import sim  # noqa: E402
from bilrot.benches import quad_alone  # noqa: E402


def rotated(i_phasors, offsets_deg, scale=0.9):
    """Q phasors that lead their I by 90 deg plus each offset."""
    return [scale * i * cmath.exp(1j * math.radians(90.0 + offset)) for i, offset in zip(i_phasors, offsets_deg)]


I_PHASORS = [complex(0.6, -0.4), complex(-0.2, -0.7), complex(0.05, 0.8), complex(-0.5, 0.1)]


def test_exact_quadrature_reads_zero():
    errors = quad_alone.quadrature_errors(I_PHASORS, rotated(I_PHASORS, [0, 0, 0, 0]))
    print(f"exact quadrature: {errors}")
    assert errors == pytest.approx([0, 0, 0, 0], abs=1e-9)


def test_known_offsets_are_read_with_their_sign():
    offsets = [0.3, -0.7, 1.5, -0.1]
    errors = quad_alone.quadrature_errors(I_PHASORS, rotated(I_PHASORS, offsets))
    print(f"offsets {offsets}: {errors}")
    assert errors == pytest.approx(offsets, abs=1e-9)


def test_q_lagging_reads_180():
    errors = quad_alone.quadrature_errors(I_PHASORS, rotated(I_PHASORS, [-180.0] * 4))
    print(f"Q lagging by 90 deg: {errors}")
    assert [abs(error) for error in errors] == pytest.approx([180.0] * 4, abs=1e-9)


def test_wrap_across_the_branch_cut():
    # I near 180 deg and Q near -90 deg: the raw difference is -270 deg
    i = [cmath.rect(1.0, math.radians(179.0))]
    q = [cmath.rect(0.8, math.radians(-90.5))]
    errors = quad_alone.quadrature_errors(i, q)
    print(f"across the cut: {errors}")
    assert errors == pytest.approx([0.5], abs=1e-9)


def test_worst_is_found_in_either_order():
    offsets = [0.2, -0.9, 0.4, 0.6]
    q = rotated(I_PHASORS, offsets)
    index, value = quad_alone.quadrature_error(I_PHASORS, q)
    assert (index, value) == (1, pytest.approx(0.9, abs=1e-9))
    index, value = quad_alone.quadrature_error(I_PHASORS[::-1], q[::-1])
    print(f"worst {value:.3f} deg at {index} reversed")
    assert (index, value) == (2, pytest.approx(0.9, abs=1e-9))


@pytest.mark.parametrize("i_phasors, q_phasors", [
    (None, [1j]),
    ([1.0], None),
    ([], []),
    ([1.0, 1.0], [1j]),
    ([complex("nan")], [1j]),
    ([1.0], [complex(math.inf, 0)]),
    ([0.0], [1j]),
    ([1.0], [0.0]),
    (["1.0"], [1j]),
])
def test_missing_or_garbled_phasors_fail(i_phasors, q_phasors):
    with pytest.raises((ValueError, TypeError)):
        quad_alone.quadrature_errors(i_phasors, q_phasors)


def test_dac_leg_is_read_from_the_dac():
    model, width, length, count = quad_alone.dac_leg(sim.DAC_SCHEMATIC.read_text())
    print(f"DAC leg {model} {width} x {length} um, {count} on in_p")
    assert model == "sky130_fd_pr__res_high_po"
    assert count == 15
    assert width > 0 and length > 0


def test_dac_without_legs_fails():
    with pytest.raises(sim.SimulationError):
        quad_alone.dac_leg("XR1 a b vss sky130_fd_pr__res_high_po w=1.41 l=10\n")


def test_bench_loads_every_output_with_both_dacs():
    lines = quad_alone.circuit(1.8, ("sky130_fd_pr__res_high_po", 1.41, 96.49, 15))
    for node in ("i_p", "i_n", "q_p", "q_n"):
        legs = [line for line in lines if line.startswith(f"xleg_{node}_")]
        assert len(legs) == 30
        assert all(line.split()[2] == "vcm" for line in legs)
    assert "vcm vcm 0 dc 0.6" in lines
    assert "rsrcp src_p in_p 500" in lines and "rsrcn src_n in_n 500" in lines
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert len(nodesets) == 1 and nodesets[0].count("=0") == 8
