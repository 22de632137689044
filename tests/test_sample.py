"""One mismatch sample across the runs of a trimmed bench"""

import os
import re
import subprocess
from pathlib import Path


from bilrot import sim

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def captured_decks(monkeypatch, tmp_path, check_output=""):
    """The texts that the trim and the phase sweep hand to ngspice; check_output is what each warm-start check prints."""
    texts = {}

    def fake_run(conditions, name, text, minutes=20):
        texts[name] = text
        if name.endswith("_warm_check"):
            return check_output
        if name.endswith("_warm"):
            # The warm start's operating point: two inner nodes of the core and a supply node
            nodes = re.search(r"^wrnodev (\S+)$", text, re.M)[1]
            Path(nodes).write_text(".ic v(vdd) = 1.62\n.ic v(xdut.xopen.sum_p) = 0.54\n.ic v(xdut.xopen.xframe.sign_b) = 1.62\n")
            return ""
        rows = [f"POINT ac {1 + index} 0.5" for index in range(text.count("ac lin 1"))]
        return "\n".join(rows + ["POINT leg 22500 0.01"])

    monkeypatch.setattr(sim, "run", fake_run)
    conditions = sim.Conditions("ss_cold", 1.62, -40, "3", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    sim.ac_response(conditions, "trim", [0, 8], sim.TRIM_MID, sim.TRIM_VDD, sim.TRIM_TEMP)
    sim.ac_response(conditions, "phase", list(range(32)), 11, conditions.vdd, probe_leg=True)
    return texts


WARM_NODESET = re.compile(r"^\.nodeset v\(xdut\.\S+\)=\S+$")


def netlist_part(text):
    """The circuit of a deck without the warm start's nodesets, which guide Newton and draw no sample."""
    lines = text.split(".control")[0].split("\n", 1)[1].splitlines()
    return "\n".join(line for line in lines if not WARM_NODESET.match(line))


def test_trim_and_sweep_share_one_netlist(monkeypatch, tmp_path):
    texts = captured_decks(monkeypatch, tmp_path)
    print("comparing the circuit parts of the trim and phase decks")
    assert netlist_part(texts["trim"]) == netlist_part(texts["phase"])
    assert netlist_part(texts["trim_warm"]) == netlist_part(texts["phase_warm"]) == netlist_part(texts["trim"])
    assert netlist_part(texts["trim_warm_check"]) == netlist_part(texts["trim"])
    assert "option temp=27" in texts["trim"] and "option temp" not in texts["phase"]


def test_warm_start_keeps_inner_nodes_between_the_rails(monkeypatch, tmp_path):
    texts = captured_decks(monkeypatch, tmp_path)
    print("reading the nodesets that the warm start added to the phase deck")
    added = [line for line in texts["phase"].split(".control")[0].splitlines() if WARM_NODESET.match(line)]
    assert added == [".nodeset v(xdut.xopen.sum_p)=0.54"]
    circuit = [text.split(".control")[0].split("\n", 1)[1] for text in (texts["phase_warm_check"], texts["phase"])]
    assert circuit[0] == circuit[1]


def test_warm_start_left_out_where_it_still_steps(monkeypatch, tmp_path):
    texts = captured_decks(monkeypatch, tmp_path, check_output="Note: Starting dynamic gmin stepping\n")
    print("a warm-start check that needed gmin stepping: the phase deck must carry no warm nodeset")
    assert not [line for line in texts["phase"].splitlines() if WARM_NODESET.match(line)]
    assert netlist_part(texts["phase"]) == netlist_part(texts["trim"])


def run_sample(folder, name, seed):
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* mismatch sample {seed}
.lib {LIBRARY} ss_mm
.option seed={seed}
.temp -40
xr1 a b 0 sky130_fd_pr__res_high_po w=1.41 l=20
xm1 b b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
v1 a 0 dc 1.62
.control
set num_threads=1
option temp=27
op
print v(b)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    found = re.search(r"v\(b\) = (\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout[-2000:]
    return float(found[1])


def test_same_seed_same_sample(tmp_path):
    print("running one mismatch sample twice and a second sample once")
    first, again, other = (run_sample(tmp_path, name, seed) for name, seed in (("a", 3), ("b", 3), ("c", 4)))
    print(f"seed 3: {first:.9f} V and {again:.9f} V, seed 4: {other:.9f} V")
    assert first == again
    assert abs(first - other) > 1e-6
