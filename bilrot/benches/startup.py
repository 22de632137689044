"""Start-up settling from the startup deck's waveforms"""

import argparse
import os
from pathlib import Path

import numpy as np

TOLERANCE = 0.02
# A final common mode this far from vdd/3 is a latched or dead amplifier, whatever its settling time.
COMMON_MODE_WINDOW = 0.06
FAILED_US = 1000.0

# Each start as the time from which it settles: after the ramp, or after the outputs are let go
STARTS = {"fast": 1e-6, "slow": 10e-6, "high": 3e-6, "low": 3e-6}

# Each start must be followed past the start-up row's 10 us
WINDOW = 12e-6


def settle_time(time, out_p, out_n, start):
    """Seconds from start until both outputs stay within 20 mV of their final common mode."""
    final = 0.5 * (out_p[-1] + out_n[-1])
    outside = (np.abs(out_p - final) > TOLERANCE) | (np.abs(out_n - final) > TOLERANCE)
    late = np.nonzero(outside & (time >= start))[0]
    return final, (time[late[-1]] - start if late.size else 0.0)


def read_start(path, outputs, start):
    """Time and each output's p and n waveforms of one start, as wrdata wrote them with vdd last."""
    table = np.loadtxt(path)
    columns = 2 * (2 * outputs + 1)
    if table.ndim != 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path.name} is garbled, expected {columns} finite columns")
    time = table[:, 0]
    if time[-1] < start + WINDOW * (1 - 1e-6):
        raise SystemExit(f"{path.name} ends at {time[-1]:.3g} s, before the settling window")
    return time, [(table[:, 4 * k + 1], table[:, 4 * k + 3]) for k in range(outputs)]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--outputs", type=int, default=1, help="differential outputs in each data file")
    parser.add_argument("--starts", nargs="+", choices=sorted(STARTS), default=list(STARTS),
                        help="the starts that the deck ran")
    options = parser.parse_args(arguments)
    outputs = options.outputs
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst = 0.0
    for name in options.starts:
        start = STARTS[name]
        time, pairs = read_start(folder / f"startup_{name}.data", outputs, start)
        for index, (out_p, out_n) in enumerate(pairs):
            label = f"{name} start" + (f", output {index}" if outputs > 1 else "")
            final, settle = settle_time(time, out_p, out_n, start)
            print(f"{label}: final common mode {final:.4f} V, settles in {settle * 1e6:.3f} us")
            if abs(final - vdd / 3) > COMMON_MODE_WINDOW:
                print(f"{label}: common mode is {final - vdd / 3:+.3f} V off vdd/3, so the start failed")
                settle = FAILED_US * 1e-6
            worst = max(worst, settle)
    print(f"settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    main()
