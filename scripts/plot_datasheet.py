#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bilrot import measure

ROOT = Path(__file__).resolve().parent.parent
CODE_LINE = re.compile(r"^code\s+(\d+): phase\s+(\S+) deg, gain\s+(\S+) dB$", re.M)


def read_codes(log):
    rows = [(int(code), float(phase), float(gain)) for code, phase, gain in CODE_LINE.findall(log.read_text())]
    if len(rows) != 32 or [row[0] for row in rows] != list(range(32)):
        raise SystemExit(f"{log} does not hold the 32 codes of a phase run")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/bilrot/spec/phase", help="folder of the phase bench's runs")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    runs = ROOT / arguments.run
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

    # Plot error and gain of every code at each corner
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in corners:
        log = runs / corner / "command.log"
        print(f"reading {log}")
        rows = read_codes(log)
        errors = measure.phase_errors([row[1] for row in rows])
        mean = sum(errors) / len(errors)
        top.plot(range(32), [error - mean for error in errors], marker="o", markersize=3, label=corner)
        gains = [row[2] for row in rows]
        bottom.plot(range(32), [gain - max(gains) for gain in gains], marker="o", markersize=3, label=corner)
    top.set_ylabel("phase error, deg")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8, ncol=3)
    bottom.set_ylabel("gain below the largest, dB")
    bottom.set_xlabel("phase code")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Bilrot after trim, extracted amplifier, phase bench at 2 MHz", fontsize=10)
    figure.tight_layout()
    output = ROOT / arguments.out / "phase_error.png"
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
