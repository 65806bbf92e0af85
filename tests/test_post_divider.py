import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from krinor import wave
from krinor.post import divider

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
NS = 1e-9


def toggles(t, edges, start_high=False):
    """A 0/VDD square wave that changes level at each edge time."""
    flips = np.searchsorted(np.sort(edges), t, side="right")
    high = (flips % 2 == 1) != start_high
    return np.where(high, VDD, 0.0)


def pulses_at(t, rises, width):
    return toggles(t, np.sort(np.concatenate([rises, np.asarray(rises) + width])))


def synthetic_run(static_delay=0.3, nor_delay=0.4, last_period=13, fall_extra=0.0):
    """An ideal divider: N = 12 until the code changes at 60.5 ns, then 13.

    div opening edges (ck index): 10 22 34 46 58 70 83 96; the code change falls
    in the period opened at 58, so the period opened at 70 is the first at 13.
    NOR mode (use_nor high) from 50 ns, the static prescaler stopped from 60 ns.
    """
    t = np.arange(0, 112 * NS, 5e-12)
    starts = [10, 22, 34, 46, 58, 70, 83, 83 + last_period]
    ck = toggles(t, np.sort(np.concatenate([np.arange(1, 111), np.arange(1, 111) + 0.5])) * NS)
    div_rises = np.array(starts) * NS + 0.15 * NS
    nor = t > 50 * NS
    source = np.array(starts) - 1
    delay = np.where(source * NS > 50 * NS, nor_delay, static_delay)
    table = {
        "time": t,
        "v(vdd)": np.full_like(t, VDD),
        "v(vdd_cnt)": np.full_like(t, VDD),
        "i(vcnt)": np.full_like(t, -0.1e-3),
        "v(ck)": ck,
        "v(rst)": np.where(t < 5.25 * NS, VDD, 0.0),
        "v(div)": pulses_at(t, div_rises, 2 * NS),
        "v(xcnt.dr)": pulses_at(t, (source + delay) * NS, (2 + fall_extra) * NS),
        "v(ps)": pulses_at(t, (source + 0.25) * NS, 2 * NS),
        "v(pn)": pulses_at(t, (source + 0.1) * NS, 2 * NS),
        "v(xcnt.use_nor)": np.where(nor, VDD, 0.0),
        "v(en_static)": np.where(t < 60 * NS, VDD, 0.0),
    }
    code_13 = t > 60.5 * NS
    table["v(m2)"] = np.zeros_like(t)
    table["v(m1)"] = np.full_like(t, VDD)
    table["v(m0)"] = np.full_like(t, VDD)
    table["v(s2)"] = np.zeros_like(t)
    table["v(s1)"] = np.zeros_like(t)
    table["v(s0)"] = np.where(code_13, VDD, 0.0)
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "krinor.post.divider"], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        assert name not in out, f"{name} printed twice"
        out[name] = float(value)
    return out


def test_ratio_is_4m_plus_s():
    assert divider.ratio(3, 2) == 14
    assert divider.ratio(4, 0) == 16
    assert divider.ratio(3, 3) == 15


def test_codes_decode_m_and_s():
    t = np.array([0.0, 1.0])
    bits = {name: np.zeros(2) for name in divider.CODE_BITS}
    bits["m2"][:] = VDD
    bits["s0"][:] = VDD
    assert divider.codes_at(t, bits, np.array([0.5]), VDD / 2)[0] == 17
    bits["m2"][:] = 0
    bits["m1"][:] = VDD
    bits["m0"][:] = VDD
    bits["s1"][:] = VDD
    assert divider.codes_at(t, bits, np.array([0.5]), VDD / 2)[0] == 15


def test_period_of_a_code_change_keeps_its_old_ratio():
    openings = np.array([10, 22, 35, 48]) * NS
    step = lambda at: np.where(at > 16 * NS, 13, 12)
    expected = divider.expected_ratios(openings, [16 * NS], step)
    assert list(expected) == [12, 13, 13]


def test_code_change_near_a_div_edge_fails():
    openings = np.array([10, 22, 35]) * NS
    step = lambda at: np.where(at > 21 * NS, 13, 12)
    with pytest.raises(wave.WaveError):
        divider.expected_ratios(openings, [21 * NS], step)
    with pytest.raises(wave.WaveError):
        divider.expected_ratios(openings, [22.5 * NS], step)


def test_checking_starts_one_period_after_reset():
    rises = np.array([5, 30, 42, 54]) * NS
    assert list(divider.checked_periods(rises, 20 * NS)) == [42 * NS, 54 * NS]


def test_ratio_errors_counts_wrong_periods():
    ck = np.arange(0, 60) * NS
    div = (np.array([2, 14, 27]) + 0.15) * NS
    assert divider.ratio_errors(ck, div, [12, 13])[0] == 0
    assert divider.ratio_errors(ck, div, [12, 12])[0] == 1
    assert divider.ratio_errors(ck, div, [13, 12])[0] == 2
    assert divider.ratio_errors(ck, div, [6, 13])[0] == 1


def test_path_delay_runs_from_the_ck_edge_before_the_source():
    ck = np.arange(0, 20) * NS
    source = np.array([3.2, 7.25]) * NS
    inputs = np.array([3.3, 7.4]) * NS
    delays = divider.path_delays(ck, source, inputs)
    assert delays == pytest.approx([0.3 * NS, 0.4 * NS])
    # a path longer than a ck period still counts from the source's edge
    late = divider.path_delays(ck, np.array([3.9]) * NS, np.array([4.2]) * NS)
    assert late == pytest.approx([1.2 * NS])


def test_ck_to_div():
    ck = np.arange(0, 20) * NS
    assert divider.ck_to_div(ck, np.array([3.14, 9.16]) * NS) == pytest.approx([0.14 * NS, 0.16 * NS])


def test_mode_step_is_nor_minus_static():
    delays = np.array([150, 152, 170, 172]) * 1e-12
    assert divider.mode_step(delays, [False, False, True, True]) == pytest.approx(20e-12)
    assert divider.mode_step(delays, [True, True, False, False]) == pytest.approx(-20e-12)
    with pytest.raises(wave.WaveError):
        divider.mode_step(delays, [False] * 4)


def test_mean_power_sign_and_scale():
    t = np.linspace(0, 10 * NS, 101)
    power = divider.mean_power(t, np.full_like(t, -1e-3), np.full_like(t, 1.2), 0, 10 * NS)
    assert power == pytest.approx(1.2e-3)
    assert divider.mean_power(t, np.full_like(t, 1e-3), np.full_like(t, 1.2), 0, 10 * NS) < 0


def test_analyse_synthetic_run():
    result = divider.analyse(synthetic_run())
    assert result["errors"] == 0
    assert result["cycles"] == 6
    assert result["delays"]["static"] == pytest.approx(0.3 * NS, abs=0.01 * NS)
    assert result["delays"]["nor"] == pytest.approx(0.4 * NS, abs=0.01 * NS)


def test_analyse_finds_a_long_period_and_keeps_modes_apart():
    result = divider.analyse(synthetic_run(static_delay=0.45, nor_delay=0.35, last_period=14))
    assert result["errors"] == 1
    assert result["delays"]["static"] == pytest.approx(0.45 * NS, abs=0.01 * NS)
    assert result["delays"]["nor"] == pytest.approx(0.35 * NS, abs=0.01 * NS)


@pytest.mark.parametrize("fall_extra, static_worst", [(0.1, 0.4), (-0.04, 0.3)])
def test_worst_delay_takes_the_slower_edge(fall_extra, static_worst):
    result = divider.analyse(synthetic_run(fall_extra=fall_extra))
    assert result["delays"]["static"] == pytest.approx(static_worst * NS, abs=0.01 * NS)


def test_post_prints_each_figure_once(tmp_path):
    for name in divider.RUNS:
        write_table(tmp_path / name, synthetic_run())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["ratio_errors"] == 0
    assert values["cycles_checked"] == 12
    assert values["delay_static_ps"] == pytest.approx(300, abs=10)
    assert values["delay_nor_ps"] == pytest.approx(400, abs=10)
    assert values["ck_to_div_ps"] == pytest.approx(150, abs=10)
    assert values["ck_to_div_step_ps"] == pytest.approx(0, abs=10)
    assert values["power_mw"] == pytest.approx(0.12, rel=0.01)


def test_missing_file_fails(tmp_path):
    write_table(tmp_path / "divider_1000.txt", synthetic_run())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ratio_errors" not in done.stdout


def test_garbled_file_fails(tmp_path):
    for name in divider.RUNS:
        write_table(tmp_path / name, synthetic_run())
    path = tmp_path / "divider_750.txt"
    path.write_text(path.read_text()[:5000] + "\n1.0e-9 oops\n")
    assert run_post(tmp_path).returncode != 0


def test_flat_div_fails():
    table = synthetic_run()
    table["v(div)"] = np.zeros_like(table["time"])
    with pytest.raises(wave.WaveError):
        divider.analyse(table)
