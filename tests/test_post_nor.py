import numpy as np
from signals import logic
import pytest

from krinor import wave
from krinor.post import nor

VDD = 1.2
EDGE = 30e-12


square = logic


def divider_run(frequency, modulus, delay=150e-12, current=200e-6, start=2, pulses=None,
                high_level=1.0, cycles=None):
    """Columns of an ideal counter run: out rises delay after ck rise start, then every modulus.

    Samples are a hundred a period plus a fine comb around every edge, as ngspice takes them.
    """
    period = 1 / frequency
    cycles = cycles or 7 + 9 * modulus
    ck_rises = np.arange(cycles) * period + 50e-12
    enable = 2.25 * period
    after = ck_rises[ck_rises > enable]
    launches = after[start - 1 :: modulus]
    if pulses is not None:
        launches = launches[pulses]
    out_rises = launches + delay
    edges = np.concatenate([ck_rises, ck_rises + period / 2, [enable], out_rises,
                            out_rises + 2 * period])
    comb = (edges[:, None] + np.linspace(-2 * EDGE, 2 * EDGE, 9)).ravel()
    t = np.union1d(np.arange(0, cycles * period, period / 100), comb[comb > 0])
    out = square(t, out_rises, out_rises + 2 * period)
    if high_level != 1.0:
        runt = (t > out_rises[3] - EDGE) & (t < out_rises[3] + 2 * period + EDGE)
        out[runt] *= high_level
    return {
        "time": t,
        "v(vdd)": np.full_like(t, VDD),
        "v(ck)": square(t, ck_rises, ck_rises + period / 2),
        "v(en)": square(t, [enable], []),
        "v(out)": out,
        "i(vnor)": np.full_like(t, -current),
    }


def write_run(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("modulus", [4, 5])
def test_a_good_counter_passes_with_its_delay_and_power(modulus):
    ok, reason, delay, power = nor.check(divider_run(1e9, modulus, delay=170e-12), modulus)
    assert ok, reason
    assert delay == pytest.approx(170e-12, abs=2e-12)
    assert power == pytest.approx(VDD * 200e-6, rel=1e-3)


def test_divide_by_four_is_not_divide_by_five():
    ok, reason, _, _ = nor.check(divider_run(1e9, 4), 5)
    assert not ok
    assert "4" in reason


def test_a_missing_output_pulse_fails():
    keep = [0, 1, 2, 3, 5, 6, 7, 8, 9, 10, 11]
    ok, reason, _, _ = nor.check(divider_run(1e9, 4, pulses=keep, cycles=60), 4)
    assert not ok
    assert "8" in reason


@pytest.mark.parametrize("start", [1, 3])
def test_a_start_on_the_wrong_ck_edge_fails(start):
    ok, reason, _, _ = nor.check(divider_run(1e9, 5, start=start), 5)
    assert not ok
    assert "first out rise" in reason


def test_a_runt_output_period_fails():
    ok, reason, _, _ = nor.check(divider_run(1e9, 4, high_level=0.8), 4)
    assert not ok
    assert "full swing" in reason


def test_too_few_output_periods_fail():
    ok, _, _, _ = nor.check(divider_run(1e9, 4, pulses=slice(0, 6)), 4)
    assert not ok


def test_a_clock_with_no_edges_is_an_error():
    run = divider_run(1e9, 4)
    run["v(ck)"] = np.zeros_like(run["time"])
    with pytest.raises(wave.WaveError):
        nor.check(run, 4)


def test_range_is_the_passing_run_around_one_gigahertz():
    passing = {600: True, 700: False, 800: True, 900: True, 1000: True, 1100: True,
               1150: False, 1200: True}
    assert nor.correct_range(passing) == (800, 1100)


def test_range_needs_one_gigahertz_to_pass():
    with pytest.raises(wave.WaveError):
        nor.correct_range({900: True, 1000: False, 1100: True})
    with pytest.raises(wave.WaveError):
        nor.correct_range({900: True, 1100: True})


WALK = [1, 3, 10, 30, 100, 200, 500, 750, 1000, 1250, 1500, 2000, 2500,
        3000, 3500, 4000, 4500, 5000, 5500, 6000, 7000, 8000]


def test_range_runs_to_the_floor_and_the_ceiling():
    assert nor.correct_range({frequency: True for frequency in WALK}) == (1, 8000)


@pytest.mark.parametrize("failing, expected", [(1250, (1, 1000)), (500, (750, 8000)),
                                               (3000, (1, 2500)), (100, (200, 8000))])
def test_one_failure_inside_the_walk_breaks_the_range_there(failing, expected):
    passing = {frequency: frequency != failing for frequency in WALK}
    assert nor.correct_range(passing) == expected


def test_a_range_end_with_no_run_beyond_it_is_an_error():
    with pytest.raises(wave.WaveError, match="bottom"):
        nor.correct_range({500: True, 1000: True, 1500: True, 1525: False})
    with pytest.raises(wave.WaveError, match="top"):
        nor.correct_range({1: True, 1000: True, 1500: True})
    with pytest.raises(wave.WaveError, match="bottom"):
        nor.correct_range({100: True, 1000: True, 8000: True})


def weaken_clock(run, low, high):
    """The run with ck swinging only from low to high, as fractions of the supply."""
    run["v(ck)"] = VDD * low + (high - low) * run["v(ck)"]
    return run


def test_a_full_clock_swings():
    assert nor.clock_swings(divider_run(1e9, 4)) == (True, "")
    assert nor.clock_swings(weaken_clock(divider_run(1e9, 4), 0.15, 0.85))[0]


@pytest.mark.parametrize("low, high", [(0.25, 0.75), (0.1, 0.75), (0.25, 0.9)])
def test_a_clock_short_of_twenty_or_eighty_percent_fails(low, high):
    ok, reason = nor.clock_swings(weaken_clock(divider_run(1e9, 4), low, high))
    assert not ok
    assert "ck from" in reason


def test_one_short_clock_cycle_fails():
    run = divider_run(1e9, 5)
    t = run["time"]
    cycle = (t > 20.2e-9) & (t < 21.2e-9)
    run["v(ck)"][cycle] = 0.5 * VDD + 0.5 * (run["v(ck)"][cycle] - 0.5 * VDD)
    ok, reason = nor.clock_swings(run)
    assert not ok
    assert "2.0" in reason


def test_a_clock_that_stops_after_en_fails_the_clock_check():
    run = divider_run(1e9, 4)
    run["v(ck)"][run["time"] > 2.5e-9] = 0.5 * VDD
    assert nor.clock_swings(run) == (False, "0 ck rises after en")


def fill(folder, frequencies, current=None, delay=None, broken=(), weak=()):
    for frequency in frequencies:
        for modulus in (4, 5):
            amps = (current or {}).get(modulus, 200e-6)
            seconds = (delay or {}).get(modulus, 150e-12)
            divides_by = 9 - modulus if frequency in broken else modulus
            run = divider_run(frequency * 1e6, divides_by, current=amps, delay=seconds)
            if frequency in weak:
                run = weaken_clock(run, 0.3, 0.7)
            write_run(folder / f"nor_{frequency:g}_{modulus}.txt", run)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


NAMES = ["delay_ps", "f_max_at_ceiling", "f_max_by_clock", "f_max_mhz", "f_min_at_floor",
         "f_min_by_clock", "f_min_mhz", "power_mw"]


@pytest.mark.parametrize("larger", [4, 5])
def test_main_prints_each_figure_once_and_the_worse_modulus(tmp_path, monkeypatch, capsys, larger):
    smaller = 9 - larger
    fill(tmp_path, [1, 500, 750, 1000, 1250, 1500, 1525], {larger: 300e-6, smaller: 100e-6},
         {larger: 150e-12, smaller: 90e-12}, broken=[1525])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() == 0
    printed = capsys.readouterr().out
    assert sorted(line.split(" = ")[0] for line in printed.splitlines()) == NAMES
    values = figures(printed)
    assert values["f_min_mhz"] == 1 and values["f_min_at_floor"] == 1
    assert values["f_max_mhz"] == 1500 and values["f_max_at_ceiling"] == 0
    assert values["f_min_by_clock"] == 0 and values["f_max_by_clock"] == 0
    assert values["power_mw"] == pytest.approx(VDD * 300e-3, rel=1e-3)
    assert values["delay_ps"] == pytest.approx(150, abs=2)


def test_main_marks_the_ceiling_and_a_bottom_above_the_floor(tmp_path, monkeypatch, capsys):
    fill(tmp_path, [100, 475, 500, 750, 1000, 1250, 1500, 2000, 4000, 8000], delay={4: 50e-12, 5: 50e-12},
         broken=[100, 475])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["f_min_mhz"] == 500 and values["f_min_at_floor"] == 0
    assert values["f_max_mhz"] == 8000 and values["f_max_at_ceiling"] == 1
    assert values["f_min_by_clock"] == 0 and values["f_max_by_clock"] == 0


def test_main_reads_a_bottom_in_fractions_of_a_megahertz(tmp_path, monkeypatch, capsys):
    fill(tmp_path, [1.2, 1.3, 3, 500, 750, 1000, 1250, 1500, 1600], broken=[1.2, 1600])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["f_min_mhz"] == 1.3 and values["f_min_at_floor"] == 0
    assert values["f_max_mhz"] == 1500


@pytest.mark.parametrize("weak, by_clock", [([2600], 1), ([], 0)])
def test_main_says_when_the_bench_clock_ends_the_range(tmp_path, monkeypatch, capsys, weak,
                                                       by_clock):
    fill(tmp_path, [1, 1.5, 500, 750, 1000, 1250, 1500, 2500, 2600], broken=[1, 2600], weak=weak)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["f_max_mhz"] == 2500 and values["f_max_at_ceiling"] == 0
    assert values["f_max_by_clock"] == by_clock
    assert values["f_min_mhz"] == 1.5 and values["f_min_by_clock"] == 0


def test_main_fails_when_the_clock_fails_at_one_gigahertz(tmp_path, monkeypatch):
    fill(tmp_path, [1, 500, 750, 1000, 1250, 1500, 2000], broken=[1, 2000], weak=[1000])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() != 0


def test_main_fails_when_a_named_frequency_never_ran(tmp_path, monkeypatch):
    fill(tmp_path, [100, 500, 750, 1000, 1500, 1525], broken=[1525])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() != 0


def test_main_fails_on_a_garbled_run(tmp_path, monkeypatch):
    fill(tmp_path, [1000])
    (tmp_path / "nor_1000_5.txt").write_text("time v(ck)\n0 1.2\n1e-9 zz\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() != 0


def test_main_fails_on_a_run_without_its_supply_current(tmp_path, monkeypatch):
    fill(tmp_path, [1, 500, 750, 1000, 1250, 1500, 2000], broken=[1, 2000])
    run = divider_run(1e9, 4)
    del run["i(vnor)"]
    write_run(tmp_path / "nor_1000_4.txt", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() != 0


def test_main_fails_on_a_garbled_run_name(tmp_path, monkeypatch):
    fill(tmp_path, [1, 500, 750, 1000, 1250, 1500, 2000], broken=[1, 2000])
    (tmp_path / "nor_1.2.5_4.txt").write_text((tmp_path / "nor_1000_4.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() != 0


def test_main_fails_on_a_missing_modulus(tmp_path, monkeypatch):
    fill(tmp_path, [1000])
    (tmp_path / "nor_1000_4.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() != 0


def test_main_fails_with_no_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nor.main() != 0


def test_main_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert nor.main() != 0
