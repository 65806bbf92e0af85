"""Icarus testbenches for kr_ctrl, plus Verilator lint and a Yosys latch check."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODELS = sorted(p for p in (ROOT / "model").glob("*.sv") if not p.name.startswith("kr_logic_"))
BENCH_DIR = ROOT / "tests" / "rtl"
BENCHES = sorted(BENCH_DIR.glob("tb_*.sv"))
SUPPORT = sorted(p for p in BENCH_DIR.glob("*.sv") if not p.name.startswith("tb_"))
RESULT = re.compile(r"^RESULT (\w+) (PASS|FAIL) checks=(\d+) errors=(\d+)$")
EXPECTED_BENCHES = {"tb_gain", "tb_loop", "tb_nor_check", "tb_preload", "tb_regs", "tb_reset", "tb_trim"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def parse_result(name, stdout):
    """Return the check count from the single RESULT line of a bench, failing
    on a missing, garbled or failing result and on any ERROR line."""
    lines = stdout.splitlines()
    errors = [line for line in lines if line.startswith("ERROR")]
    results = [line for line in lines if line.startswith("RESULT")]
    assert len(results) == 1, f"{name}: expected one RESULT line, got {results}"
    match = RESULT.match(results[0].strip())
    assert match, f"{name}: unparsed result line {results[0]!r}"
    bench, verdict, checks, failures = match.groups()
    assert bench == name, f"{name}: result line names {bench}"
    assert not errors, f"{name}: " + "\n".join(errors[:20])
    assert verdict == "PASS" and int(failures) == 0, results[0]
    assert int(checks) > 0, f"{name}: no checks ran"
    return int(checks)


def test_every_bench_present():
    assert RTL and MODELS, "rtl or model sources missing"
    assert {p.stem for p in BENCHES} == EXPECTED_BENCHES


@pytest.mark.parametrize("bench", BENCHES, ids=lambda p: p.stem)
def test_bench(bench, tmp_path):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = tmp_path / f"{bench.stem}.vvp"
    sources = [*RTL, *MODELS, *SUPPORT, bench]
    build = subprocess.run(
        [iverilog, "-g2012", "-I", str(ROOT / "benches"), "-s", bench.stem, "-o", str(image),
         *map(str, sources)],
        capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=300, cwd=tmp_path)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    parse_result(bench.stem, run.stdout)


def test_parse_result_rejects_bad_output():
    good = "N=16 locked\nRESULT tb_x PASS checks=5 errors=0\n"
    assert parse_result("tb_x", good) == 5
    for bad in ["", "RESULT tb_x PASS\n", "RESULT tb_x FAIL checks=5 errors=1\n",
                "RESULT tb_y PASS checks=5 errors=0\n", "RESULT tb_x PASS checks=0 errors=0\n",
                "ERROR 1 ns: x\nRESULT tb_x PASS checks=5 errors=0\n",
                good + good, "RESULT tb_x PASS checks=5 errors=0 timeout\n"]:
        with pytest.raises(AssertionError):
            parse_result("tb_x", bad)


def test_verilator_lint():
    verilator = tool("verilator")
    lint = subprocess.run(
        [verilator, "--lint-only", "-Wall", "--top-module", "kr_ctrl", *map(str, RTL)],
        capture_output=True, text=True, timeout=120)
    assert lint.returncode == 0, lint.stdout + lint.stderr


def test_yosys_maps_without_latches():
    yosys = tool("yosys")
    script = ("read_slang " + " ".join(map(str, RTL)) + " --top kr_ctrl; "
              "synth -top kr_ctrl; stat")
    synth = subprocess.run([yosys, "-p", script], capture_output=True, text=True,
                           timeout=300)
    assert synth.returncode == 0, synth.stdout[-3000:] + synth.stderr
    statistics = synth.stdout[synth.stdout.rfind("Printing statistics"):]
    assert "=== kr_ctrl ===" in statistics, "no statistics for kr_ctrl"
    assert re.search(r"\$_DFF", statistics), "no flip-flops mapped"
    assert not re.search(r"latch", statistics, re.IGNORECASE), statistics
