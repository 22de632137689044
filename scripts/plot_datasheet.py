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
NOISE_LINE = re.compile(r"^code\s+(\d+):\s+(\S+) nV/rtHz$", re.M)
DUAL_LINE = re.compile(r"^output ([ab]) code\s+(\d+), [ab] at (\d+): phase\s+(\S+) deg, gain\s+(\S+) dB; "
                       r"[ab] at \d+, [ab] at\s+\d+: phase\s+(\S+) deg$", re.M)
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def read_codes(log):
    rows = [(int(code), float(phase), float(gain)) for code, phase, gain in CODE_LINE.findall(log.read_text())]
    if len(rows) != 32 or [row[0] for row in rows] != list(range(32)):
        raise SystemExit(f"{log} does not hold the 32 codes of a phase run")
    return rows


def read_noise(log):
    rows = [(int(code), float(density)) for code, density in NOISE_LINE.findall(log.read_text())]
    if [row[0] for row in rows] != list(range(32)):
        raise SystemExit(f"{log} does not hold the 32 codes of a noise run")
    return [row[1] for row in rows]


def read_loop(path):
    """Frequency, loop gain in dB and phase in deg from a stability run's wrdata file."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 10 or any(len(row) != 4 for row in rows):
        raise SystemExit(f"{path} is not a loop gain curve")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def finish_pair(figure, top, bottom, lower_label, code_label, title, output, columns=3):
    """Label a phase error panel over a second panel, and write the figure."""
    top.set_ylabel("phase error, deg")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8 if columns <= 3 else 7, ncol=columns)
    bottom.set_ylabel(lower_label)
    bottom.set_xlabel(code_label)
    bottom.grid(True, alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def plot_phase(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        log = runs / "phase" / corner / "command.log"
        print(f"reading {log}")
        rows = read_codes(log)
        errors = measure.phase_errors([row[1] for row in rows])
        mean = sum(errors) / len(errors)
        top.plot(range(32), [error - mean for error in errors], marker="o", markersize=3, label=corner)
        gains = [row[2] for row in rows]
        bottom.plot(range(32), [gain - max(gains) for gain in gains], marker="o", markersize=3, label=corner)
    finish_pair(figure, top, bottom, "gain below the largest, dB", "phase code",
                "Bilrot after trim, five extracted blocks, phase bench at 2 MHz", out / "phase_error.png")


def plot_noise(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        log = runs / "noise" / corner / "command.log"
        print(f"reading {log}")
        axes.plot(range(32), read_noise(log), marker="o", markersize=3, label=corner)
    axes.axhline(50, color="k", lw=0.8, ls="--")
    axes.set_xlabel("phase code")
    axes.set_ylabel("input noise, nV/rtHz")
    axes.set_ylim(0, 55)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=3, loc="lower right")
    axes.set_title("Input-referred noise at 2 MHz after trim, five extracted blocks, noise bench", fontsize=10)
    figure.tight_layout()
    output = out / "input_noise.png"
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def plot_loop(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        path = runs / "stability" / corner / "loop_gain_4"
        print(f"reading {path}")
        freqs, gains, phases = read_loop(path)
        top.semilogx(freqs, gains, label=corner)
        bottom.semilogx(freqs, phases, label=corner)
    top.axhline(0, color="k", lw=0.8)
    top.set_ylabel("loop gain, dB")
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=8, ncol=3)
    bottom.set_ylabel("phase, deg")
    bottom.set_xlabel("frequency, Hz")
    bottom.grid(True, which="both", alpha=0.3)
    figure.suptitle("Differential loop gain at code 4, five extracted blocks, stability bench", fontsize=10)
    figure.tight_layout()
    output = out / "loop_gain.png"
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def read_dual(log):
    """Each output's own phases and its phases while the other steps, as {(output, held code): (own, still)}."""
    found = {}
    for output, code, held, phase, _, still in DUAL_LINE.findall(log.read_text()):
        own, moves = found.setdefault((output, int(held)), ([], []))
        if int(code) != len(own):
            raise SystemExit(f"{log} lists output {output}'s codes out of order")
        own.append(float(phase))
        moves.append(float(still))
    if not found or any(len(own) != 32 for own, _ in found.values()):
        raise SystemExit(f"{log} does not hold the 32 codes of both outputs at each held code")
    return found


def plot_dual(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    corners = [corner for corner in CORNERS if (runs / "phase" / corner / "command.log").exists()]
    if not corners:
        raise SystemExit(f"no phase run of two rotators under {runs}")
    for index, corner in enumerate(corners):
        log = runs / "phase" / corner / "command.log"
        print(f"reading {log}")
        colour = f"C{index}"

        # Plot output a, the other held at code 0 and at code 8; b reads the same
        for (output, held), (own, still) in sorted(read_dual(log).items()):
            if output != "a":
                continue
            style = "-" if held == 0 else "--"
            errors = measure.phase_errors(own)
            mean = sum(errors) / len(errors)
            top.plot(range(32), [error - mean for error in errors], style, color=colour, marker="o", markersize=2,
                     label=f"{corner}, b at {held}")
            moves = measure.wrap_deg([phase - still[0] for phase in still])
            bottom.plot(range(32), moves, style, color=colour, label=f"{corner}, a held at {held}")
    finish_pair(figure, top, bottom, "output a's phase move, deg", "code of the stepping rotator",
                "Two rotators after trim, output a, the other held at code 0 and 8, extracted blocks",
                out / "dual_phase_error.png", columns=len(corners))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/bilrot/spec", help="folder of a sign-off run's benches")
    parser.add_argument("--dual-run", default="build/signoff/bilrot_dual/spec",
                        help="folder of the two-rotator sign-off run's benches")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    runs = ROOT / arguments.run
    out = ROOT / arguments.out

    # Plot the phase, noise and loop gain benches at every corner
    plot_phase(runs, out)
    plot_noise(runs, out)
    plot_loop(runs, out)
    plot_dual(ROOT / arguments.dual_run, out)


if __name__ == "__main__":
    main()
