"""The logic's sign-off benches: the closed-loop logic bench and the Icarus reset test."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE_DIR = ROOT / "tests" / "cases" / "logic"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODELS = [ROOT / "model" / name for name in
          ("kr_dco_model.sv", "kr_div_model.sv", "kr_tdc_model.sv", "kr_mux_model.sv")]
BENCH = ROOT / "model" / "kr_logic_bench.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"

PARAMETERS = ("T_BASE", "T_BAND", "T_FINE", "TDC_STEP", "TDC_OFFSET", "CK_TO_DIV",
              "CK_TO_DIV_NOR", "PATH_STATIC", "PATH_NOR")
GROUPS = {
    "general": ["cold_n12", "cold_n13", "cold_n14", "cold_n15", "cold_n16",
                "cal_fail_bands_slow", "cal_fail_bands_fast", "cal_fail_gain", "cal_fail_gap",
                "cal_retry_clear", "div_writes_idle", "div_writes_locked", "div_write_lock", "nor_misdivide",
                "phase_step_8", "drift_lock", "ref_loss", "nor_switch_edge"],
    "placement": ["t3_search_residual", "t3_preset_rail", "t4_bracket"],
    "trim": ["trim_spread", "trim_spread_short_fine"],
}
OUTPUT_BITS = 34

CASE_BEGIN = re.compile(r"^CASE_BEGIN (\w+)$")
CASE_END = re.compile(r"^CASE (\w+) (pass|FAIL)(?: (.*))?$")
CASES_RUN = re.compile(r"^CASES_RUN (\d+)$")
RESULT = re.compile(r"^RESULT (\w+) (PASS|FAIL) checks=(\d+) errors=(\d+)$")
UNKNOWN_MASK = re.compile(r"^UNKNOWN_MASK ([01]+)$")


class LogicError(Exception):
    """A bench that could not run or whose output cannot be read."""


def read_parameters(path):
    """Return (groups, parameters) from a case file of `name = value` lines."""
    groups, values = None, {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise LogicError(f"{path}:{number}: not a `name = value` line: {raw!r}")
        name, value = (part.strip() for part in line.split("=", 1))
        if name == "groups":
            groups = value.split()
            unknown = [group for group in groups if group not in GROUPS]
            if not groups or unknown:
                raise LogicError(f"{path}:{number}: unknown groups {value!r}")
        elif name in PARAMETERS:
            try:
                values[name] = float(value)
            except ValueError:
                raise LogicError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        else:
            raise LogicError(f"{path}:{number}: unknown name {name!r}")
    missing = [name for name in PARAMETERS if name not in values]
    if groups is None or missing:
        raise LogicError(f"{path}: missing {', '.join(missing or ['groups'])}")
    return groups, values


def expected_cases(groups):
    """Case names in the order the bench runs them."""
    return [name for group in GROUPS if group in groups for name in GROUPS[group]]


def parse_bench(text, expected):
    """Return [(case, passed, detail)] from the bench's output.

    A case fails on its own FAIL verdict or on any ERROR line (a model assertion)
    between its CASE_BEGIN and its verdict. A verdict without its CASE_BEGIN, an
    ERROR outside a case, a garbled CASE line, a missing or extra case or a wrong
    CASES_RUN count raises LogicError.
    """
    results, current, errors, run = [], None, 0, None
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("CASE_BEGIN"):
            match = CASE_BEGIN.match(line)
            if not match or current is not None:
                raise LogicError(f"unexpected line {line!r}")
            current, errors = match.group(1), 0
        elif line.startswith("CASES_RUN"):
            match = CASES_RUN.match(line)
            if not match or current is not None or run is not None:
                raise LogicError(f"unexpected line {line!r}")
            run = int(match.group(1))
        elif line.startswith("CASE"):
            match = CASE_END.match(line)
            if not match or match.group(1) != current:
                raise LogicError(f"unexpected line {line!r}")
            passed = match.group(2) == "pass" and errors == 0
            detail = match.group(3) or ""
            if errors:
                detail = f"{detail} model_errors={errors}".strip()
            results.append((current, passed, detail))
            current = None
        elif line.startswith("ERROR"):
            if current is None:
                raise LogicError(f"model error outside a case: {line!r}")
            errors += 1
    if current is not None:
        raise LogicError(f"case {current} has no verdict")
    names = [name for name, _, _ in results]
    if names != list(expected):
        raise LogicError(f"cases {names}, expected {list(expected)}")
    if run != len(results):
        raise LogicError(f"CASES_RUN {run} against {len(results)} verdicts")
    return results


def parse_reset(text):
    """Return the number of output bits seen unknown after reset."""
    masks = [UNKNOWN_MASK.match(line.strip()) for line in text.splitlines()
             if line.startswith("UNKNOWN_MASK")]
    results = [RESULT.match(line.strip()) for line in text.splitlines()
               if line.startswith("RESULT")]
    if len(masks) != 1 or masks[0] is None or len(masks[0].group(1)) != OUTPUT_BITS:
        raise LogicError("no single well-formed UNKNOWN_MASK line")
    if len(results) != 1 or results[0] is None or results[0].group(1) != "tb_reset":
        raise LogicError("no single well-formed RESULT line from tb_reset")
    if int(results[0].group(3)) == 0:
        raise LogicError("tb_reset ran no checks")
    return masks[0].group(1).count("1")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found on PATH")
    return path


def simulate(sources, image, defines, workdir, top, plusargs=()):
    """Compile with Icarus and run; return vvp's standard output."""
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-I", str(ROOT / "benches"), "-s", top, *defines,
         "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, cwd=workdir)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True,
                         cwd=workdir)
    (Path(workdir) / (Path(image).stem + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode}:\n{run.stdout[-3000:]}{run.stderr}")
    return run.stdout


def workdir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def bench():
    folder = workdir()
    files = sorted(CASE_DIR.glob("*.txt"))
    if not files:
        raise LogicError(f"no parameter sets in {CASE_DIR}")
    failures = 0
    for path in files:
        groups, values = read_parameters(path)
        defines = [f"-Pkr_logic_bench.{name}={value!r}" for name, value in values.items()]
        plusargs = [f"+{group}" for group in groups]
        text = simulate([*RTL, *MODELS, BENCH], folder / f"logic_{path.stem}.vvp", defines,
                        folder, "kr_logic_bench", plusargs)
        for name, passed, detail in parse_bench(text, expected_cases(groups)):
            failures += not passed
            print(f"case {path.stem}/{name} {'pass' if passed else 'MISS'} {detail}".rstrip())
    print(f"failures = {failures}")


def reset():
    folder = workdir()
    text = simulate([*RTL, RESET_BENCH], folder / "tb_reset.vvp", [], folder, "tb_reset")
    print(f"unknown_outputs = {parse_reset(text)}")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("bench", "reset"):
        print("usage: python3 -m krinor.logic bench|reset", file=sys.stderr)
        return 2
    try:
        bench() if argv[0] == "bench" else reset()
    except (LogicError, OSError) as error:
        print(f"krinor.logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
