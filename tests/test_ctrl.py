# Phase control logic tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bilrot.weights import CODES, encode  # noqa: E402

TESTBENCH = ROOT / "tests" / "cases" / "bilrot_ctrl_tb.sv"


def write_table(path):
    lines = []
    for k in range(CODES):
        i_sign, i_mag, q_sign, q_mag = encode(k)
        lines.append(f"{(i_sign << 9) | (i_mag << 5) | (q_sign << 4) | q_mag:03x}")
    path.write_text("\n".join(lines) + "\n")


def simulate(vvp, image, table):
    run = subprocess.run([vvp, "-n", str(image), f"+table={table}"], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    return run


def verdict(text):
    found = re.findall(r"^failures (\d+) unknown_outputs (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, "no verdict line in the testbench output"
    return tuple(int(n) for n in found[0])


def test_ctrl_in_icarus(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on PATH"
    assert TESTBENCH.is_file(), f"{TESTBENCH} is missing"

    # Compile against the committed weight header
    table = tmp_path / "weights.hex"
    write_table(table)
    image = tmp_path / "bilrot_ctrl_tb.vvp"
    compiled = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"), "-I", str(TESTBENCH.parent), "-o", str(image),
         str(ROOT / "rtl" / "bilrot_ctrl.sv"), str(TESTBENCH)],
        capture_output=True, text=True,
    )
    print(compiled.stdout + compiled.stderr)
    assert compiled.returncode == 0, "iverilog failed"

    # Run and read the verdict
    run = simulate(vvp, image, table)
    failures, unknown = verdict(run.stdout)
    codes = {int(n) for n in re.findall(r"^code\s+(\d+): outputs [01]{10}$", run.stdout, re.MULTILINE)}
    reset = re.search(r"^reset: outputs ([01]{10})$", run.stdout, re.MULTILINE)

    assert codes == set(range(CODES)), f"codes not reached: {sorted(set(range(CODES)) - codes)}"
    assert reset and reset.group(1) == f"{int(table.read_text().split()[0], 16):010b}"
    assert failures == 0
    assert unknown == 0
    print(f"ctrl: 32 codes checked, reset gives code 0, failures {failures}, unknown outputs {unknown}")

    # Check the testbench notices one wrong table entry
    wrong = tmp_path / "wrong.hex"
    entries = table.read_text().split()
    entries[5] = f"{int(entries[5], 16) ^ 0x001:03x}"
    wrong.write_text("\n".join(entries) + "\n")
    failures, unknown = verdict(simulate(vvp, image, wrong).stdout)
    print(f"ctrl: a wrong entry for code 5 gives failures {failures}")
    assert failures >= 1
