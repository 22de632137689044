# Control logic bench tests

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bilrot import sim  # noqa: E402
from bilrot.benches import logic  # noqa: E402

F = sim.FREQ
NS = 1e-9

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! clk $end
$var wire 1 " load $end
$var wire 1 # d_i_sign $end
$var wire 1 $ d_q_sign $end
$enddefinitions $end
$dumpvars
0!
0"
0#
x$
$end
#10000
1!
#15000
0!
#20000
1"
#30000
1!
#31000
1$
#35000
0!
#40000
0"
#50000
1!
#51000
1#
0$
"""


def uneven_time(stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-9, 0.9e-9, int(stop / 0.2e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# Phase reading
def test_phase_reading_known():
    time = uneven_time(2e-6)
    source = 0.05 * np.cos(2 * np.pi * F * time)
    for phase in (33.75, -101.25, 168.75):
        output = 0.7 * np.cos(2 * np.pi * F * time + math.radians(phase))
        found = logic.phase_deg(time, output, source, 0.5e-6)
        print(f"phase reading: {phase:+.2f} deg set, {found:+.4f} deg read")
        assert found == pytest.approx(phase, abs=0.01)


def test_phase_reading_refuses_bad_input():
    time = uneven_time(2e-6)
    source = np.cos(2 * np.pi * F * time)
    with pytest.raises(ValueError):
        logic.phase_deg(time, None, source, 0.5e-6)
    with pytest.raises(ValueError):
        logic.phase_deg(time, source[:-5], source, 0.5e-6)
    with pytest.raises(ValueError):
        logic.phase_deg(time, source, source, 1.5e-6)
    garbled = source.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        logic.phase_deg(time, garbled, source, 0.5e-6)
    print("phase reading: missing, short, out-of-window and non-finite inputs refused")


# Weight table
def test_table_words_and_angles():
    assert logic.table_word(0) == 0b0_1111_0_0000
    assert logic.table_word(9) == 0b1_0011_0_1111
    assert logic.table_word(28) == 0b0_1011_1_1011
    assert logic.table_angle(9) == pytest.approx(math.degrees(math.atan2(15, -3)))
    assert logic.table_error(2) == pytest.approx(math.degrees(math.atan2(6, 14)) - 22.5)
    assert logic.table_error(5) == pytest.approx(math.degrees(math.atan2(13, 9)) - 56.25)
    assert logic.table_error(0) == 0.0
    print(f"table: code 2 is {logic.table_error(2):+.4f} deg off, code 5 {logic.table_error(5):+.4f} deg")


# VCD reader
def test_vcd_known():
    traces = logic.parse_vcd(VCD)
    assert [time for time, _ in traces["clk"]] == pytest.approx([0.0, 10 * NS, 15 * NS, 30 * NS, 35 * NS, 50 * NS])
    assert [value for _, value in traces["clk"]] == ["0", "1", "0", "1", "0", "1"]
    assert logic.value_at(traces["load"], 30 * NS) == "1"
    assert logic.value_at(traces["load"], 40 * NS) == "0"
    assert logic.value_at(traces["d_q_sign"], 5 * NS) == "x"
    assert logic.word_at(traces, ["d_i_sign", "d_q_sign"], 5 * NS) is None
    assert logic.word_at(traces, ["d_i_sign", "d_q_sign"], 45 * NS) == 0b01
    assert logic.word_at(traces, ["d_i_sign", "d_q_sign"], 60 * NS) == 0b10
    assert logic.rising_edges(traces["clk"], 0, 100 * NS) == pytest.approx([10 * NS, 30 * NS, 50 * NS])
    assert logic.rising_edges(traces["clk"], 20 * NS, 45 * NS) == pytest.approx([30 * NS])
    found = logic.moves(traces, ["d_i_sign", "d_q_sign"], 0, 100 * NS)
    assert [time for time, *_ in found] == pytest.approx([31 * NS, 51 * NS, 51 * NS])
    assert [change for _, *change in found] == [["d_q_sign", "1"], ["d_i_sign", "1"], ["d_q_sign", "0"]]
    print("VCD: times in seconds, unknown bits, words MSB first, rising edges and moves read")


@pytest.mark.parametrize("garble", [
    ("$timescale 1 ps $end", ""),
    ("$enddefinitions $end", ""),
    ("#31000", "#31x00"),
    ("#50000", "#29000"),
    ("1$", "1%"),
    ("0#", "q#"),
    ("0\"\n", ""),
])
def test_vcd_garbled_fails(garble):
    old, new = garble
    assert old in VCD
    with pytest.raises(logic.BenchError):
        logic.parse_vcd(VCD.replace(old, new, 1))
    print(f"VCD: '{old.strip()}' garbled is refused")


# One-edge check
def test_stray_moves():
    edges = [10 * NS, 30 * NS, 50 * NS, 70 * NS]
    clean = [(51 * NS, "d_i_sign", "1"), (51 * NS, "d_q_mag_0", "0")]
    assert logic.stray_moves(clean, edges, 50 * NS) == []

    # A bit on the load edge, one a clock pulse late and one before any edge
    found = logic.stray_moves(clean + [(31 * NS, "d_i_mag_3", "1"), (58 * NS, "d_q_sign", "1"),
                                       (5 * NS, "d_q_mag_1", "x")], edges, 50 * NS)
    reasons = {name: why for _, name, _, why in found}
    assert reasons == {"d_i_mag_3": "on the clock edge at 30.0 ns", "d_q_sign": "off any clock edge",
                       "d_q_mag_1": "off any clock edge"}

    # The idle edge after the weight edge
    found = logic.stray_moves([(71 * NS, "d_i_sign", "0")], edges, 50 * NS)
    assert [why for *_, why in found] == ["on the clock edge at 70.0 ns"]
    print("one edge: moves on the load edge, on the idle edge, late and before any edge are caught")


# Stimulus
def test_stimulus_loads_each_code_once():
    codes = [0, 5, 31]
    rows = [line.split() for line in logic.stimulus(codes).splitlines() if not line.startswith("*")]
    times = [float(row[0]) for row in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    levels = [{pin: word[0] for pin, word in zip(logic.CONTROL_PINS, row[1:])} for row in rows]
    for index, code in enumerate(codes):
        begin = logic.START + index * logic.SEGMENT
        edges = [(time, level) for (time, level), before in zip(zip(times[1:], levels[1:]), levels)
                 if begin <= time < begin + logic.SEGMENT and level["clk"] == "1" and before["clk"] == "0"]
        assert len(edges) == logic.EDGES_PER_SEGMENT
        loading = [level for _, level in edges if level["load"] == "1"]
        assert len(loading) == 1
        phase = int("".join(loading[0][f"phase_{bit}"] for bit in range(4, -1, -1)), 2)
        assert phase == code
        assert edges[-1][0] < begin + logic.MEASURE_START
    assert levels[0]["rst_n"] == "0" and levels[-1]["rst_n"] == "1"
    print("stimulus: four clock edges per code, one with load high and the code on the phase pins")


# Checker on made-up waveforms
def made_up_run(codes, phase_offset=None, early_bit=None):
    """Traces and columns of a correct logic around an ideal model, with an optional fault."""
    traces = {name: [(0.0, "0")] for name in logic.CONTROL_PINS + logic.CODE_BITS + logic.WEIGHT_BITS}
    traces["rst_n"].append((logic.RESET_RELEASE, "1"))

    def change(name, time, value):
        if traces[name][-1][1] != value:
            traces[name].append((time, value))

    def set_word(names, time, word):
        for bit, name in enumerate(names):
            change(name, time, str((word >> (len(names) - 1 - bit)) & 1))

    set_word(logic.WEIGHT_BITS, 1 * NS, logic.table_word(0))
    for index, code in enumerate(codes):
        begin = logic.START + index * logic.SEGMENT
        for edge in (logic.PRE_EDGE, logic.LOAD_EDGE, logic.WEIGHT_EDGE, logic.IDLE_EDGE):
            change("clk", begin + edge, "1")
            change("clk", begin + edge + logic.CLOCK_HIGH, "0")
        change("load", begin + logic.LOAD_RISE, "1")
        change("load", begin + logic.LOAD_FALL, "0")
        set_word(logic.CODE_BITS, begin + logic.LOAD_EDGE + NS, code)
        set_word(logic.WEIGHT_BITS, begin + logic.WEIGHT_EDGE + NS, logic.table_word(code))
        if early_bit is not None and code == early_bit:
            # Move one bit on the load edge, ahead of the rest
            name = logic.WEIGHT_BITS[-1]
            value = traces[name].pop()
            traces[name].append((begin + logic.LOAD_EDGE + NS, value[1]))

    stop = logic.START + len(codes) * logic.SEGMENT
    time = np.arange(0.0, stop, 0.5 * NS)
    source = 0.05 * np.cos(2 * np.pi * F * time)
    output = np.zeros_like(time)
    columns = {"time": time, "source": source, "output": output}
    for pin in sim.CODE_PINS:
        columns[f"v({pin})"] = np.zeros_like(time)
    for index, code in enumerate(codes):
        inside = time >= logic.START + index * logic.SEGMENT
        phase = logic.table_angle(code) + (phase_offset.get(code, 0.0) if phase_offset else 0.0)
        output[inside] = 0.7 * np.cos(2 * np.pi * F * time[inside] + math.radians(phase))
        for pin, level in sim.code_levels(code, logic.VDD).items():
            columns[f"v({pin})"][inside] = level
    return traces, columns


def test_checker_passes_a_correct_run():
    codes = [0, 3, 9]
    traces, columns = made_up_run(codes)
    failures, phases = logic.check_logic(codes, traces, columns, 0.1)
    assert failures == 0
    assert phases[1] == pytest.approx(logic.table_angle(3), abs=0.01)
    assert phases[2] == pytest.approx(logic.table_angle(9), abs=0.01)


def test_checker_counts_faults():
    codes = [0, 3, 9]

    # A phase 0.5 deg beyond the tolerance, in either direction
    for offset in (0.6, -0.6):
        traces, columns = made_up_run(codes, phase_offset={9: offset})
        assert logic.check_logic(codes, traces, columns, 0.1)[0] == 1

    # One weight bit a clock edge early
    traces, columns = made_up_run(codes, early_bit=3)
    assert logic.check_logic(codes, traces, columns, 0.1)[0] == 1

    # A register that never loads code 9
    traces, columns = made_up_run(codes)
    for name in logic.CODE_BITS:
        traces[name] = [entry for entry in traces[name] if entry[0] < logic.START + 2 * logic.SEGMENT]
    assert logic.check_logic(codes, traces, columns, 0.1)[0] == 1

    # A model pin left low
    traces, columns = made_up_run(codes)
    columns["v(i_mag_3)"][:] = 0.0
    assert logic.check_logic(codes, traces, columns, 0.1)[0] == 2
    print("checker: a phase off either way, an early bit, a stuck register and a low pin are each counted")


def test_checker_refuses_a_run_without_the_stimulus():
    codes = [0, 3]
    traces, columns = made_up_run(codes)
    traces["load"] = [(0.0, "0")]
    with pytest.raises(logic.BenchError):
        logic.check_logic(codes, traces, columns, 0.1)


# wrdata reader
def test_read_columns(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time  output  source\n 0.0 1.0 2.0\n 1e-9 -1.5 2.5e-3\n")
    columns = logic.read_columns(path, ["output", "source"])
    assert columns["time"].tolist() == [0.0, 1e-9]
    assert columns["output"].tolist() == [1.0, -1.5]
    assert columns["source"].tolist() == [2.0, 2.5e-3]

    for text in (" time output\n 0 1\n 1 2\n",
                 " time  source  output\n 0 1 2\n 1 2 3\n",
                 " time  output  source\n 0 1 2\n 1 2\n",
                 " time  output  source\n 0 1 2\n 1 2 abc\n",
                 " time  output  source\n 0 1 2\n 1 2 nan\n",
                 " time  output  source\n 0 1 2\n",
                 ""):
        path.write_text(text)
        with pytest.raises(logic.BenchError):
            logic.read_columns(path, ["output", "source"])
    with pytest.raises(logic.BenchError):
        logic.read_columns(tmp_path / "absent.data", ["output", "source"])
    print("wrdata: columns read by name, a wrong header, a short or garbled row and a missing file refused")


# Reset testbench verdict
def test_parse_reset():
    assert logic.parse_reset("pass\nreset_failures 0 unknown_outputs 3\n") == (0, 3)
    assert logic.parse_reset("reset_failures 2 unknown_outputs 0") == (2, 0)
    for text in ("", "reset_failures 0\n", "reset_failures x unknown_outputs 0\n",
                 "reset_failures 0 unknown_outputs 0\nreset_failures 0 unknown_outputs 0\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_reset(text)
    print("reset verdict: read once, refused when missing, garbled or repeated")


# Reset testbench in Icarus
def test_reset_testbench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    table = tmp_path / "weights.hex"
    logic.write_table(table)
    assert logic.run_reset(tmp_path, table) == (0, 0)

    # A wrong code 0 entry is a wrong value at every check after reset
    entries = table.read_text().split()
    entries[0] = f"{int(entries[0], 16) ^ 0x010:03x}"
    table.write_text("\n".join(entries) + "\n")
    failures, unknown = logic.run_reset(tmp_path, table)
    print(f"reset test: a wrong code 0 entry gives {failures} wrong values")
    assert failures >= 5 and unknown == 0
