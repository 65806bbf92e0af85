import os
import sys
from pathlib import Path

import pytest

from krinor import runner


def test_a_process_is_bounded_by_its_cpu_time(tmp_path):
    spin = [sys.executable, "-c", "while True: pass"]
    with pytest.raises(runner.OverBudget) as caught:
        runner.run(spin, tmp_path, tmp_path / "spin.log", 0.5)
    assert 0.5 < caught.value.used_s < 5.0


def test_waiting_uses_no_budget(tmp_path):
    # two seconds of the clock on a budget of half a CPU second
    code, cpu = runner.run([sys.executable, "-c", "import time; time.sleep(2)"], tmp_path, tmp_path / "sleep.log", 0.5)
    assert code == 0
    assert cpu < 0.5


def test_children_count_against_the_budget_and_are_stopped(tmp_path):
    marker = f"spin_{tmp_path.name}"
    nested = [sys.executable, "-c",
              f"import subprocess, sys; subprocess.run([sys.executable, '-c', 'while True: pass', '{marker}'])"]
    with pytest.raises(runner.OverBudget):
        runner.run(nested, tmp_path, tmp_path / "nested.log", 0.5)
    left = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and marker in (entry / "cmdline").read_text():
                left.append(entry.name)
        except OSError:
            continue
    assert not left


def test_exit_code_and_output_are_kept(tmp_path):
    code, _ = runner.run([sys.executable, "-c", "print('seven'); raise SystemExit(7)"], tmp_path, tmp_path / "out.log", 5)
    assert code == 7
    assert (tmp_path / "out.log").read_text().strip() == "seven"


def test_a_missing_program_or_budget_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runner.run([str(tmp_path / "no_such_program")], tmp_path, tmp_path / "none.log", 5)
    with pytest.raises(ValueError):
        runner.run([sys.executable, "-c", "pass"], tmp_path, tmp_path / "zero.log", 0)


def test_stat_lines():
    ticks = os.sysconf("SC_CLK_TCK")
    line = f"42 (a (b) c) S 7 1 1 0 -1 0 0 0 0 0 {ticks} {ticks} {2 * ticks} {ticks} 20 0 1 0 5 0 0"
    assert runner.stat_fields(line) == (7, 5.0)
    with pytest.raises(ValueError):
        runner.stat_fields("42 (truncated")
