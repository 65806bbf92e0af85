import numpy as np
import pytest

from krinor import wave
from krinor.post import fallback

VDD = 1.2


def square(t, edges, width, rise=20e-12):
    """0/VDD pulses of the given width starting at each edge, with linear edges."""
    v = np.zeros_like(t)
    for edge in edges:
        up = np.clip((t - edge) / rise, 0, 1)
        down = np.clip((t - edge - width) / rise, 0, 1)
        v += VDD * (up - down)
    return v


def divider_run(frequency, modulus, pattern=None, delay=250e-12, top=1.0, current=-1e-4, cycles=80):
    """Columns of a synthetic run: ck, en rising at 3.3 periods, out divided by the pattern."""
    period = 1 / frequency
    t = np.arange(0, cycles * period, period / 50)
    ck_edges = (np.arange(cycles) + 0.5) * period
    pattern = pattern or [modulus] * 40
    out_edges, edge = [], 4
    for count in pattern:
        if edge >= cycles:
            break
        out_edges.append(ck_edges[edge] + delay)
        edge += count
    # out falls 40 ps later than it rises, so a swapped edge shows in the delay
    out = square(t, out_edges, 2 * period + 40e-12) * top
    return {
        "time": t,
        "v(ck)": square(t, ck_edges, period / 2),
        "v(out)": out,
        "v(en)": VDD * np.clip((t - 3.3 * period) / 40e-12, 0, 1),
        "v(sel5)": np.full_like(t, VDD if modulus == 5 else 0.0),
        "v(vdd)": np.full_like(t, VDD),
        "i(vdut)": np.full_like(t, current),
    }


def write_run(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# one output period's verdict

def test_divide_by_five_passes_only_as_five():
    run = divider_run(1e9, 5)
    assert fallback.divides(run, 1e9, 5)
    assert not fallback.divides(run, 1e9, 4)


def test_divide_by_four_passes_only_as_four():
    run = divider_run(1.5e9, 4)
    assert fallback.divides(run, 1.5e9, 4)
    assert not fallback.divides(run, 1.5e9, 5)


def test_one_long_period_fails():
    assert not fallback.divides(divider_run(1e9, 5, [5] * 8 + [6] + [5] * 10), 1e9, 5)


def test_one_short_period_fails():
    assert not fallback.divides(divider_run(1e9, 4, [4] * 9 + [3] + [4] * 10), 1e9, 4)


def test_short_period_during_warmup_is_ignored():
    assert fallback.divides(divider_run(1e9, 5, [3] + [5] * 20), 1e9, 5)


def test_partial_swing_fails():
    assert not fallback.divides(divider_run(1e9, 5, top=0.8), 1e9, 5)


def test_too_few_periods_fails():
    assert not fallback.divides(divider_run(1e9, 5, cycles=40), 1e9, 5)


def test_wrong_listed_frequency_is_an_error():
    with pytest.raises(wave.WaveError):
        fallback.divides(divider_run(1e9, 5), 1.25e9, 5)


def test_clock_without_edges_is_an_error():
    run = divider_run(1e9, 5)
    run["v(ck)"] = np.zeros_like(run["time"])
    with pytest.raises(wave.WaveError):
        fallback.divides(run, 1e9, 5)


# the range

def sweep(passing, frequencies):
    results = []
    for frequency in frequencies:
        results.append((frequency, 5, passing(frequency)))
        if passing(frequency):
            results.append((frequency, 4, True))
    return results


def test_range_top_and_bottom():
    frequencies = [100e6, 300e6, 750e6, 937.5e6, 1.5e9, 2.0e9, 2.02e9, 2.5e9]
    results = sweep(lambda f: f <= 2.0e9, frequencies)
    assert fallback.correct_range(results) == (100e6, 2.0e9)
    assert fallback.correct_range(results[::-1]) == (100e6, 2.0e9)


def test_range_bottom_above_lowest_swept():
    frequencies = [100e6, 280e6, 300e6, 750e6, 1.0e9, 1.02e9]
    results = sweep(lambda f: 300e6 <= f <= 1.0e9, frequencies)
    assert fallback.correct_range(results) == (300e6, 1.0e9)


def test_range_needs_both_moduli():
    frequencies = [100e6, 750e6, 1.0e9, 1.02e9]
    results = sweep(lambda f: True, frequencies)
    results = [row if row[:2] != (1.02e9, 4) else (1.02e9, 4, False) for row in results]
    assert fallback.correct_range(results) == (100e6, 1.0e9)


def test_range_bottom_with_no_run_below_it_is_an_error():
    with pytest.raises(wave.WaveError, match="bottom"):
        fallback.correct_range(sweep(lambda f: f <= 1.0e9, [300e6, 750e6, 1.0e9, 1.02e9]))


def test_range_fails_at_anchor():
    results = sweep(lambda f: f < 700e6, [100e6, 300e6, 750e6, 937.5e6])
    assert fallback.correct_range(results) == (0.0, 0.0)


def test_unresolved_top_is_an_error():
    with pytest.raises(wave.WaveError):
        fallback.correct_range(sweep(lambda f: f < 1.2e9, [100e6, 750e6, 1.0e9, 1.5e9]))


def test_missing_divide_by_four_is_an_error():
    with pytest.raises(wave.WaveError):
        fallback.correct_range([(750e6, 5, True), (100e6, 5, True), (100e6, 4, True)])


def test_no_anchor_is_an_error():
    with pytest.raises(wave.WaveError):
        fallback.correct_range(sweep(lambda f: True, [100e6, 1.0e9]))


# power and delay

def test_power_and_delay():
    power, delay = fallback.power_and_delay(divider_run(1e9, 5, delay=300e-12, current=-2e-4), 1e9)
    assert power == pytest.approx(0.24e-3, rel=1e-3)
    assert delay == pytest.approx(300e-12, abs=2e-12)


def test_supply_sinking_current_is_an_error():
    with pytest.raises(wave.WaveError):
        fallback.power_and_delay(divider_run(1e9, 5, current=2e-4), 1e9)


# the whole script

def bench_folder(folder, top_hz=2.0e9, bottom_hz=100e6):
    frequencies = [750e6, 300e6, 100e6, 280e6, 1.5e9, top_hz, top_hz + 20e6]
    rows = ["# file frequency_hz modulus verdict"]
    for index, frequency in enumerate(frequencies):
        for modulus in (5, 4):
            passing = bottom_hz <= frequency <= top_hz
            pattern = None if passing else [modulus + 1] * 40
            name = f"fallback_run_{index}_{modulus}.txt"
            write_run(folder / name, divider_run(frequency, modulus, pattern))
            rows.append(f"{name} {frequency:.6g} {modulus} {int(passing)}")
            if not passing:
                break
    (folder / "fallback_runs.txt").write_text("\n".join(rows) + "\n")
    write_run(folder / "fallback_power.txt", divider_run(1e9, 5, delay=220e-12, current=-1e-4))


def figures(text):
    lines = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_main_prints_each_figure_once_and_marks_a_bottom_at_the_floor(tmp_path, capsys):
    # The counter passes at the search's 100 MHz floor, so f_min_mhz is the floor, a bound.
    bench_folder(tmp_path)
    fallback.main(tmp_path)
    printed = capsys.readouterr().out
    assert figures(printed) == pytest.approx(
        {"f_max_mhz": 2000.0, "f_min_mhz": 100.0, "f_min_at_floor": 1, "power_mw": 0.12,
         "delay_ps": 220.0}, rel=1e-2)
    assert len(printed.splitlines()) == 5


def test_main_prints_a_bottom_above_the_floor(tmp_path, capsys):
    bench_folder(tmp_path, bottom_hz=300e6)
    fallback.main(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["f_min_mhz"] == 300.0 and values["f_min_at_floor"] == 0


def test_main_missing_run_file_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "fallback_run_3_4.txt").unlink()
    with pytest.raises(wave.WaveError):
        fallback.main(tmp_path)


def test_main_missing_power_run_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "fallback_power.txt").unlink()
    with pytest.raises(wave.WaveError):
        fallback.main(tmp_path)


def test_main_garbled_list_fails(tmp_path):
    bench_folder(tmp_path)
    with open(tmp_path / "fallback_runs.txt", "a") as runs:
        runs.write("fallback_run_0_5.txt 750e6 five 1\n")
    with pytest.raises(wave.WaveError):
        fallback.main(tmp_path)


def test_main_empty_folder_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        fallback.main(tmp_path)


def test_main_garbled_waveform_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "fallback_run_0_5.txt").write_text("time v(ck) v(out)\n0 0 0\n1e-12 nan 0\n")
    with pytest.raises(wave.WaveError):
        fallback.main(tmp_path)


def test_main_silent_counter_at_anchor_fails(tmp_path):
    bench_folder(tmp_path)
    run = divider_run(750e6, 5)
    run["v(out)"] = np.zeros_like(run["time"])
    write_run(tmp_path / "fallback_run_0_5.txt", run)
    with pytest.raises(wave.WaveError):
        fallback.main(tmp_path)
