#!/usr/bin/env python3
"""CPU time of each bench of a sign-off configuration at one corner."""

import argparse
import concurrent.futures
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def benches(config):
    """Bench names of a configuration and of the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    names = [bench["name"] for bench in data.get("bench", [])]
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        names += benches(included)
    return names


def timed(command, log):
    """Run one command alone in its own process and return its children's user, system and wall seconds."""
    script = ("import resource, subprocess, sys, time; start = time.time(); "
              "code = subprocess.run(sys.argv[1:]).returncode; "
              "usage = resource.getrusage(resource.RUSAGE_CHILDREN); "
              "print(f'CPU {usage.ru_utime:.1f} {usage.ru_stime:.1f} {time.time() - start:.1f} {code}')")
    with open(log, "w") as out:
        subprocess.run([sys.executable, "-c", script, *command], stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    last = [line for line in Path(log).read_text().splitlines() if line.startswith("CPU ")]
    if not last:
        raise SystemExit(f"bench_cpu: no CPU line in {log}")
    user, system, wall, code = last[-1].split()[1:]
    return float(user), float(system), float(wall), int(code)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/bilrot.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", action="append", help="a bench to time (default: every bench)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cpu")
    args = parser.parse_args()

    # Time every bench at the corner, a few at once
    names = args.bench or benches(args.config)
    args.out.mkdir(parents=True, exist_ok=True)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name in names:
            command = ["signoff", "sim", args.config, name, "--corner", args.corner, "--samples", "0",
                       "--out", str(args.out / name)]
            print(f"bench_cpu: timing {name} at {args.corner}", flush=True)
            jobs[name] = pool.submit(timed, command, args.out / f"{name}.log")
    print("bench,corner,user_s,system_s,wall_s,exit")
    for name in names:
        user, system, wall, code = jobs[name].result()
        print(f"{name},{args.corner},{user:.1f},{system:.1f},{wall:.1f},{code}")


if __name__ == "__main__":
    main()
