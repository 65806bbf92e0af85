"""The loop model's TDC: boundaries of a ramp up and down, with and without the fitted width."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from krinor import model

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "tdc" / "tb_tdc_model.sv"
LINE = re.compile(r"^CODE (-?\d+\.\d+) (\d+)$")
STEP_PS, OFFSET_PS = 20.0, 10.0


def ramp(tmp_path, *args):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog or vvp not found on PATH")
    image = tmp_path / "tb_tdc_model.vvp"
    build = subprocess.run([iverilog, "-g2012", "-s", "tb_tdc_model", "-o", str(image),
                            str(ROOT / "model" / "kr_tdc_model.sv"), str(BENCH)], capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([vvp, "-n", str(image), *args], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    return parse(run.returncode, run.stdout)


def parse(returncode, stdout):
    """(delays in ps, codes) in the bench's order; any error, stray line or missing end fails."""
    assert returncode == 0, stdout
    lines = [line.strip() for line in stdout.splitlines() if line.strip() and "$finish" not in line]
    assert lines and lines[-1] == "DONE", "the ramp did not finish"
    rows = [LINE.match(line) for line in lines[:-1]]
    assert all(rows), f"unparsed line {lines[rows.index(None)]!r}"
    delays = np.array([float(row[1]) * 1e3 for row in rows])
    codes = np.array([int(row[2]) for row in rows])
    assert len(codes) > 100
    return delays, codes


def boundaries(delays, codes, code):
    """Delay at which the ramp first reads code + 1 going up, and first reads code going down from above."""
    turn = int(np.argmax(delays))
    up = next(d for d, c in zip(delays[1:turn + 1], codes[1:turn + 1]) if c > code)
    down = next(d for d, c in zip(delays[turn:], codes[turn:]) if c <= code)
    return up, down


def test_memoryless_model_has_one_boundary(tmp_path):
    delays, codes = ramp(tmp_path)
    for code in (15, 16, 17):
        edge = OFFSET_PS + (code - 15.5) * STEP_PS
        up, down = boundaries(delays, codes, code)
        assert up == pytest.approx(edge, abs=1.5)
        assert down == pytest.approx(edge - 1.0, abs=1.5)


def test_width_moves_each_boundary_half_a_width_along_the_travel(tmp_path):
    delays, codes = ramp(tmp_path, "+tdc_width_steps=0.5")
    for code in (15, 16, 17):
        edge = OFFSET_PS + (code - 15.5) * STEP_PS
        up, down = boundaries(delays, codes, code)
        assert up == pytest.approx(edge + 0.25 * STEP_PS, abs=1.5)
        assert down == pytest.approx(edge - 0.25 * STEP_PS - 1.0, abs=1.5)


def test_ramp_output_garbled_or_cut_fails():
    with pytest.raises(AssertionError):
        parse(0, "CODE 0.0010 16\nCODE x 17\nDONE\n")
    with pytest.raises(AssertionError):
        parse(0, "CODE 0.0010 16\n" * 200)
    with pytest.raises(AssertionError):
        parse(1, "CODE 0.0010 16\n" * 200 + "DONE\n")


def test_plusargs_carry_the_fitted_width():
    fits = {"tdc": {"step_s": 22e-12, "offset_s": 1e-12, "offset_up_s": 4e-12, "offset_down_s": -2e-12,
                    "width_steps": 0.27, "taps": 32},
            "divider": {"ck_to_div_s": 160e-12, "ck_to_ps_s": 120e-12}, "dco": {}}
    args = model.plusargs(fits, drift=False)
    assert "+tdc_width_steps=0.270000" in args and "+tdc_offset_ns=0.001000" in args
    fits["tdc"]["width_steps"] = -0.1
    with pytest.raises(model.ModelError):
        model.plusargs(fits, drift=False)
