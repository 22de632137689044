"""Bench inputs that must follow the design"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bilrot import dual, weights

ROOT = Path(__file__).resolve().parent.parent


def check_step_bits(deck, step, prefixes):
    """The alterparam bits of a deck's step block against the table entry of that code, for each rotator."""
    block = (ROOT / deck).read_text().split(f"if $step = {step}")[1].split("end")[0]
    bits = dict(re.findall(r"alterparam (\w+)=(\d)", block))
    i_sign, i_mag, q_sign, q_mag = weights.encode(step)
    print(f"{deck}: code {step} is i_mag {i_mag}, q_mag {q_mag}")
    assert i_sign == 0 and q_sign == 0
    for prefix in prefixes:
        for bit in range(4):
            assert int(bits[f"{prefix}im{bit}"]) == (i_mag >> bit) & 1
            assert int(bits[f"{prefix}qm{bit}"]) == (q_mag >> bit) & 1


def test_stability_mixed_code_follows_table():
    check_step_bits("benches/stability.sp", 4, [""])


def test_vcm_loop_of_two_rotators_steps_both_to_code_8():
    check_step_bits("benches/dual_vcm_loop.sp", 8, ["a", "b"])


def test_dual_loop_codes_follow_table():
    text = (ROOT / "benches/dual_codes.ctl").read_text()
    for step in (0, 8, 4):
        block = text.split(f"if $step = {step}")[1].split("end")[0]
        bits = [int(bit) for bit in re.search(r"set dual_bits = \(([ 01]+)\)", block)[1].split()]
        i_sign, i_mag, q_sign, q_mag = weights.encode(step)
        print(f"dual_codes.ctl: code {step} is i_mag {i_mag}, q_mag {q_mag}")
        assert i_sign == 0 and q_sign == 0
        assert bits == [(i_mag >> bit) & 1 for bit in (3, 2, 1, 0)] + [(q_mag >> bit) & 1 for bit in (3, 2, 1, 0)]


def test_worse_of_held_takes_each_figure_apart():
    # The worse is taken figure by figure, in either order of the held codes
    assert dual.worse_of_held({0: (0.8, 0.7, 3.0), 8: (1.2, 0.8, 2.1)}) == (1.2, 0.8, 3.0)
    assert dual.worse_of_held({8: (1.2, 0.8, 2.1), 0: (0.8, 0.7, 3.0)}) == (1.2, 0.8, 3.0)
    with pytest.raises(ValueError):
        dual.worse_of_held({})


def test_main_benches_list_every_logic_cell():
    for top, config in (("bilrot_ctrl", "bilrot"), ("bilrot_dual_ctrl", "bilrot_dual")):
        netlist = ROOT / f"build/ctrl/{top}.spice"
        assert netlist.is_file(), f"build/ctrl/{top}.spice is missing: run make ctrl"
        used = set(re.findall(r"sky130_fd_sc_hd__\w+", netlist.read_text()))
        print(f"{top} uses {len(used)} kit cells")
        benches = tomllib.loads((ROOT / f"signoff/{config}.toml").read_text())["bench"]
        mains = [bench for bench in benches if bench["name"].startswith("main")]
        assert mains, f"signoff/{config}.toml has no main bench"
        for bench in mains:
            assert used <= set(bench["cell"]), f"{bench['name']} lacks {sorted(used - set(bench['cell']))}"


def test_dac_netlist_is_fresh(tmp_path):
    fresh = tmp_path / "bilrot_dac.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_dac.py"), "--output", str(fresh)], check=True)
    print("comparing spice/bilrot_dac.spice with a fresh one")
    assert fresh.read_text() == (ROOT / "spice/bilrot_dac.spice").read_text()
