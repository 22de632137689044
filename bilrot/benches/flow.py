"""Control logic through the stock OpenROAD flow"""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGNS = ["bilrot_ctrl", "bilrot_dual_ctrl"]
PLATFORM = "sky130hd"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]
CORNERS = ["slow", "fast"]
CORES = 2
# Hang guards only: the whole flow takes a few minutes.
STAGE_MINUTES = 20
STA_MINUTES = 5
TOOLS = ["make", "yosys", "openroad", "klayout", "sta"]
ORFS_FOLDERS = ["logs", "objects", "reports", "results"]

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# Report readers

def route_drc_count(log_text, report_text):
    """Violations left by the detailed router: its log's last count, which its DRC report must match."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the route log has no final violation count (DRT-0199)")
    records = 0
    for line in report_text.splitlines():
        if not line.strip() or line[0] in " \t":
            continue
        if not line.startswith("violation type:"):
            raise FlowError(f"the route DRC report has an unknown line: {line.strip()[:80]}")
        records += 1
    if records != int(counts[-1]):
        raise FlowError(f"the route log counts {counts[-1]} violations but its DRC report lists {records}")
    return records


def klayout_drc_count(lyrdb_text):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report is not readable XML ({error})") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC report has no report-database with an items list")
    return len(items.findall("item"))


def antenna_count(log_text):
    """Nets that break the antenna rule in the router's last check."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not counts:
        raise FlowError("the route log has no antenna check (ANT-0002)")
    return int(counts[-1])


def worst_slacks(report_text):
    """Worst setup and hold slack in ns from OpenSTA's report_checks, max and min paths."""
    if "No paths found" in report_text:
        raise FlowError("the timing report found no paths")
    worst = {"max": None, "min": None}
    for block in re.split(r"(?m)^Startpoint:", report_text)[1:]:
        kind = re.search(r"(?m)^Path Type: (max|min)\s*$", block)
        slack = re.search(rf"(?m)^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", block)
        if not kind or not slack:
            raise FlowError("a path in the timing report has no path type or slack line")
        value = float(slack[1])
        if (value < 0) != (slack[2] == "VIOLATED"):
            raise FlowError(f"the timing report calls a slack of {slack[1]} ns {slack[2]}")
        if worst[kind[1]] is None or value < worst[kind[1]]:
            worst[kind[1]] = value
    for kind, check in (("max", "setup"), ("min", "hold")):
        if worst[kind] is None:
            raise FlowError(f"the timing report has no {check} path")
    return worst["max"], worst["min"]


def worst_of(per_corner):
    """The corner with the least slack, and that slack."""
    if not per_corner:
        raise FlowError("no corner was timed")
    corner = min(per_corner, key=per_corner.get)
    return corner, per_corner[corner]


def cell_count(netlist_text):
    """Kit cell instances in a flat Verilog netlist."""
    return len(re.findall(r"(?m)^\s*sky130_fd_sc_\w+\s+\S+\s*\(", netlist_text))


# Flow steps

def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def environment():
    settings = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not settings.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    return settings


def run(command, log, work, settings, minutes):
    """Run a command in the work folder into a log; a failure prints the log's tail."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=work, env=settings, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[-1]} ran past {minutes} minutes; see {log}") from None
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{' '.join(map(str, command[:1] + command[-1:]))} exited with {code}; see {log}")


def config(design):
    return ROOT / "flow" / design / "config.mk"


def constraints(design):
    return ROOT / "flow" / design / "constraint.sdc"


def make(work, settings, design, *targets):
    return ["make", "-f", str(Path(settings["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={config(design)}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def flow_variables(work, settings, design, names):
    """Variables as the flow's Makefile sees them with this design's configuration."""
    try:
        done = subprocess.run(make(work, settings, design, "-s", *[f"print-{name}" for name in names]), cwd=work,
                              env=settings, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise FlowError("the flow's Makefile did not print its variables within 2 minutes") from None
    found = dict(re.findall(r"(?m)^(\w+): ?(.*)$", done.stdout))
    if done.returncode != 0 or not all(name in found for name in names):
        raise FlowError(f"the flow's Makefile did not print {', '.join(names)}: {done.stderr.strip()[-300:]}")
    return {name: found[name].split() for name in names}


def time_corner(design, corner, libraries, results, work, settings):
    report = work / f"sta_{corner}.rpt"
    if not libraries:
        raise FlowError(f"the flow has no {corner.upper()}_LIB_FILES")
    for library in libraries:
        if not Path(library).is_file():
            raise FlowError(f"the {corner} Liberty file {library} is missing")
    settings = settings | {"FLOW_LIBERTY": " ".join(libraries), "FLOW_NETLIST": str(results / "6_final.v"),
                           "FLOW_SPEF": str(results / "6_final.spef"), "FLOW_SDC": str(constraints(design)),
                           "FLOW_DESIGN": design}
    for name in ("6_final.v", "6_final.spef"):
        read(results / name)
    run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], report, work, settings, STA_MINUTES)
    return worst_slacks(read(report))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder for the flow (default: $SIGNOFF_DIR)")
    parser.add_argument("--design", choices=DESIGNS, default=DESIGNS[0], help="top of the control logic")
    arguments = parser.parse_args()
    design, work = arguments.design, arguments.work
    if work is None:
        raise FlowError("give --work, or run under signoff, which sets SIGNOFF_DIR")
    work = work.resolve()
    settings = environment()
    for path in (config(design), constraints(design)):
        read(path)

    # Start from an empty run folder
    work.mkdir(parents=True, exist_ok=True)
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    for old in [*work.glob("make_*.log"), *work.glob("sta_*.rpt")]:
        old.unlink()
    logs = work / "logs" / PLATFORM / design / "base"
    reports = work / "reports" / PLATFORM / design / "base"
    results = work / "results" / PLATFORM / design / "base"
    print(f"flow: {design} on {PLATFORM} in {work}", flush=True)

    # Run the stock flow
    # The flow's own lvs target fails as installed, so the routed logic gets
    # no LVS here: the run ends with the KLayout DRC of the final GDS.
    started = time.monotonic()
    for stage in STAGES:
        begun = time.monotonic()
        run(make(work, settings, design, stage), work / f"make_{stage}.log", work, settings, STAGE_MINUTES)
        print(f"flow: {stage} done in {time.monotonic() - begun:.0f} s", flush=True)
    print(f"flow: the flow took {time.monotonic() - started:.0f} s", flush=True)

    # Name the routed netlist
    synthesised = results / "1_2_yosys.v"
    try:
        metrics = json.loads(read(logs / "6_report.json"))
        die = metrics["finish__design__die__area"]
        cells = metrics["finish__design__instance__count__stdcell"]
        taps = metrics["finish__design__instance__count__class:tap_cell"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"6_report.json has no usable area and cell counts ({error})") from None
    print(f"flow: routed netlist {synthesised.relative_to(work)}, the flow's own Yosys synthesis of "
          f"rtl/{design}.sv with {cell_count(read(synthesised))} cells", flush=True)
    print(f"flow: die {die:g} um2 with {cells - taps} logic cells and {taps} tap cells placed", flush=True)

    # Count violations
    route_log = read(logs / "5_2_route.log")
    routing = route_drc_count(route_log, read(reports / "5_route_drc.rpt"))
    drc = klayout_drc_count(read(reports / "6_drc.lyrdb"))
    antennas = antenna_count(route_log)
    print(f"flow: {routing} detailed-route DRC violations, {drc} KLayout DRC markers "
          f"(the platform's back-end and grid deck on 6_final.gds), {antennas} antenna nets", flush=True)

    # Time each corner alone
    variables = flow_variables(work, settings, design,
                               ["CORNERS"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
    if sorted(variables["CORNERS"]) != sorted(CORNERS):
        raise FlowError(f"the flow's CORNERS are {variables['CORNERS']}, not {CORNERS}")
    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = time_corner(design, corner, variables[f"{corner.upper()}_LIB_FILES"], results,
                                                  work, settings)
        print(f"flow: {corner} corner, setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns",
              flush=True)
    setup_corner, setup_slack = worst_of(setup)
    hold_corner, hold_slack = worst_of(hold)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", flush=True)

    print(f"violations = {routing + drc + antennas}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        raise SystemExit(f"flow: failed: {error}") from None
