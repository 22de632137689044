# Control logic bench tests

import dataclasses
import math
import shutil
import subprocess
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
SINGLE = logic.DESIGNS["single"]
DUAL = logic.DESIGNS["dual"]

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
def stimulus_edges(design, segments):
    """The levels of every control pin at each rising clock edge of each segment of the stimulus."""
    rows = [line.split() for line in logic.stimulus(design, segments).splitlines() if not line.startswith("*")]
    times = [float(row[0]) for row in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    levels = [{pin: word[0] for pin, word in zip(design.control_pins, row[1:])} for row in rows]
    assert levels[0]["rst_n"] == "0" and levels[-1]["rst_n"] == "1"
    found = []
    for index in range(len(segments)):
        begin = logic.START + index * logic.SEGMENT
        edges = [(time, level) for (time, level), before in zip(zip(times[1:], levels[1:]), levels)
                 if begin <= time < begin + logic.SEGMENT and level["clk"] == "1" and before["clk"] == "0"]
        assert len(edges) == logic.EDGES_PER_SEGMENT
        assert edges[-1][0] < begin + logic.MEASURE_START
        found.append([level for _, level in edges])
    return found


def phase_on(rotator, level):
    return int("".join(level[pin] for pin in rotator.phase_pins), 2)


def test_stimulus_loads_each_code_once():
    codes = [0, 5, 31]
    rotator = SINGLE.rotators[0]
    for code, edges in zip(codes, stimulus_edges(SINGLE, [(0, code) for code in codes])):
        loading = [level for level in edges if level["load"] == "1"]
        assert len(loading) == 1
        assert phase_on(rotator, loading[0]) == code
    print("stimulus: four clock edges per code, one with load high and the code on the phase pins")


def test_dual_stimulus_loads_one_rotator_a_segment():
    segments = DUAL.segments()
    assert sorted(code for index, code in segments if index == 0) == list(range(logic.CODES))
    assert sorted(code for index, code in segments if index == 1) == list(range(logic.CODES))
    held = [0, 0]
    alike = 0
    for (loaded, code), edges in zip(segments, stimulus_edges(DUAL, segments)):
        for position, rotator in enumerate(DUAL.rotators):
            loading = [level for level in edges if level[rotator.load] == "1"]
            if position == loaded:
                assert len(loading) == 1 and phase_on(rotator, loading[0]) == code
            else:
                # The phase pins of a rotator not loaded carry the inverse of its code
                assert not loading
                assert {phase_on(rotator, level) for level in edges} == {~held[position] & 31}
        held[loaded] = code
        alike += held[0] == held[1]

    # Only the first segment, which loads code 0 into a, leaves both rotators at one code
    assert alike == 1
    print(f"dual stimulus: {len(segments)} segments, each pulsing one load pin, the other rotator's pins inverted")


# Checker on made-up waveforms
def made_up_run(design, segments, phase_offset=None, early_bit=None, loads_on=None):
    """Traces and columns of a correct logic around ideal models, with an optional fault.

    phase_offset adds degrees to a rotator's phase in a segment, keyed (segment, rotator). early_bit moves one
    weight bit of the loaded rotator to the load edge in that segment. loads_on maps a rotator to the rotator
    whose load pulse its register follows.
    """
    phase_offset = phase_offset or {}
    loads_on = loads_on or {}
    traces = {name: [(0.0, "0")] for name in design.control_pins + design.state_bits}
    traces["rst_n"].append((logic.RESET_RELEASE, "1"))

    def change(name, time, value):
        if traces[name][-1][1] != value:
            traces[name].append((time, value))

    def set_word(names, time, word):
        for bit, name in enumerate(names):
            change(name, time, str((word >> (len(names) - 1 - bit)) & 1))

    for rotator in design.rotators:
        set_word(rotator.weight_bits, 1 * NS, logic.table_word(0))
    held = [0] * len(design.rotators)
    history = []
    for index, (loaded, code) in enumerate(segments):
        begin = logic.START + index * logic.SEGMENT
        for edge in (logic.PRE_EDGE, logic.LOAD_EDGE, logic.WEIGHT_EDGE, logic.IDLE_EDGE):
            change("clk", begin + edge, "1")
            change("clk", begin + edge + logic.CLOCK_HIGH, "0")
        change(design.rotators[loaded].load, begin + logic.LOAD_RISE, "1")
        change(design.rotators[loaded].load, begin + logic.LOAD_FALL, "0")
        for position, rotator in enumerate(design.rotators):
            if loads_on.get(position, position) != loaded:
                continue
            # A register on another rotator's load takes the inverse code that its own pins carry
            held[position] = code if position == loaded else ~held[position] & 31
            set_word(rotator.code_bits, begin + logic.LOAD_EDGE + NS, held[position])
            set_word(rotator.weight_bits, begin + logic.WEIGHT_EDGE + NS, logic.table_word(held[position]))
        if early_bit == index:
            # Move one bit on the load edge, ahead of the rest
            name = design.rotators[loaded].weight_bits[-1]
            value = traces[name].pop()
            traces[name].append((begin + logic.LOAD_EDGE + NS, value[1]))
        history.append(list(held))

    stop = logic.START + len(segments) * logic.SEGMENT
    time = np.arange(0.0, stop, 0.5 * NS)
    columns = {"time": time, "source": 0.05 * np.cos(2 * np.pi * F * time)}
    for position, rotator in enumerate(design.rotators):
        output = np.zeros_like(time)
        pins = {pin: np.zeros_like(time) for pin in rotator.model_pins}
        for index, codes in enumerate(history):
            inside = time >= logic.START + index * logic.SEGMENT
            phase = logic.table_angle(codes[position]) + phase_offset.get((index, position), 0.0)
            output[inside] = 0.7 * np.cos(2 * np.pi * F * time[inside] + math.radians(phase))
            for pin, level in sim.code_levels(codes[position], logic.VDD).items():
                pins[rotator.prefix + pin][inside] = level
        columns[rotator.output] = output
        columns.update({f"v({pin})": values for pin, values in pins.items()})
    return traces, columns


def single_run(codes, **fault):
    segments = [(0, code) for code in codes]
    return (segments, *made_up_run(SINGLE, segments, **fault))


def test_checker_passes_a_correct_run():
    segments, traces, columns = single_run([0, 3, 9])
    failures, readings = logic.check_logic(SINGLE, segments, traces, columns, 0.1)
    assert failures == 0
    codes, phases = readings[0]
    assert codes == [0, 3, 9]
    assert phases[1] == pytest.approx(logic.table_angle(3), abs=0.01)
    assert phases[2] == pytest.approx(logic.table_angle(9), abs=0.01)


def test_checker_counts_faults():
    codes = [0, 3, 9]

    # A phase 0.5 deg beyond the tolerance, in either direction
    for offset in (0.6, -0.6):
        segments, traces, columns = single_run(codes, phase_offset={(2, 0): offset})
        assert logic.check_logic(SINGLE, segments, traces, columns, 0.1)[0] == 1

    # One weight bit a clock edge early
    segments, traces, columns = single_run(codes, early_bit=1)
    assert logic.check_logic(SINGLE, segments, traces, columns, 0.1)[0] == 1

    # A register that never loads code 9
    segments, traces, columns = single_run(codes)
    for name in SINGLE.rotators[0].code_bits:
        traces[name] = [entry for entry in traces[name] if entry[0] < logic.START + 2 * logic.SEGMENT]
    assert logic.check_logic(SINGLE, segments, traces, columns, 0.1)[0] == 1

    # A model pin left low
    segments, traces, columns = single_run(codes)
    columns["v(i_mag_3)"][:] = 0.0
    assert logic.check_logic(SINGLE, segments, traces, columns, 0.1)[0] == 2
    print("checker: a phase off either way, an early bit, a stuck register and a low pin are each counted")


def test_checker_refuses_a_run_without_the_stimulus():
    segments, traces, columns = single_run([0, 3])
    traces["load"] = [(0.0, "0")]
    with pytest.raises(logic.BenchError):
        logic.check_logic(SINGLE, segments, traces, columns, 0.1)


# Checker on made-up waveforms of two rotators
DUAL_SEGMENTS = [(0, 5), (1, 0), (0, 0), (1, 12), (0, 20), (1, 3)]


def test_dual_checker_passes_a_correct_run():
    traces, columns = made_up_run(DUAL, DUAL_SEGMENTS)
    failures, readings = logic.check_logic(DUAL, DUAL_SEGMENTS, traces, columns, 0.1)
    assert failures == 0
    assert [codes for codes, _ in readings] == [[5, 0, 20], [0, 12, 3]]
    assert readings[1][1][2] == pytest.approx(logic.table_angle(3), abs=0.01)


def test_dual_checker_flags_b_following_load_a(capsys):
    traces, columns = made_up_run(DUAL, DUAL_SEGMENTS, loads_on={1: 0})
    failures = logic.check_logic(DUAL, DUAL_SEGMENTS, traces, columns, 0.1)[0]
    lines = [line for line in capsys.readouterr().out.splitlines() if "FAIL" in line]
    print("\n".join(lines))
    assert failures == len(lines) > 0
    assert all(line.startswith(("FAIL b code", "b code")) for line in lines)
    assert any("on the clock edge" in line for line in lines)
    assert any("phase moved" in line and "on load_a" in line for line in lines)
    print(f"dual checker: b loading on load_a gives {failures} failures, all on b")


def test_dual_checker_flags_a_kept_phase_moving():
    traces, columns = made_up_run(DUAL, DUAL_SEGMENTS, phase_offset={(3, 0): 2 * logic.READING_ALLOWANCE_DEG})
    assert logic.check_logic(DUAL, DUAL_SEGMENTS, traces, columns, 0.1)[0] == 1

    # A move within the allowance passes
    traces, columns = made_up_run(DUAL, DUAL_SEGMENTS, phase_offset={(3, 0): logic.READING_ALLOWANCE_DEG / 2})
    assert logic.check_logic(DUAL, DUAL_SEGMENTS, traces, columns, 0.1)[0] == 0
    print("dual checker: a's phase moving on load_b is counted once")


def test_dual_checker_refuses_both_loads_in_one_segment():
    traces, columns = made_up_run(DUAL, DUAL_SEGMENTS)
    begin = logic.START + 2 * logic.SEGMENT
    traces["load_b"] += [(begin + logic.LOAD_RISE, "1"), (begin + logic.LOAD_FALL, "0")]
    traces["load_b"].sort()
    with pytest.raises(logic.BenchError):
        logic.check_logic(DUAL, DUAL_SEGMENTS, traces, columns, 0.1)


# Deck
def deck_elements(text):
    """{element name: its words} of a deck's netlist, outside its control blocks."""
    elements, control = {}, False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        control = (control or word == ".control") and word != ".endc"
        if word and not control and word[0] not in ".*+":
            assert word not in elements, f"element {word} is in the deck twice"
            elements[word] = line.split()
    return elements


@pytest.mark.parametrize("name", ["single", "dual"])
def test_deck_has_a_model_for_each_rotator(name):
    design = logic.DESIGNS[name]
    files = [Path(f"/run/{file}") for file in ("logic_shim.vvp", "logic.stim", "logic.data", "logic.vcd")]
    text = logic.logic_deck(design, logic.VDD, *files, 1e-6)
    elements = deck_elements(text)
    models = [words for words in elements.values() if words[-1] == "bilrot"]
    assert len(models) == len(design.rotators)
    for rotator, words in zip(design.rotators, models):
        # Every model has its own input, outputs and weight pins, on the one signal and trim pins
        assert words[1:6] == [rotator.prefix + node for node in ("in_p", "in_n", "out_p", "out_n", "vcm")]
        assert words[10:20] == rotator.model_pins and words[6:10] == sim.TRIM_PINS
        bridge = f"aweights{rotator.suffix} [{' '.join(rotator.weight_bits)}] [{' '.join(rotator.model_pins)}] weight_dac"
        assert elements[f"aweights{rotator.suffix}"] == bridge.split()
        assert f"let {rotator.output} = v({rotator.prefix}out_p) - v({rotator.prefix}out_n)" in text
    assert [words[0] for words in elements.values() if words[1] == "sig"] == ["vsig"]
    assert len([words for words in elements.values() if words[3:5] == ["sig", "0"]]) == 2 * len(design.rotators)
    print(f"{name} deck: {len(models)} models, {len(elements)} elements, one signal source")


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
@pytest.mark.parametrize("name", ["single", "dual"])
def test_reset_testbench(tmp_path, name):
    design = logic.DESIGNS[name]
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    table = tmp_path / "weights.hex"
    logic.write_table(table)
    assert logic.run_reset(tmp_path, table, design) == (0, 0)

    # A wrong code 0 entry is a wrong value at every check after reset
    entries = table.read_text().split()
    entries[0] = f"{int(entries[0], 16) ^ 0x010:03x}"
    table.write_text("\n".join(entries) + "\n")
    failures, unknown = logic.run_reset(tmp_path, table, design)
    print(f"reset test: a wrong code 0 entry gives {failures} wrong values")
    assert failures >= 5 * len(design.rotators) and unknown == 0


def test_planted_dual_fault_fails_the_reset_test(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "dual_ctrl_b_loads_on_load_a.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    assert (tmp_path / "rtl/bilrot_dual_ctrl.sv").read_text() != (ROOT / "rtl/bilrot_dual_ctrl.sv").read_text()
    table = tmp_path / "weights.hex"
    logic.write_table(table)
    failures, unknown = logic.run_reset(tmp_path, table, dataclasses.replace(DUAL, rtl=tmp_path / "rtl"))
    print(f"reset test: b loading on load_a gives {failures} wrong values")
    assert failures > 0 and unknown == 0
