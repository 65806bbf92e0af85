"""kr_ctrl through the stock OpenROAD flow to detailed routing, timed and its power reported at three library corners."""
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
LIBRARIES = {"typical": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
SECTIONS = ("design", "setup", "hold", "checks", "power")

SECTION = re.compile(r"^== (\w+)$")
ITERATION = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTED = "[INFO DRT-0198] Complete detail routing."
NUMBER = r"(-?\d+(?:\.\d+)?)"

# report_power prints watts in engineering notation
WATTS = r"(-?\d\.\d+e[+-]\d+)"
SHARE = r"-?\d+\.\d%"
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_HEADER = ("Group Internal Switching Leakage Total", "Power Power Power Power (Watts)")
POWER_ROW = re.compile(rf"(\w+)\s+{WATTS}\s+{WATTS}\s+{WATTS}\s+{WATTS}\s+{SHARE}")
POWER_SHARES = re.compile(rf"{SHARE}\s+{SHARE}\s+{SHARE}")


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


def read_power(lines, corner):
    """Total, internal, switching and leakage power in watts from report_power."""
    header = [" ".join(line.split()) for line in lines[:2]]
    if tuple(header) != POWER_HEADER:
        raise FlowError(f"power header at {corner} not read from {lines[:2]!r}")
    rows = {}
    for line in lines[2:]:
        if set(line) == {"-"} or POWER_SHARES.fullmatch(line):
            continue
        match = POWER_ROW.fullmatch(line)
        if not match or match.group(1) not in POWER_GROUPS + ("Total",):
            raise FlowError(f"unread power line at {corner}: {line!r}")
        if match.group(1) in rows:
            raise FlowError(f"power row {match.group(1)} appears twice at {corner}")
        rows[match.group(1)] = [float(value) for value in match.group(2, 3, 4, 5)]
    if "Total" not in rows:
        raise FlowError(f"power report at {corner} lacks its total")
    internal, switching, leakage, total = rows["Total"]
    if total <= 0 or leakage <= 0:
        raise FlowError(f"power at {corner}: a total of {total} W with {leakage} W of leakage")
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total):
        raise FlowError(f"power at {corner}: the parts do not add up to the total {total}")
    return {"total": total, "internal": internal, "switching": switching, "leakage": leakage}


def read_timing(text, corner):
    """Cell count, cell area, worst slacks and power from one corner's report."""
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
            "setup": worst_slack(parts["setup"], "max"), "hold": worst_slack(parts["hold"], "min"),
            "power": read_power(parts["power"], corner)}


def rounded(value):
    return float(f"{value:.5g}")


def figures(route_log, typical_report, slow_report, fast_report):
    corners = {"typical": read_timing(typical_report, "typical"), "slow": read_timing(slow_report, "slow"),
               "fast": read_timing(fast_report, "fast")}
    slow, fast = corners["slow"], corners["fast"]
    if len({(corner["cells"], corner["cell_area_um2"]) for corner in corners.values()}) != 1:
        raise FlowError("the corners read different designs")
    values = {"route_violations": route_violations(route_log), "setup_slack_ns": slow["setup"],
              "hold_slack_ns": fast["hold"], "cell_area_um2": slow["cell_area_um2"], "cells": slow["cells"]}

    # power in mW, leakage in uW
    for name, corner in corners.items():
        power = corner["power"]
        values[f"logic_power_{name}_mw"] = rounded(power["total"] * 1e3)
        values[f"logic_internal_{name}_mw"] = rounded(power["internal"] * 1e3)
        values[f"logic_switching_{name}_mw"] = rounded(power["switching"] * 1e3)
        values[f"logic_leakage_{name}_uw"] = rounded(power["leakage"] * 1e6)
    return values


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
    return figures(route_log, reports["typical"], reports["slow"], reports["fast"])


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
