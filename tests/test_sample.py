"""One mismatch sample across the runs of a trimmed bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bilrot import sim

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


WARM_NODES = """.ic v(vdd) = 1.62
.ic v(i_mag_3) = 1.62
.ic v(in_p) = 0.54
.ic v(xdut.xopen.xrot.sum_p) = 0.54
.ic v(xdut.xopen.xrot.xdaci.sign_b) = 1.62
.ic v(xdut.xopen.xrot.xdacq.pos3_mid) = 0.41
.ic v(xdut.xopen.xrot.xdacq.neg_0) = 0
.ic v(xdut.xopen.xquad.off_2) = 1.62
.ic v(xdut.xopen.xquad.hp_n2) = 0
.ic v(xdut.xopen.xquad.lp_n2) = 0
.ic v(xdut.xopen.xrot.xota.x2.x0.rb) = 0
.ic v(xdut.xopen.xrot.xota.tail) = 1.0
"""
STEPPED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
SWEEP_POINT = re.compile(r"^let ptsweep0 = (\S+)\nlet ptsweep1 = (\S+)$", re.M)


def captured_decks(monkeypatch, tmp_path, check_output="", code_check_output=""):
    """The texts that the trim and the phase sweep hand to ngspice.

    check_output is what each warm-start check prints, code_check_output what each check with the decode nodesets prints.
    """
    texts = {}

    def fake_run(conditions, name, text, minutes=20):
        texts[name] = text
        if name.endswith("_warm_check"):
            return check_output
        if name.endswith("_code_check"):
            return code_check_output
        if name.endswith("_warm"):
            # The warm start's operating point: held, free and code-set nodes, inside and outside the core
            nodes = re.search(r"^wrnodev (\S+)$", text, re.M)[1]
            Path(nodes).write_text(WARM_NODES)
            return ""
        rows = [f"POINT sweep {trim_code} {code} {1 + int(code)} 0.5" for trim_code, code in SWEEP_POINT.findall(text)]
        return "\n".join(rows + ["POINT leg 22500 0.01"])

    monkeypatch.setattr(sim, "run", fake_run)
    conditions = sim.Conditions("ss_cold", 1.62, -40, "3", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    trim = sim.ac_response(conditions, "trim", [0, 8], sim.TRIM_MID, sim.TRIM_VDD, sim.TRIM_TEMP)
    assert trim == [1 + 0.5j, 9 + 0.5j]
    sim.ac_response(conditions, "phase", list(range(32)), 11, conditions.vdd, probe_leg=True)
    return texts


WARM_NODESET = re.compile(r"^\.nodeset v\([^)\s]+\)=\S+$")
CODE_PARAMETERS = re.compile(r"^\.param code_")


def netlist_part(text):
    """The circuit of a deck without the warm start's nodesets and their parameters, which guide Newton and draw no sample."""
    lines = text.split(".control")[0].split("\n", 1)[1].splitlines()
    return "\n".join(line for line in lines if not WARM_NODESET.match(line) and not CODE_PARAMETERS.match(line))


def test_trim_and_sweep_share_one_netlist(monkeypatch, tmp_path):
    texts = captured_decks(monkeypatch, tmp_path)
    print("comparing the circuit parts of the trim and phase decks")
    assert netlist_part(texts["trim"]) == netlist_part(texts["phase"])
    assert netlist_part(texts["trim_warm"]) == netlist_part(texts["phase_warm"]) == netlist_part(texts["trim"])
    assert netlist_part(texts["trim_warm_check"]) == netlist_part(texts["trim"])
    assert "option temp=27" in texts["trim"] and "option temp" not in texts["phase"]


def test_warm_start_leaves_out_held_code_set_and_passive_nodes(monkeypatch, tmp_path):
    texts = captured_decks(monkeypatch, tmp_path)
    print("reading the nodesets that the warm start added to the phase deck")
    added = [line for line in texts["phase"].split(".control")[0].splitlines() if WARM_NODESET.match(line)]
    assert added == [".nodeset v(in_p)=0.54", ".nodeset v(xdut.xopen.xrot.sum_p)=0.54",
                     ".nodeset v(xdut.xopen.xquad.lp_n2)=0", ".nodeset v(xdut.xopen.xrot.xota.tail)=1"]
    circuit = [text.split(".control")[0].split("\n", 1)[1] for text in (texts["phase_warm_check"], texts["phase"])]
    assert circuit[0] == circuit[1]


def test_plain_sweep_needs_no_reset(monkeypatch, tmp_path):
    texts = captured_decks(monkeypatch, tmp_path)
    print("a warm start that converged directly: one alter sweep, no decode nodeset and no reset")
    control = texts["phase"].split(".control")[1].splitlines()
    assert "reset" not in control and not any(line.startswith("alterparam") for line in control)
    assert "code_i_sign" not in texts["phase"] and "phase_code_check" not in texts
    assert sum(line.startswith("ac lin 1") for line in control) == 32


def test_decode_nodesets_follow_each_code(monkeypatch, tmp_path):
    texts = captured_decks(monkeypatch, tmp_path, check_output=STEPPED)
    print("a warm-start check that stepped and a decode check that converged: one reset per code")
    control = texts["phase"].split(".control")[1].splitlines()
    assert control.count("reset") == 31
    assert netlist_part(texts["phase"]) == netlist_part(texts["trim"])
    assert ".nodeset v(xdut.xopen.xrot.xdaci.off_3)={1.62*(1-code_i_mag_3)}" in texts["phase"]
    # Code 9 has I sign 1, I magnitude 3 and Q magnitude 15
    block = control[control.index("alterparam code_i_sign=1"):]
    block = block[:block.index("reset") + 1]
    assert {"alterparam code_i_mag_0=1", "alterparam code_i_mag_2=0", "alterparam code_q_mag_3=1"} <= set(block)
    assert control.index("alterparam code_i_sign=1") < control.index("alter vi_sign dc=1.62")
    # After each reset the supply, trim and pins are set again before the analysis
    after = control[control.index("reset") + 1:]
    assert after[0] == "alter vsup dc=1.62" and after.index("alter vtrim_0 dc=1.62") < after.index("ac lin 1 2e+06 2e+06")


def test_warm_start_left_out_where_it_still_steps(monkeypatch, tmp_path):
    texts = captured_decks(monkeypatch, tmp_path, check_output=STEPPED, code_check_output=STEPPED)
    print("both checks needed gmin stepping: the phase deck must carry no warm nodeset and no reset")
    assert not [line for line in texts["phase"].splitlines() if WARM_NODESET.match(line)]
    assert netlist_part(texts["phase"]) == netlist_part(texts["trim"])
    assert "reset" not in texts["phase"].split(".control")[1].splitlines()


def evaluate_nodesets(code, vdd):
    """The decode nodesets of one code as {node: volts}, with the parameters of that code."""
    lines = sim.decode_nodesets(code, vdd)
    values = {name: int(value) for name, value in re.findall(r"(\w+)=(\d)", lines[0])}
    found = {}
    for line in lines[1:]:
        node, expression = re.fullmatch(r"\.nodeset v\((\S+)\)=\{(.+)\}", line).groups()
        found[node.rsplit(".", 2)[-2][-1] + "." + node.rsplit(".", 1)[-1]] = eval(expression, {}, values)
    return found


def test_decode_nodesets_are_the_decoder_logic():
    print("decode nodesets of codes 9 and 2 against the DAC's logic")
    # Code 9: I sign 1, magnitude 3; Q sign 0, magnitude 15
    levels = evaluate_nodesets(9, 1.8)
    assert len(levels) == 26
    assert levels["i.sign_b"] == 0 and levels["q.sign_b"] == 1.8
    assert (levels["i.off_0"], levels["i.pos_0"], levels["i.neg_0"]) == (0, 0, 1.8)
    assert (levels["i.off_3"], levels["i.pos_3"], levels["i.neg_3"]) == (1.8, 0, 0)
    assert (levels["q.off_2"], levels["q.pos_2"], levels["q.neg_2"]) == (0, 1.8, 0)
    # Code 2: I sign 0, magnitude 14
    levels = evaluate_nodesets(2, 1.8)
    assert (levels["i.off_0"], levels["i.pos_0"], levels["i.neg_0"]) == (1.8, 0, 0)
    assert (levels["i.off_1"], levels["i.pos_1"], levels["i.neg_1"]) == (0, 1.8, 0)


def test_block_responses_follow_codes_and_trims():
    print("sweep points echoed code by code come back trim by trim, and a missing one fails")
    output = "\n".join(f"POINT sweep {trim_code} {code} {code} {trim_code}" for code in (3, 1) for trim_code in (5, 6))
    found = sim.block_responses(output, [3, 1], [6, 5])
    assert found == {6: [3 + 6j, 1 + 6j], 5: [3 + 5j, 1 + 5j]}
    with pytest.raises(sim.SimulationError):
        sim.block_responses(output.replace("POINT sweep 6 1", "POINT sweep 6 2"), [3, 1], [6, 5])


def test_warm_start_needs_a_core_node(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "WARM_NODES", ".ic v(vdd) = 1.62\n.ic v(in_p) = 0.54\n")
    print("a warm start that wrote no node of the core must fail")
    with pytest.raises(sim.SimulationError, match="no inner node"):
        captured_decks(monkeypatch, tmp_path)


def test_stepped_points_counts_each_operating_point_once():
    print("counting stepped operating points in ngspice notes")
    direct = "No. of Data Rows : 1\n"
    gmin = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    source = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Transient op started\n")
    assert sim.stepped_points(direct) == 0
    assert sim.stepped_points(direct + gmin) == 1
    assert sim.stepped_points(source) == 1
    assert sim.stepped_points(gmin + direct + source + gmin) == 3


def test_run_reports_stepping(monkeypatch, tmp_path, capsys):
    notes = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 2

    def fake_ngspice(command, **options):
        return subprocess.CompletedProcess(command, 0, "No. of Data Rows : 1\n", notes)

    monkeypatch.setattr(sim.subprocess, "run", fake_ngspice)
    conditions = sim.Conditions("ff_cold", 1.98, -40, "", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    print("a run whose two operating points stepped must say so")
    sim.run(conditions, "phase", "* deck\n")
    assert "phase: 2 operating points needed gmin or source stepping" in capsys.readouterr().out


def run_sample(folder, name, seed, resets=0):
    """v(b) of one mismatch sample, after each of resets further alterparam and reset as well."""
    again = "".join(f"alterparam code_i_sign={index % 2}\nreset\noption temp=27\nop\nprint v(b)\n" for index in range(resets))
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* mismatch sample {seed}
.lib {LIBRARY} ss_mm
.option seed={seed}
.temp -40
.param code_i_sign=0
xr1 a b 0 sky130_fd_pr__res_high_po w=1.41 l=20
xm1 b b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
v1 a 0 dc 1.62
.nodeset v(b)={{0.5+0.1*code_i_sign}}
.control
set num_threads=1
option temp=27
op
print v(b)
{again}.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    found = [float(value) for value in re.findall(r"v\(b\) = (\S+)", done.stdout)]
    assert done.returncode == 0 and len(found) == resets + 1, done.stdout[-2000:]
    return found


def test_same_seed_same_sample(tmp_path):
    print("running one mismatch sample twice and a second sample once")
    (first,), (again,), (other,) = (run_sample(tmp_path, name, seed) for name, seed in (("a", 3), ("b", 3), ("c", 4)))
    print(f"seed 3: {first:.9f} V and {again:.9f} V, seed 4: {other:.9f} V")
    assert first == again
    assert abs(first - other) > 1e-6


def test_reset_keeps_the_sample(tmp_path):
    print("one mismatch sample before and after two resets that move a nodeset parameter")
    found = run_sample(tmp_path, "reset", 3, resets=2)
    (other,) = run_sample(tmp_path, "other", 4)
    print(f"seed 3: {', '.join(f'{value:.9f}' for value in found)} V, seed 4: {other:.9f} V")
    assert found[0] == found[1] == found[2]
    assert abs(found[0] - other) > 1e-6
