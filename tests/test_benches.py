"""Bench inputs that must follow the design"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

from bilrot import weights

ROOT = Path(__file__).resolve().parent.parent


def test_stability_mixed_code_follows_table():
    text = (ROOT / "benches/stability.sp").read_text()
    block = text.split("if $step = 4")[1].split("end")[0]
    bits = dict(re.findall(r"alterparam (\w+)=(\d)", block))
    i_sign, i_mag, q_sign, q_mag = weights.encode(4)
    print(f"code 4 is i_mag {i_mag}, q_mag {q_mag}")
    assert i_sign == 0 and q_sign == 0
    for bit in range(4):
        assert int(bits[f"im{bit}"]) == (i_mag >> bit) & 1
        assert int(bits[f"qm{bit}"]) == (q_mag >> bit) & 1


def test_main_benches_list_every_logic_cell():
    netlist = ROOT / "build/ctrl/bilrot_ctrl.spice"
    assert netlist.is_file(), "build/ctrl/bilrot_ctrl.spice is missing: run make ctrl"
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", netlist.read_text()))
    print(f"the control netlist uses {len(used)} kit cells")
    config = tomllib.loads((ROOT / "signoff/bilrot.toml").read_text())
    for bench in config["bench"]:
        if bench["name"].startswith("main"):
            assert used <= set(bench["cell"]), f"{bench['name']} lacks {sorted(used - set(bench['cell']))}"


def test_dac_netlist_is_fresh(tmp_path):
    fresh = tmp_path / "bilrot_dac.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_dac.py"), "--output", str(fresh)], check=True)
    print("comparing spice/bilrot_dac.spice with a fresh one")
    assert fresh.read_text() == (ROOT / "spice/bilrot_dac.spice").read_text()
