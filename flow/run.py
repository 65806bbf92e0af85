"""kr_ctrl through the stock OpenROAD flow to detailed routing, timed at the slow and fast corners."""
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "kr_ctrl"
LIBRARIES = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
SECTIONS = ("design", "setup", "hold", "checks")

SECTION = re.compile(r"^== (\w+)$")
ITERATION = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTED = "[INFO DRT-0198] Complete detail routing."
NUMBER = r"(-?\d+(?:\.\d+)?)"


class FlowError(Exception):
    """A flow step that failed, or a report that cannot be read."""


def route_violations(log):
    """Violations left by the detailed router's last iteration."""
    lines = [line.strip() for line in log.splitlines()]
    if ROUTED not in lines:
        raise FlowError("the detailed router did not complete")
    counts = []
    for line in lines[:lines.index(ROUTED)]:
        if line.startswith("[INFO DRT-0199]"):
            match = ITERATION.match(line)
            if not match:
                raise FlowError(f"unread violation count {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the detailed router reported no violation count")
    return counts[-1]


def split_sections(text):
    parts, current = {}, None
    for line in text.splitlines():
        match = SECTION.match(line.strip())
        if match:
            current = match.group(1)
            if current in parts:
                raise FlowError(f"section {current} appears twice")
            parts[current] = []
        elif current is not None:
            if line.strip():
                parts[current].append(line.strip())
        elif line.strip():
            raise FlowError(f"text before the first section: {line.strip()!r}")
    return parts


def worst_slack(lines, kind):
    if len(lines) != 1:
        raise FlowError(f"worst {kind} slack: expected one line, got {lines!r}")
    match = re.fullmatch(rf"worst slack {kind} {NUMBER}", lines[0])
    if not match:
        raise FlowError(f"worst {kind} slack not read from {lines[0]!r}")
    return float(match.group(1))


def read_timing(text, corner):
    """Cell count, cell area and worst slacks from one corner's report."""
    parts = split_sections(text)
    missing = [name for name in SECTIONS if name not in parts]
    if missing:
        raise FlowError(f"{corner} report lacks {', '.join(missing)}")
    design = {}
    for line in parts["design"]:
        match = re.fullmatch(rf"(corner|cells|cell_area_um2) (\w+|{NUMBER})", line)
        if not match:
            raise FlowError(f"unread design line {line!r}")
        design[match.group(1)] = match.group(2)
    if design.get("corner") != corner:
        raise FlowError(f"report of corner {design.get('corner')!r} read as {corner}")
    if "cells" not in design or "cell_area_um2" not in design:
        raise FlowError(f"{corner} report lacks the cell count or area")
    if parts["checks"]:
        raise FlowError(f"check_setup at {corner}: " + "; ".join(parts["checks"]))
    return {"cells": int(design["cells"]), "cell_area_um2": float(design["cell_area_um2"]),
            "setup": worst_slack(parts["setup"], "max"), "hold": worst_slack(parts["hold"], "min")}


def figures(route_log, slow_report, fast_report):
    slow = read_timing(slow_report, "slow")
    fast = read_timing(fast_report, "fast")
    if (slow["cells"], slow["cell_area_um2"]) != (fast["cells"], fast["cell_area_um2"]):
        raise FlowError("the two corners read different designs")
    return {"route_violations": route_violations(route_log), "setup_slack_ns": slow["setup"],
            "hold_slack_ns": fast["hold"], "cell_area_um2": slow["cell_area_um2"], "cells": slow["cells"]}


def run(command, log, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")


def flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    platform = Path(flow_home) / "platforms" / PLATFORM
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "route"],
        folder / "flow.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    route_log = (work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log").read_text()

    # one library corner a session
    reports = {}
    for corner, library in LIBRARIES.items():
        report = folder / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        env = {**os.environ, "FLOW_CORNER": corner, "FLOW_LIB": str(platform / "lib" / library),
               "FLOW_ODB": str(results / "5_route.odb"), "FLOW_SDC": str(FLOW / "constraint.sdc"),
               "FLOW_RCX_RULES": str(platform / "rcx_patterns.rules"), "FLOW_SPEF": str(folder / f"{corner}.spef"),
               "FLOW_REPORT": str(report)}
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "sta.tcl")],
            folder / f"sta_{corner}.log", env)
        reports[corner] = report.read_text()
    return figures(route_log, reports["slow"], reports["fast"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        values = flow(folder)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"flow: {(time.monotonic() - start) / 60:.1f} minutes, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes, in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
