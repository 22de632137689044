# Control logic netlist tests

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import netlist_spice  # noqa: E402

BUILD = ROOT / "build" / "ctrl"

# Ports of rtl/bilrot_dual_ctrl.sv as the RTL declares them
DUAL_PORTS = [("clk", "input", 1), ("rst_n", "input", 1), ("load_a", "input", 1), ("phase_a", "input", 5),
              ("load_b", "input", 1), ("phase_b", "input", 5)]
DUAL_PORTS += [(f"{rotator}_{name}", "output", width) for rotator in "ab"
               for name, width in (("i_sign", 1), ("i_mag", 4), ("q_sign", 1), ("q_mag", 4))]

DUAL_SUBCKT = ("clk rst_n load_a phase_a_4 phase_a_3 phase_a_2 phase_a_1 phase_a_0 "
               "load_b phase_b_4 phase_b_3 phase_b_2 phase_b_1 phase_b_0 "
               "a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0 "
               "b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0 "
               "vdd vss").split()


def module(ports):
    """A Yosys JSON module with the ports in the order given, each bit its own net."""
    found, net = {}, 2
    for name, direction, width in ports:
        found[name] = {"direction": direction, "bits": list(range(net, net + width))}
        net += width
    return {"ports": found, "cells": {}, "netnames": {}}


# Port order
def test_dual_interface_matches_the_rtl_order():
    names = netlist_spice.port_nets(module(DUAL_PORTS), netlist_spice.INTERFACES["bilrot_dual_ctrl"])
    assert list(netlist_spice.INTERFACES["bilrot_dual_ctrl"]) + ["vdd", "vss"] == DUAL_SUBCKT
    assert names[2] == "clk" and names[5] == "phase_a_0" and names[9] == "phase_a_4"
    print(f"dual interface: {len(names)} port bits in the RTL's order")


def test_ports_out_of_order_fail():
    swapped = DUAL_PORTS[:3] + [DUAL_PORTS[4], DUAL_PORTS[3]] + DUAL_PORTS[5:]
    with pytest.raises(netlist_spice.NetlistError, match="port 4 is load_b"):
        netlist_spice.port_nets(module(swapped), netlist_spice.INTERFACES["bilrot_dual_ctrl"])
    with pytest.raises(netlist_spice.NetlistError, match="missing"):
        netlist_spice.port_nets(module(DUAL_PORTS[:-1]), netlist_spice.INTERFACES["bilrot_dual_ctrl"])
    print("port order: swapped buses and a missing port are refused")


# Built netlists
def subcircuit(name):
    path = BUILD / f"{name}.spice"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run make ctrl"
    text = path.read_text()
    header = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert header, f"{path.name} has no .subckt {name} line"
    return header[1].split(), re.findall(r"^X\S+ .* (sky130_fd_sc_hd__\w+)$", text, re.M)


def test_dual_netlist_ports_and_registers():
    ports, cells = subcircuit("bilrot_dual_ctrl")
    assert ports == DUAL_SUBCKT
    single_ports, single_cells = subcircuit("bilrot_ctrl")
    assert single_ports[:3] == ["clk", "rst_n", "load"] and len(single_ports) == 20

    # Two code registers of 5 bits and two weight registers of 10
    flops = [cell for cell in cells if cell.startswith("sky130_fd_sc_hd__df")]
    single_flops = [cell for cell in single_cells if cell.startswith("sky130_fd_sc_hd__df")]
    print(f"dual netlist: {len(cells)} cells, {len(flops)} flops; single {len(single_cells)} cells, "
          f"{len(single_flops)} flops")
    assert len(flops) == 2 * len(single_flops) == 30
