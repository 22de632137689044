# Start-up settling measurement

import numpy as np
import pytest

from bilrot.benches import startup


def waveform(start, tau, stop, final=0.6):
    time = np.linspace(0.0, stop, 20001)
    decay = np.where(time < start, 1.0, np.exp(-(time - start) / tau))
    return time, final + 0.5 * decay, final - 0.3 * decay


def test_settle_time_known_answer():
    # 0.5 V decaying with 1 us reaches 20 mV after ln(25) us; the other output sooner
    time, out_p, out_n = waveform(1e-6, 1e-6, 13e-6)
    final, settle = startup.settle_time(time, out_p, out_n, 1e-6)
    assert final == pytest.approx(0.6, abs=1e-4)
    assert settle == pytest.approx(np.log(25) * 1e-6, rel=0.01)

    # The slower output decides, whichever side it is on
    final, swapped = startup.settle_time(time, out_n, out_p, 1e-6)
    assert swapped == pytest.approx(settle, rel=1e-6)


def test_short_or_garbled_runs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for name, start in startup.STARTS.items():
        time, out_p, out_n = waveform(start, 0.3e-6, start + startup.WINDOW)
        table = np.column_stack([time, out_p, time, out_n, time, np.full_like(time, 1.8)])
        np.savetxt(tmp_path / f"startup_{name}.data", table)
    startup.main([])

    # A run that stops before the window covers the row's limit
    time, out_p, out_n = waveform(1e-6, 0.3e-6, 8e-6)
    np.savetxt(tmp_path / "startup_fast.data", np.column_stack([time, out_p, time, out_n, time, time]))
    with pytest.raises(SystemExit):
        startup.main([])

    # A garbled file
    (tmp_path / "startup_fast.data").write_text("1 2 3\n4 5 nan\n")
    with pytest.raises((SystemExit, ValueError)):
        startup.main([])


def test_two_outputs_take_the_slower(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")

    # Output b settles after ln(25) us, output a after a tenth of that
    for name, start in startup.STARTS.items():
        time, fast_p, fast_n = waveform(start, 0.1e-6, start + startup.WINDOW)
        _, slow_p, slow_n = waveform(start, 1e-6, start + startup.WINDOW)
        for order, path in (((fast_p, fast_n, slow_p, slow_n), "ab"), ((slow_p, slow_n, fast_p, fast_n), "ba")):
            columns = [time]
            for wave in (*order, np.full_like(time, 1.8)):
                columns += [wave, time]
            np.savetxt(tmp_path / f"startup_{name}.{path}", np.column_stack(columns[:-1]))
    for path in ("ab", "ba"):
        for name in startup.STARTS:
            (tmp_path / f"startup_{name}.data").write_bytes((tmp_path / f"startup_{name}.{path}").read_bytes())
        startup.main(["--outputs", "2"])
        settle = float(capsys.readouterr().out.split("settle_us = ")[1])
        assert settle == pytest.approx(np.log(25), rel=0.01)

    # A file of one output read as two
    with pytest.raises(SystemExit):
        startup.main(["--outputs", "3"])
