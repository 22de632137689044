"""Start-up settling from the startup deck's waveforms"""

import os
from pathlib import Path

import numpy as np

TOLERANCE = 0.02
# A final common mode this far from vdd/3 is a latched or dead amplifier, whatever its settling time.
COMMON_MODE_WINDOW = 0.06
FAILED_US = 1000.0

STARTS = {"fast": 1e-6, "slow": 10e-6, "held": 3e-6}

# Each start must be followed past the start-up row's 10 us
WINDOW = 12e-6


def settle_time(time, out_p, out_n, start):
    """Seconds from start until both outputs stay within 20 mV of their final common mode."""
    final = 0.5 * (out_p[-1] + out_n[-1])
    outside = (np.abs(out_p - final) > TOLERANCE) | (np.abs(out_n - final) > TOLERANCE)
    late = np.nonzero(outside & (time >= start))[0]
    return final, (time[late[-1]] - start if late.size else 0.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst = 0.0
    for name, start in STARTS.items():
        table = np.loadtxt(folder / f"startup_{name}.data")
        if table.ndim != 2 or table.shape[1] != 6 or not np.all(np.isfinite(table)):
            raise SystemExit(f"startup_{name}.data is garbled")
        time = table[:, 0]
        if time[-1] < start + WINDOW * (1 - 1e-6):
            raise SystemExit(f"startup_{name}.data ends at {time[-1]:.3g} s, before the settling window")
        final, settle = settle_time(time, table[:, 1], table[:, 3], start)
        print(f"{name} start: final common mode {final:.4f} V, settles in {settle * 1e6:.3f} us")
        if abs(final - vdd / 3) > COMMON_MODE_WINDOW:
            print(f"{name} start: common mode is {final - vdd / 3:+.3f} V off vdd/3, so the start failed")
            settle = FAILED_US * 1e-6
        worst = max(worst, settle)
    print(f"settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    main()
