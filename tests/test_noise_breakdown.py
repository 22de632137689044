"""Noise breakdown rows from a written noise plot"""

import math

import pytest

from bilrot import sim
from bilrot.benches import noise_breakdown

ROOT = noise_breakdown.sim.ROOT
ROTATORS = {"a": "xa", "b": "xb"}

# Extracted amplifier devices as the netlist names them, fingers renumbered
AMPLIFIER = """
.subckt bilrot_ota inp inn outp outn vcm cm_sense cm_gate ib1 ib2 ibc vdd vss
X9 s1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=6.25 pd=25.5 as=6.25 ps=25.5 w=25 l=0.35
X33 sp nfix s1p vss sky130_fd_pr__nfet_01v8 ad=1 pd=4.5 as=1 ps=4.5 w=4 l=2
X39 vss s1p outp vss sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=6.5 as=1.5 ps=6.5 w=6 l=0.5
X62 s1p zp vss sky130_fd_pr__res_high_po_1p41 l=10.5
X236 sp vss vss sky130_fd_pr__res_high_po_1p41 l=10.5
.ends bilrot_ota
"""

# Extracted DAC legs: a signal leg from the network and a dummy leg from vcm
DAC = """
.subckt bilrot_dac in_p in_n sum_p sum_n vcm sign mag_3 mag_2 mag_1 mag_0 vdd vss
X1 sum_n pos_3 net_98_81_103_9 vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=6.5 as=3 ps=13 w=6 l=0.15
X2 net_53_02_103_9 vcm vss sky130_fd_pr__res_high_po_1p41 l=96.49
X13 net_127_73_103_9 in_n vss sky130_fd_pr__res_high_po_1p41 l=96.49
.ends bilrot_dac
"""


def cells():
    return {"bilrot_dac": noise_breakdown.subckt_devices(DAC, "bilrot_dac"),
            "bilrot_ota": noise_breakdown.subckt_devices(AMPLIFIER, "bilrot_ota")}


def test_amplifier_devices_by_their_nets():
    devices = noise_breakdown.subckt_devices(AMPLIFIER, "bilrot_ota")
    kinds = {name: noise_breakdown.amplifier_kind(*device) for name, device in devices.items()}
    print(kinds)
    assert kinds == {"x9": "input pair", "x33": "loads", "x39": "other devices", "x62": "other devices",
                     "x236": "loads"}


def test_rows_of_a_written_plot():
    vectors = noise_breakdown.read_raw((ROOT / "tests/cases/noise_breakdown_ascii.txt").read_text())
    power, flicker = noise_breakdown.breakdown(vectors, cells(), ROTATORS, "a")
    rows = {row: round(math.sqrt(value) * 1e9, 6) for row, value in power.items()}
    print(rows)
    assert rows == {("own amplifier", "input pair"): 50.0, ("own amplifier", "loads"): 22.36068,
                    ("own I DAC", "signal legs"): 30.0, ("own I DAC", "dummy legs"): 20.0, ("own I DAC", "switches and decode"): 10.0,
                    ("other rotator", "DAC legs"): 20.0, ("own Rf", "legs"): 10.0,
                    ("network", "resistors"): 20.0, ("source", "resistors"): 10.0}
    assert flicker[("own amplifier", "input pair")] == pytest.approx(9e-16)
    assert math.sqrt(sum(power.values())) == pytest.approx(vectors["onoise_spectrum"])


def test_an_unknown_device_fails():
    vectors = {"onoise.m.xdut.xopen.xnew.x1.msky130_fd_pr__nfet_01v8.id": 1e-9}
    with pytest.raises(sim.SimulationError, match="fit no row"):
        noise_breakdown.breakdown(vectors, cells(), ROTATORS, "a")
