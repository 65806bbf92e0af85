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


SMALL = ((12, 22, 70), (13, 70, 96))


def synthetic_run(schedule=SMALL, first=10, rst_fall=5.25, nor=(50, 200), static_off=(60, 200),
                  static_delay=0.3, nor_delay=0.4, fall_extra=0.0, openings=None):
    """An ideal divider that follows the schedule, one ck period a nanosecond.

    div rises 0.15 ns after its ck edge: once at ck edge first, after reset, and
    then at every opening of the schedule and its last closing. Each code is set
    in the middle of the period before the one it sets. The NOR prescaler is
    selected and the static one stopped inside the given windows (in ns).
    """
    starts, ratios = divider.scheduled_periods(schedule)
    scheduled = np.concatenate([[first], starts, [starts[-1] + ratios[-1]]])
    if openings is None:
        openings = scheduled
    end = scheduled[-1] + 6
    t = np.arange(0, end * NS, 5e-12)
    ck = toggles(t, np.sort(np.concatenate([np.arange(1, end), np.arange(1, end) + 0.5])) * NS)
    openings = np.asarray(openings, float)
    div_rises = openings * NS + 0.15 * NS
    source = openings - 1
    on_nor = (source > nor[0]) & (source < nor[1])
    delay = np.where(on_nor, nor_delay, static_delay)
    table = {
        "time": t,
        "v(vdd)": np.full_like(t, VDD),
        "v(vdd_cnt)": np.full_like(t, VDD),
        "i(vcnt)": np.full_like(t, -0.1e-3),
        "v(ck)": ck,
        "v(rst)": np.where(t < rst_fall * NS, VDD, 0.0),
        "v(div)": pulses_at(t, div_rises, 2 * NS),
        "v(xcnt.dr)": pulses_at(t, (source + delay) * NS, (2 + fall_extra) * NS),
        "v(ps)": pulses_at(t, (source + 0.25) * NS, 2 * NS),
        "v(pn)": pulses_at(t, (source + 0.1) * NS, 2 * NS),
        "v(xcnt.use_nor)": np.where((t > nor[0] * NS) & (t < nor[1] * NS), VDD, 0.0),
        "v(en_static)": np.where((t > static_off[0] * NS) & (t < static_off[1] * NS), 0.0, VDD),
    }
    changes = (starts[1:] - ratios[:-1] / 2) * NS
    code = ratios[np.searchsorted(changes, t, side="right")]
    m, s = code // 4, code % 4
    for index, name in enumerate(("m2", "m1", "m0")):
        table[f"v({name})"] = np.where((m >> (2 - index)) & 1, VDD, 0.0)
    for index, name in enumerate(("s2", "s1", "s0")):
        table[f"v({name})"] = np.where((s >> (2 - index)) & 1, VDD, 0.0)
    return table


def bench_run(**changes):
    """An ideal divider on the bench's own schedule."""
    settings = dict(schedule=divider.SCHEDULE, first=23, rst_fall=8.5, nor=(120, 206), static_off=(130, 206))
    settings.update(changes)
    return synthetic_run(**settings)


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
    assert list(expected) == [12, 13, 13, 13]


def test_code_change_near_a_div_edge_fails():
    openings = np.array([10, 22, 35]) * NS
    step = lambda at: np.where(at > 21 * NS, 13, 12)
    with pytest.raises(wave.WaveError):
        divider.expected_ratios(openings, [21 * NS], step)
    with pytest.raises(wave.WaveError):
        divider.expected_ratios(openings, [22.5 * NS], step)


def test_schedule_lists_every_period():
    openings, ratios = divider.scheduled_periods(((12, 10, 34), (13, 34, 60)))
    assert list(openings) == [10, 22, 34, 47]
    assert list(ratios) == [12, 12, 13, 13]
    with pytest.raises(ValueError):
        divider.scheduled_periods(((12, 10, 35),))
    with pytest.raises(ValueError):
        divider.scheduled_periods(((12, 10, 34), (13, 35, 61)))


def test_bench_schedule_has_17_periods():
    openings, ratios = divider.scheduled_periods(divider.SCHEDULE)
    assert len(ratios) == 17
    assert openings[0] == 39 and openings[-1] + ratios[-1] == 277


def test_bench_schedule_has_every_ratio_before_during_and_after_nor():
    ratios = [n for n, _, _ in divider.SCHEDULE]
    assert ratios[:5] == [12, 13, 14, 15, 16]
    assert ratios[5:10] == [12, 13, 14, 15, 16]
    assert sorted(ratios[10:]) == [12, 13, 14, 15]


def test_ratio_errors_counts_wrong_and_missing_periods():
    ck = np.arange(1, 80) * NS
    schedule = ((12, 10, 34), (13, 34, 60))
    good = np.array([10, 22, 34, 47, 60]) + 0.15
    assert divider.ratio_errors(ck, good * NS, schedule) == (0, 4)
    # one div edge a ck period late: the periods on both sides are wrong
    assert divider.ratio_errors(ck, (good + [0, 0, 1, 0, 0]) * NS, schedule)[0] == 2
    # a period a ck period long puts every later edge off the schedule
    assert divider.ratio_errors(ck, (good + [0, 0, 1, 1, 1]) * NS, schedule)[0] == 3
    # div stops after the second period
    assert divider.ratio_errors(ck, good[:3] * NS, schedule) == (2, 4)
    # div at half the ratio: an extra edge inside every period
    half = np.array([10, 16, 22, 28, 34, 40.5, 47, 53.5, 60]) + 0.15
    assert divider.ratio_errors(ck, np.floor(half) * NS + 0.15 * NS, schedule)[0] == 4
    # no div at all
    assert divider.ratio_errors(ck, np.array([]), schedule) == (4, 4)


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
    result = divider.analyse(synthetic_run(), SMALL)
    assert result["errors"] == 0
    assert result["cycles"] == 6
    assert result["delays"]["static"] == pytest.approx(0.3 * NS, abs=0.01 * NS)
    assert result["delays"]["nor"] == pytest.approx(0.4 * NS, abs=0.01 * NS)


def test_analyse_finds_a_long_period_and_keeps_modes_apart():
    result = divider.analyse(synthetic_run(static_delay=0.45, nor_delay=0.35, openings=[10, 22, 34, 46, 58, 70, 83, 97]), SMALL)
    assert result["errors"] == 1
    assert result["cycles"] == 6
    assert result["delays"]["static"] == pytest.approx(0.45 * NS, abs=0.01 * NS)
    assert result["delays"]["nor"] == pytest.approx(0.35 * NS, abs=0.01 * NS)


def test_analyse_counts_the_periods_of_a_stopped_divider():
    result = divider.analyse(synthetic_run(openings=[10, 22, 34, 46, 58]), SMALL)
    assert result["errors"] == 3
    assert result["cycles"] == 6


def test_schedule_that_disagrees_with_the_codes_fails():
    with pytest.raises(wave.WaveError):
        divider.analyse(synthetic_run(), ((12, 22, 58), (13, 58, 97)))


def test_run_shorter_than_the_schedule_fails():
    with pytest.raises(wave.WaveError):
        divider.analyse(synthetic_run(), ((12, 22, 70), (13, 70, 109)))


@pytest.mark.parametrize("fall_extra, static_worst", [(0.1, 0.4), (-0.04, 0.3)])
def test_worst_delay_takes_the_slower_edge(fall_extra, static_worst):
    result = divider.analyse(synthetic_run(fall_extra=fall_extra), SMALL)
    assert result["delays"]["static"] == pytest.approx(static_worst * NS, abs=0.01 * NS)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_over_runs_takes_the_largest(swap):
    first = {"delays": {"static": 300e-12, "nor": 520e-12}, "ck_to_div": [150e-12, 210e-12]}
    second = {"delays": {"static": 450e-12, "nor": 380e-12}, "ck_to_div": [260e-12, 120e-12]}
    runs = [second, first] if swap else [first, second]
    worst = divider.worst_over_runs(runs)
    assert worst["static"] == pytest.approx(450e-12)
    assert worst["nor"] == pytest.approx(520e-12)
    assert worst["ck_to_div"] == pytest.approx(260e-12)


def test_worst_over_runs_needs_both_prescalers():
    with pytest.raises(wave.WaveError):
        divider.worst_over_runs([{"delays": {"static": 300e-12}, "ck_to_div": [150e-12]}])


@pytest.fixture(scope="module")
def bench_tables():
    return {
        "good": bench_run(),
        "slow": bench_run(static_delay=0.45, nor_delay=0.55),
    }


def write_runs(folder, tables):
    for name, table in zip(divider.RUNS, tables):
        write_table(folder / name, table)


def test_post_prints_each_figure_once(tmp_path, bench_tables):
    write_runs(tmp_path, [bench_tables["good"], bench_tables["good"]])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["ratio_errors"] == 0
    assert values["cycles_checked"] == 34
    assert values["delay_static_ps"] == pytest.approx(300, abs=10)
    assert values["delay_nor_ps"] == pytest.approx(400, abs=10)
    assert values["ck_to_div_ps"] == pytest.approx(150, abs=10)
    assert values["ck_to_div_step_ps"] == pytest.approx(0, abs=10)
    assert values["power_mw"] == pytest.approx(0.12, rel=0.01)


@pytest.mark.parametrize("slow_first", [False, True])
def test_post_reports_the_slower_run(tmp_path, bench_tables, slow_first):
    order = ["slow", "good"] if slow_first else ["good", "slow"]
    write_runs(tmp_path, [bench_tables[name] for name in order])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["delay_static_ps"] == pytest.approx(450, abs=10)
    assert values["delay_nor_ps"] == pytest.approx(550, abs=10)


@pytest.fixture(scope="module")
def stopped():
    return bench_run(openings=[23, 39, 51, 63])


def test_post_counts_a_divider_that_stops(tmp_path, bench_tables, stopped):
    write_runs(tmp_path, [bench_tables["good"], stopped])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["ratio_errors"] == 15
    assert values["cycles_checked"] == 34


def test_post_does_not_pass_a_divider_that_stops_at_1000_mhz(tmp_path, bench_tables, stopped):
    write_runs(tmp_path, [stopped, bench_tables["good"]])
    done = run_post(tmp_path)
    assert done.returncode != 0 or figures(done.stdout)["ratio_errors"] == 15


def test_missing_file_fails(tmp_path):
    write_table(tmp_path / "divider_1000.txt", bench_run())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ratio_errors" not in done.stdout


def test_garbled_file_fails(tmp_path, bench_tables):
    write_runs(tmp_path, [bench_tables["good"], bench_tables["good"]])
    path = tmp_path / "divider_750.txt"
    path.write_text(path.read_text()[:5000] + "\n1.0e-9 oops\n")
    assert run_post(tmp_path).returncode != 0


def test_flat_div_fails():
    table = synthetic_run()
    table["v(div)"] = np.zeros_like(table["time"])
    with pytest.raises(wave.WaveError):
        divider.analyse(table, SMALL)
