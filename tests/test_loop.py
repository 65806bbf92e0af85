import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from krinor import loop

PERIOD = 16e-9
VDD = 1.2


def square(t, period, delay, duty=0.5):
    return np.where(((t - delay) % period) < duty * period, VDD, 0.0)


def edges_wave(t, rises, width):
    """High for width after each rise."""
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + width)] = VDD
    return v


def test_crossings_on_a_ramp_and_edge_kinds():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 0.0, 1.2])
    assert np.allclose(loop.crossings(t, v, 0.3, "rise"), [0.25, 2.25])
    assert np.allclose(loop.crossings(t, v, 0.3, "fall"), [1.75])


def test_crossings_refuse_mismatched_input():
    with pytest.raises(loop.LoopError):
        loop.crossings(np.arange(3.0), np.arange(4.0), 0.5)
    with pytest.raises(loop.LoopError):
        loop.crossings(np.array([]), np.array([]), 0.5)


def test_offsets_sign_follows_the_late_edge():
    refs = np.array([0.0, 16e-9, 32e-9])
    late = loop.offsets(refs, refs + 30e-12)
    early = loop.offsets(refs, refs - 30e-12)
    assert np.allclose(late, 30e-12) and np.allclose(early, -30e-12)


def test_offsets_take_the_nearer_edge_and_mark_missing_ones():
    refs = np.array([0.0, 16e-9, 32e-9])
    divs = np.array([-100e-12, 16e-9 + 40e-12, 16e-9 + 2e-9])
    result = loop.offsets(refs, divs)
    assert np.isclose(result[0], -100e-12) and np.isclose(result[1], 40e-12)
    assert np.isnan(result[2])


def test_offsets_without_divider_edges_are_all_missing():
    assert np.all(np.isnan(loop.offsets(np.array([0.0, 16e-9]), np.array([]))))


def test_sample_refuses_times_outside():
    t = np.array([0.0, 1.0])
    assert np.allclose(loop.sample(t, np.array([0.0, 2.0]), [0.25]), [0.5])
    with pytest.raises(loop.LoopError):
        loop.sample(t, np.array([0.0, 2.0]), [1.5])


def test_lock_states_read_mid_cycle():
    t = np.linspace(0, 5 * PERIOD, 5001)
    refs = np.arange(6) * PERIOD
    lock = np.where((t > 2.1 * PERIOD) & (t < 3.1 * PERIOD), VDD, 0.0)
    assert list(loop.lock_states(t, lock, refs, VDD / 2)) == [False, False, True, False, False]


def test_lock_drops_count_only_after_first_lock():
    refs = np.arange(9) * PERIOD
    locked = np.array([False, False, True, True, False, True, False, False])
    assert loop.lock_drops(refs, locked, 2 * PERIOD) == 3
    assert loop.lock_drops(refs, locked, 5 * PERIOD) == 2


def test_lock_drops_fail_without_a_cycle_after_lock():
    with pytest.raises(loop.LoopError):
        loop.lock_drops(np.arange(4) * PERIOD, np.array([True] * 3), 10 * PERIOD)


def test_nor_cycles_stop_at_the_first_bad_cycle():
    refs = np.arange(11) * PERIOD
    locked = np.array([True] * 10)
    good = np.zeros(10)
    assert loop.nor_cycles(refs, locked, good, 3.5 * PERIOD) == 6
    locked[7] = False
    assert loop.nor_cycles(refs, locked, good, 3.5 * PERIOD) == 3
    missing = good.copy()
    missing[5] = np.nan
    assert loop.nor_cycles(refs, np.array([True] * 10), missing, 3.5 * PERIOD) == 1


def test_nor_cycles_need_the_prescaler_count():
    refs = np.arange(11) * PERIOD
    counts = np.array([4] * 10)
    counts[8] = 5
    assert loop.nor_cycles(refs, np.array([True] * 10), np.zeros(10), 2.5 * PERIOD, counts, 4) == 5


def test_worst_offset_in_both_orders():
    values = np.array([10e-12, -40e-12, 20e-12, 5e-12])
    assert loop.worst_offset(values, 0, 4) == pytest.approx(40e-12)
    assert loop.worst_offset(values[::-1], 0, 4) == pytest.approx(40e-12)
    assert loop.worst_offset(values, 2, 2) == pytest.approx(20e-12)


def test_worst_offset_fails_short_or_missing():
    with pytest.raises(loop.LoopError):
        loop.worst_offset(np.zeros(5), 2, 4)
    with pytest.raises(loop.LoopError):
        loop.worst_offset(np.array([0.0, np.nan, 0.0]), 0, 3)


def test_min_pulse_finds_a_narrow_high_and_a_narrow_low():
    t = np.arange(0, 40e-9, 1e-12)
    rises = np.arange(0, 40e-9, 1e-9)
    for narrow in ("high", "low"):
        widths = np.full(len(rises), 0.5e-9)
        widths[20] = 0.3e-9 if narrow == "high" else 0.7e-9
        v = np.zeros_like(t)
        for rise, width in zip(rises, widths):
            v[(t >= rise) & (t < rise + width)] = VDD
        assert loop.min_pulse_pct(t, v, VDD / 2, 5e-9, 35e-9) == pytest.approx(30.0, abs=0.3)


def test_min_pulse_ignores_pulses_outside_the_window():
    t = np.arange(0, 40e-9, 1e-12)
    v = square(t, 1e-9, 0.0)
    v[(t >= 2e-9) & (t < 2.4e-9)] = 0.0
    assert loop.min_pulse_pct(t, v, VDD / 2, 10e-9, 30e-9) == pytest.approx(50.0, abs=0.3)


def test_min_pulse_fails_on_a_still_output():
    t = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(loop.LoopError):
        loop.min_pulse_pct(t, np.zeros_like(t), VDD / 2, 0, 40e-9)


def test_average_power_of_a_known_waveform():
    t = np.linspace(0, 4 * PERIOD, 4001)
    power = 5e-3 + 2e-3 * np.sin(2 * np.pi * t / PERIOD)
    assert loop.average_power(t, power, PERIOD, 3 * PERIOD) == pytest.approx(5e-3, rel=1e-4)
    ramp = t / t[-1] * 8e-3
    assert loop.average_power(t, ramp, 0, t[-1] / 2) == pytest.approx(2e-3, rel=1e-4)


def test_average_power_fails_outside_the_run():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(loop.LoopError):
        loop.average_power(t, np.ones(11), 0.5e-6, 2e-6)


def test_counts_per_cycle():
    refs = np.arange(4) * PERIOD
    pn = np.concatenate([np.arange(4) * 4e-9 + 1e-9, PERIOD + np.arange(5) * 3.2e-9 + 0.5e-9, 2 * PERIOD + np.arange(3) * 4e-9 + 1e-9])
    assert list(loop.counts_per_cycle(refs, pn)) == [4, 5, 3]


def synthetic_run(switch_cycle=30, cycles=60, drop=None, late_ps=None, stop_edge=None):
    """Waves of a settling run that locks at cycle 10, switches at switch_cycle and holds."""
    step = 5e-12
    refs = 2e-9 + np.arange(cycles) * PERIOD
    stop = cycles * PERIOD + 1e-9 if stop_edge is None else refs[stop_edge] + 60e-12
    t = np.arange(0, stop, step)
    offsets = np.where(np.arange(cycles) < 10, 200e-12 * np.exp(-np.arange(cycles) / 3), 10e-12)
    offsets[switch_cycle + 2] = -60e-12
    if late_ps is not None:
        offsets[-5] = late_ps * 1e-12
    waves = {"time": t}
    waves["v(ref)"] = edges_wave(t, refs, 8e-9)
    waves["v(div)"] = edges_wave(t, refs + offsets, 4e-9)
    lock = (t > refs[10] + 1e-9)
    if drop is not None:
        lock &= ~((t > refs[drop] + 1e-9) & (t < refs[drop + 2] + 1e-9))
    waves["v(lock)"] = np.where(lock, VDD, 0.0)
    waves["v(sel_nor)"] = np.where(t > refs[switch_cycle] + 0.1e-9, VDD, 0.0)
    return waves


def test_settle_measure_a_clean_run():
    figures, info = loop.settle_measure(synthetic_run(), VDD)
    assert figures["nor_cycles"] == 28
    assert figures["lock_drops"] == 0
    assert figures["hold_error_ps"] == pytest.approx(10, abs=1)
    assert figures["switch_error_ps"] == pytest.approx(60, abs=1)


def test_settle_measure_sees_drops_and_a_late_edge():
    figures, _ = loop.settle_measure(synthetic_run(drop=40, late_ps=-90), VDD)
    assert figures["lock_drops"] == 2
    assert figures["nor_cycles"] == 9
    assert figures["hold_error_ps"] == pytest.approx(90, abs=1)


def test_settle_measure_fails_when_the_switch_never_comes():
    waves = synthetic_run()
    waves["v(sel_nor)"] = np.zeros_like(waves["time"])
    with pytest.raises(loop.LoopError):
        loop.settle_measure(waves, VDD)


def test_settle_measure_fails_when_the_run_ends_too_soon_after_the_switch():
    with pytest.raises(loop.LoopError):
        loop.settle_measure(synthetic_run(switch_cycle=50), VDD)


def test_settle_measure_fails_on_a_missing_column():
    waves = synthetic_run()
    del waves["v(lock)"]
    with pytest.raises(loop.LoopError):
        loop.settle_measure(waves, VDD)


@pytest.mark.parametrize("hold", [16, 18])
def test_run_end_and_figures_agree(hold):
    # The bench top counts reference edges with sel_nor high from the edge after the switch and ends the
    # run just after the stop_held(hold)-th; the figures must then see exactly hold whole NOR cycles.
    switch_cycle = 20
    stop_edge = switch_cycle + loop.stop_held(hold)
    figures, _ = loop.settle_measure(synthetic_run(switch_cycle=switch_cycle, cycles=stop_edge + 3,
                                                   stop_edge=stop_edge), VDD, hold=hold)
    assert figures["nor_cycles"] == hold


def test_a_run_ended_one_edge_early_fails():
    switch_cycle, hold = 20, loop.HOLD_CYCLES
    stop_edge = switch_cycle + loop.stop_held(hold) - 1
    with pytest.raises(loop.LoopError):
        loop.settle_measure(synthetic_run(switch_cycle=switch_cycle, cycles=stop_edge + 3, stop_edge=stop_edge),
                            VDD, hold=hold)


def test_read_waves_round_trip(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" time v(ref) power\n 0 0 1e-3\n 1e-9 1.2 2e-3\n 2e-9 0 1e-3\n")
    waves = loop.read_waves(path)
    assert list(waves) == ["time", "v(ref)", "power"]
    assert waves["power"][1] == 2e-3


@pytest.mark.parametrize("text", ["", " time v(ref)\n 0 0\n", " time v(ref)\n 0 0\n 1 x\n", " time v(ref)\n 0 0\n 1 1 1\n",
                                  " v(ref) v(div)\n 0 0\n 1 1\n", " time v(ref)\n 1 0\n 0 1\n", " time v(ref)\n 0 nan\n 1 1\n"])
def test_read_waves_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.read_waves(path)


def test_read_waves_refuses_a_missing_file(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_waves(tmp_path / "none.txt")


def test_main_fails_without_signoff_variables(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main(["settle"]) == 1
    assert capsys.readouterr().out == ""


def test_main_needs_a_mode(capsys):
    assert loop.main([]) == 2
    assert loop.main(["reset"]) == 2


def test_model_mode_hands_over(monkeypatch):
    import sys
    import types
    seen = {}
    fake = types.ModuleType("krinor.model")
    fake.main = lambda argv: seen.setdefault("argv", argv) and 0
    monkeypatch.setitem(sys.modules, "krinor.model", fake)
    import krinor
    monkeypatch.setattr(krinor, "model", fake, raising=False)
    loop.main(["model", "--x", "1"])
    assert seen["argv"] == ["--x", "1"]


# Transistor run

def ck_and_outputs(periods_div, prescaler_pattern, ck_period=1e-9):
    """ck edges and divider edges with the given divider period lengths in ck edges, and prescaler edges
    every prescaler_pattern ck edges (cycled)."""
    total = sum(periods_div) + 2
    ck = np.arange(total) * ck_period
    div = 0.2e-9 + ck[np.concatenate([[0], np.cumsum(periods_div)])]
    marks, position = [0], 0
    while True:
        position += prescaler_pattern[len(marks) % len(prescaler_pattern)]
        if position >= total:
            break
        marks.append(position)
    prescaler = 0.3e-9 + ck[marks]
    return ck, div, prescaler


def test_count_errors_clean_and_faulty():
    ck, div, ps = ck_and_outputs([16] * 6, [4])
    assert loop.count_errors(ck, div, [ps]) == 0
    ck, div, ps = ck_and_outputs([16, 16, 15, 16, 17], [4, 4, 4, 5])
    fives = int(np.sum(np.round(np.diff(ps) / 1e-9) == 5))
    assert fives > 0
    assert loop.count_errors(ck, div, [ps]) == 2 + fives
    assert loop.count_errors(ck, div, [ps], prescaler_lengths=(4, 5)) == 2


def test_count_errors_counts_every_output_given():
    ck, div, ps = ck_and_outputs([16] * 4, [4])
    _, _, pn = ck_and_outputs([16] * 4, [4, 3])
    assert loop.count_errors(ck, div, [ps, pn]) == loop.count_errors(ck, div, [pn]) > 0


def test_nor_periods_from_the_switch_until_a_wrong_one():
    ck, div, _ = ck_and_outputs([16] * 8 + [15] + [16] * 3, [4])
    assert loop.nor_periods(ck, div, div[2] - 0.1e-9) == 6
    assert loop.nor_periods(ck, div, div[9] + 0.1e-9) == 2
    assert loop.nor_periods(ck, div, div[-1] + 1e-9) == 0


def test_sign_errors_in_both_directions():
    errors = np.array([3.0, -3.0, 1.0, 2.0, -2.5])
    right = np.array([60.0, 66.0, 70.0, 60.0, 66.0])
    integral = np.full(5, 63.0)
    assert loop.sign_errors(errors, right, integral) == 0
    wrong = np.array([66.0, 60.0, 70.0, 64.0, 66.0])
    assert loop.sign_errors(errors, wrong, integral) == 3
    assert loop.sign_errors(-errors, right, integral) == 4


def test_sign_errors_refuse_bad_input():
    with pytest.raises(loop.LoopError):
        loop.sign_errors([1.0, 2.0], [60.0], [63.0, 63.0])
    with pytest.raises(loop.LoopError):
        loop.sign_errors([np.nan], [60.0], [63.0])
    with pytest.raises(loop.LoopError):
        loop.sign_errors([], [], [])


def test_read_trace_and_lookup(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("2002 18 70 71680 -3 1 9 0\n18002 18 69 71700 2 1 10 1\n")
    trace = loop.read_trace(path)
    assert trace[0, 3] == pytest.approx(70.0) and trace[0, 4] == -3
    assert loop.trace_at(trace, [2e-9, 18e-9], 2).tolist() == [70, 69]
    with pytest.raises(loop.LoopError):
        loop.trace_at(trace, [34e-9], 2)
    with pytest.raises(loop.LoopError):
        loop.trace_at(trace, [10e-9], 2)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "2002 18 70 x -3 1 9 0\n"])
def test_read_trace_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.read_trace(path)


def load_edge_offset(first_div, first_reference, delay):
    """div minus ref at the load edge of a run whose reference is delayed by delay."""
    refs = first_reference + delay + np.arange(4) * PERIOD
    return loop.offsets(refs, [first_div])[loop.LOAD_EDGE - 1]


@pytest.mark.parametrize("error", [176e-12, -90e-12])
def test_phase_plan_puts_the_first_divider_edge_late_by_the_error(error):
    # probe of the typical run of 2026-12-22 20:42: first reference edge 2.157 ns, first divider edge 17.914 ns
    delay = loop.phase_plan(first_div=17.914e-9, first_reference=2.157e-9, error=error, divider_period=16e-9)
    assert delay == pytest.approx(17.914e-9 - error - 18.157e-9, abs=1e-15)
    assert load_edge_offset(17.914e-9, 2.157e-9, delay) == pytest.approx(error, abs=1e-15)


def test_phase_plan_with_a_swapped_sign_misses():
    # the same plan with the error's sign swapped starts 352 ps from the plan, which the run's start check refuses
    swapped = 17.914e-9 + 176e-12 - 18.157e-9
    start = load_edge_offset(17.914e-9, 2.157e-9, swapped)
    assert start == pytest.approx(-176e-12, abs=1e-15)
    assert abs(start - 176e-12) > loop.START_TOLERANCE_STEPS * 22e-12


def test_phase_plan_takes_the_next_divider_edge_when_the_first_is_too_early():
    # slow corner of the clean-clone CI run of 2026-12-23: first divider edge at 7.980 ns
    delay = loop.phase_plan(first_div=7.98e-9, first_reference=2.0e-9, error=250e-12, divider_period=16.01e-9)
    assert delay == pytest.approx(7.98e-9 + 16.01e-9 - 250e-12 - 18.0e-9, abs=1e-15)
    assert load_edge_offset(7.98e-9 + 16.01e-9, 2.0e-9, delay) == pytest.approx(250e-12, abs=1e-15)


def test_phase_plan_refuses_when_no_divider_edge_fits():
    with pytest.raises(loop.LoopError):
        loop.phase_plan(first_div=-40e-9, first_reference=2.157e-9, error=176e-12, divider_period=16e-9)


def test_operating_mask_order():
    assert loop.operating_mask({"rst_n"}) == 1 << 27
    assert loop.operating_mask({"done"}) == 1
    assert loop.operating_mask(loop.operating_levels(1, 0, True)) & (1 << (27 - loop.LOOP_OUT.index("band0")))


def test_gain_of_the_design_values_is_one():
    assert loop.gain_q6({"fine_step_hz": 0.4e6}, {"step_s": 25e-12}) == 64
    assert loop.gain_q6({"fine_step_hz": 0.8e6}, {"step_s": 25e-12}) == 128


def test_init_snapshot_reads_the_first_column_of_each_name(tmp_path):
    path = tmp_path / "init.txt"
    path.write_text(" time xpll.xdco.n1 ck xpll.xtdc.a1 time vdco#branch\n"
                    " 0 0.1 0.2 0.3 0 1\n 2e-9 0.4 0.5 0.6 2e-9 2\n 4e-9 0.7 0.8 0.9 4e-9 3\n")
    values = loop.init_snapshot(path, 2e-9)
    assert values == {"xpll.xdco.n1": 0.4, "ck": 0.5}


@pytest.mark.parametrize("text", [" time ck\n 0 1\n 2e-9 1\n", " time xpll.xdco.n1 ck\n 0 1 1\n 2e-9 x 1\n",
                                  " time xpll.xdco.n1 ck\n 0 1 1\n"])
def test_init_snapshot_refuses_bad_files(tmp_path, text):
    path = tmp_path / "init.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.init_snapshot(path, 1e-9)


def test_ring_table_rows():
    dco = {"bands": [0, 63], "f_fine0_hz": [2e9, 0.5e9], "f_fine127_hz": [1.8e9, 0.45e9], "band_for_1ghz": 20,
           "near_fines": [32, 96], "near_hz": [1.01e9, 0.99e9]}
    rows = [line.split() for line in loop.ring_table(dco).splitlines()]
    assert len(rows) == 64 and rows[0][0] == "0" and rows[63][0] == "63"
    assert float(rows[0][1]) == pytest.approx(500.0, rel=1e-6)
    band = [float(x) for x in rows[20][1:]]
    slope = (1 / 0.99e9 - 1 / 1.01e9) / 64 * 1e12
    assert band[0] == pytest.approx(1e12 / 1.01e9 - 32 * slope, rel=1e-6)
    assert band[1] > band[0]


def transistor_run(offsets, narrow_at=None):
    """Waveforms and logic trace of a transistor run that holds the given divider offsets, one a reference
    cycle from the load edge, with the NOR switch at cycle 5 and the counters on the NOR output from the
    divider edge of cycle 6."""
    step = 2e-12
    first = 17.7e-9
    refs = first + np.arange(len(offsets)) * PERIOD
    stop = refs[-1] + PERIOD / 2
    t = np.arange(0.0, stop, step)
    divs = refs + np.asarray(offsets)
    ck = 0.3e-9 + np.arange(int(stop / 1e-9)) * 1e-9
    out = edges_wave(t, ck, 0.5e-9)
    if narrow_at is not None:
        out[(t >= narrow_at + 0.45e-9) & (t < narrow_at + 0.6e-9)] = 0.0
    waves = {
        "time": t, "v(ref)": edges_wave(t, np.concatenate([refs - 2 * PERIOD, refs]), PERIOD / 2),
        "v(div)": edges_wave(t, divs, 2e-9), "v(ck)": edges_wave(t, ck, 0.5e-9),
        "v(ps)": edges_wave(t, ck[::4] + 0.15e-9, 2e-9), "v(xpll.pn)": edges_wave(t, ck[1::4] + 0.15e-9, 2e-9),
        "v(xpll.xcnt.use_nor)": np.where(t > divs[6] + 0.3e-9, VDD, 0.0),
        "v(sel_nor)": np.where(t > refs[5] + 0.1e-9, VDD, 0.0),
        "v(clk_out)": out, **supply_waves(t),
    }
    return waves, refs, divs


# mean power of each supply in mW; the ring's supply swings by 1 mW at 1 GHz about its mean
SUPPLY_MW = {"bias": 0.1, "dco": 0.9, "tdc": 0.3, "nor": 0.25, "static": 0.05, "cnt": 0.2, "mux": 0.15, "spine": 1.05}


def supply_waves(t):
    waves = {f"power_{name}": np.full_like(t, value * 1e-3) for name, value in SUPPLY_MW.items()}
    waves["power_dco"] = waves["power_dco"] + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    waves["power"] = sum(waves.values())
    return waves


def trace_rows(refs, fines, integral):
    return np.array([[round(edge * 1e12) * 1e-12 + 2e-12, 18, fine, integral, 0, 1, 9, 0] for edge, fine in zip(refs, fines)])


TDC = {"step_s": 22e-12, "offset_s": 0.0}
START = [176e-12, 150e-12, 110e-12, 70e-12, 40e-12, 20e-12, 0.0, -10e-12, -20e-12, 10e-12, 5e-12, 0.0]


def test_loop_measure_of_a_known_run():
    waves, refs, divs = transistor_run(START, narrow_at=0.3e-9 + 120e-9)
    # fine below the integral after every late cycle, except once after cycle 2
    fines = [70, 69, 69, 71, 69, 70, 70, 70, 70, 70, 70, 70]
    figures, measured = loop.loop_measure(waves, trace_rows(refs, fines, 70.0), VDD, TDC)
    assert figures["count_errors"] == 0
    assert figures["sign_errors"] == 1
    assert figures["nor_periods"] == 4
    assert figures["min_pulse_pct"] == pytest.approx(45.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(3.0, abs=1e-4)
    for name, value in SUPPLY_MW.items():
        assert figures[f"power_{name}_mw"] == pytest.approx(value, abs=2e-4), name
    assert np.allclose(measured["div_offsets_s"], START, atol=3e-12)
    assert measured["fine_codes"] == fines


def test_supply_power_over_a_window():
    t = np.linspace(0, 100e-9, 100001)
    waves = supply_waves(t)
    waves["power_nor"] = np.where(t < 50e-9, 0.0, 0.5e-3)
    waves["power"] = sum(value for name, value in waves.items() if name != "power")
    total, each = loop.supply_power(t, waves, 40e-9, 90e-9)
    assert each["nor"] == pytest.approx(0.4, rel=1e-3)
    assert each["dco"] == pytest.approx(0.9, abs=1e-6)
    assert total == pytest.approx(sum(each.values()), rel=1e-9)
    assert list(each) == list(loop.SUPPLIES)


@pytest.mark.parametrize("change", ["drop", "total", "swap"])
def test_supply_power_fails_on_a_missing_supply_or_a_wrong_sum(change):
    t = np.linspace(0, 100e-9, 1001)
    waves = supply_waves(t)
    if change == "drop":
        del waves["power_mux"]
    elif change == "total":
        waves["power"] = waves["power"] - waves["power_bias"]
    else:
        # a supply read with the wrong sign
        waves["power_tdc"] = -waves["power_tdc"]
    with pytest.raises(loop.LoopError):
        loop.supply_power(t, waves, 10e-9, 90e-9)


def test_loop_deck_writes_each_supply():
    deck = loop.loop_deck("h.spice", "n.spice", 1.2, "x.vvp", set(), 1e-6, "loop", pll=("p.spice", "kr_pll_loop"))
    for name in loop.SUPPLIES:
        assert f"let power_{name} = -1.2*v{name}#branch" in deck
        assert f" power_{name}" in deck.split("wrdata loop.txt")[1].splitlines()[0]


def test_loop_measure_counts_prescaler_periods_from_the_load_edge():
    waves, refs, divs = transistor_run(START)
    t = waves["time"]
    early = np.concatenate([[0.3e-9 + 1e-9 * 0], 0.3e-9 + np.arange(3, 200, 4) * 1e-9]) + 0.15e-9
    waves["v(ps)"] = edges_wave(t, early[early < t[-1]], 1.5e-9)
    fines = [70] * len(refs)
    figures, _ = loop.loop_measure(waves, trace_rows(refs, fines, 70.0), VDD, TDC)
    assert figures["count_errors"] == 0
    late = np.sort(np.concatenate([early, [refs[3] + 0.7e-9]]))
    waves["v(ps)"] = edges_wave(t, late[late < t[-1]], 0.4e-9)
    figures, _ = loop.loop_measure(waves, trace_rows(refs, fines, 70.0), VDD, TDC)
    assert figures["count_errors"] == 2


def fake_model(monkeypatch, refs_s, offsets_s):
    from krinor import model

    record = model.Record()
    record.refs = list(np.asarray(refs_s) * 1e9)
    record.divs = list((np.asarray(refs_s) + np.asarray(offsets_s)) * 1e9)
    record.start = (0.0, record.divs[0])
    monkeypatch.setattr(model, "build", lambda folder, preload=True: "binary")
    monkeypatch.setattr(model, "run", lambda binary, folder, name, args: record)
    monkeypatch.setattr(model, "write_table", lambda path, table: None)
    monkeypatch.setattr(model, "dco_table", lambda dco: None)
    return model


@pytest.mark.parametrize("shifts, expected", [({3: 0.25, 6: -0.1}, 25.0), ({3: -0.1, 6: 0.25}, 25.0), ({}, 0.0)])
def test_model_error_of_a_known_run(monkeypatch, tmp_path, shifts, expected):
    waves, refs, divs = transistor_run(START)
    _, measured = loop.loop_measure(waves, trace_rows(refs, [70] * len(refs), 70.0), VDD, TDC)
    fits = {"dco": {}, "tdc": TDC, "divider": {"ck_to_div_s": 160e-12, "ck_to_ps_s": 120e-12}}
    state = loop.run_state("typical", VDD, fits, 18, 70, 64, measured)
    start = state["start"]["phase_error_s"]
    assert start == pytest.approx(176e-12, abs=3e-12)
    model_offsets = np.array(measured["div_offsets_s"])
    for cycle, share in shifts.items():
        model_offsets[cycle] += share * start
    model = fake_model(monkeypatch, measured["ref_edges_s"], model_offsets)
    assert model.compare(state, tmp_path) == pytest.approx(expected, abs=1e-6)


def test_model_fits_put_the_ring_on_the_given_frequency():
    from krinor import model

    dco = {"bands": [0, 21, 42, 63], "f_fine0_hz": [2.0e9, 1.4e9, 1.0e9, 0.7e9], "f_fine127_hz": [1.8e9, 1.2e9, 0.85e9, 0.6e9],
           "near_hz": [1.01e9, 0.99e9], "near_fines": [32, 96], "fine_step_hz": 0.4e6, "band_for_1ghz": 30,
           "fine_for_1ghz": 64}
    fits = {"dco": dco, "tdc": TDC, "divider": {}}
    before = 1e9 / model.period_ns(model.dco_table({**dco, "fine_for_1ghz": 70}), 30, 70)
    scaled = loop.model_fits(fits, 30, 70, 0.995e9)
    assert 1e9 / model.period_ns(model.dco_table(scaled["dco"]), 30, 70) == pytest.approx(0.995e9, rel=1e-6)
    assert scaled["dco"]["loop_scale"] == pytest.approx(0.995e9 / before, rel=1e-9)
    assert scaled["dco"]["fine_step_hz"] == pytest.approx(0.4e6 * 0.995e9 / before, rel=1e-9)
    assert fits["dco"]["f_fine0_hz"][0] == 2.0e9


END_BENCH = """
`timescale 1ps/1ps
module end_tb;
    reg ref_clk = 0, div = 0, ps = 0;
    wire [27:0] logic_out;
    kr_loop_top #(.LOAD_EDGE(2)) top (.analog_a({ref_clk, div, ps}), .q_in(32'h0000ffff), .analog_b(2'b11),
                                     .logic_out(logic_out));
    always #8000 ref_clk = !ref_clk;
    initial begin
        #8176;
        forever begin div = 1; #2000 div = 0; #14000; end
    end
    initial begin
        #500;
        while ($time < STOP_PS) begin ps = 1; #2000 ps = 0; #2000; end
    end
    initial begin
        @(posedge logic_out[0]);
        $display("done %0d", $time);
        $finish;
    end
    initial #400000 $finish;
endmodule
"""


@pytest.mark.parametrize("stop_ps, done_ps", [
    # ps stops 2 ns after the divider edge of cycle 5 after the load (reference edge 2 at 24 ns): NOR periods
    # from the edge of cycle 6, four whole ones by the edge of cycle 10, the earliest end the cycle count allows
    (24_000 + 5 * 16_000 + 2_176, 24_000 + 10 * 16_000 + 176 + 1_000),
    (24_000 + 6 * 16_000 + 2_176, 24_000 + 11 * 16_000 + 176 + 1_000),
    # ps never stops: the run ends on reference edge 18 after the load
    (10**9, 24_000 + 18 * 16_000)])
def test_loop_top_ends_after_four_nor_periods(tmp_path, stop_ps, done_ps):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found on PATH")
    bench = tmp_path / "end_tb.sv"
    bench.write_text(END_BENCH.replace("STOP_PS", str(stop_ps)))
    top = loop.ROOT / "benches/loop/kr_loop_top.sv"
    rtl = sorted(str(path) for path in (loop.ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-I", str(loop.ROOT / "benches"), "-o", str(tmp_path / "end.vvp"), "-s", "end_tb",
                    str(bench), str(top), *rtl], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "end.vvp")], cwd=tmp_path, check=True, capture_output=True, text=True)
    assert f"done {done_ps}" in done.stdout


def test_loop_tdc_offset_from_the_codes_read():
    offsets = np.array([176e-12, 150e-12, 100e-12, 44e-12, 500e-12])
    errors = np.round((offsets + 36e-12) / 22e-12)
    errors[-1] = 16
    found = loop.loop_tdc({"step_s": 22e-12, "offset_s": 0.0, "taps": 32}, offsets, errors)
    assert found["offset_s"] == pytest.approx(np.mean(offsets[:4] - errors[:4] * 22e-12), abs=1e-15)
    assert -47e-12 < found["offset_s"] < -25e-12
    assert found["fit_offset_s"] == 0.0 and found["step_s"] == 22e-12
    late = loop.loop_tdc({"step_s": 22e-12, "offset_s": 0.0}, offsets, np.round((offsets - 36e-12) / 22e-12))
    assert 25e-12 < late["offset_s"] < 47e-12


def test_loop_tdc_refuses_railed_or_unequal_input():
    with pytest.raises(loop.LoopError):
        loop.loop_tdc({"step_s": 22e-12, "offset_s": 0.0}, [1e-12] * 5, [16, -16, 16, 3, 2])
    with pytest.raises(loop.LoopError):
        loop.loop_tdc({"step_s": 22e-12, "offset_s": 0.0}, [1e-12] * 5, [1, 2, 3])


def test_loaded_frequency_reads_the_edges_before_the_update():
    # 1.002 GHz up to the update at 30 ns, half as fast after it
    before = np.arange(0, 30e-9, 1 / 1.002e9)
    after = before[-1] + np.arange(1, 20) * 2 / 1.002e9
    hz = loop.loaded_frequency(np.concatenate([before, after]), 30e-9)
    assert hz == pytest.approx(1.002e9, rel=1e-6)


def test_loaded_frequency_skips_the_first_edges():
    # the first four periods run 1 % slow
    edges = np.concatenate([np.arange(5) * 1.01e-9, 4 * 1.01e-9 + np.arange(1, 25) * 1e-9])
    assert loop.loaded_frequency(edges, 40e-9) == pytest.approx(1e9, rel=1e-9)


@pytest.mark.parametrize("edges", [np.arange(10) * 1e-9, np.zeros(30)])
def test_loaded_frequency_refuses_few_or_still_edges(edges):
    with pytest.raises(loop.fit.FitError):
        loop.loaded_frequency(edges, 20e-9)


def test_bench_pll_for_the_init_run_leaves_out_the_counters_and_tdc(tmp_path):
    path = tmp_path / "kr_pll_init.spice"
    assert loop.bench_pll(path, "init") == "kr_pll_init"
    lines = path.read_text().splitlines()
    firsts = [line.split()[0] for line in lines if line.split()]
    assert any(line.startswith(".subckt kr_pll_init ") for line in lines)
    assert lines[-1] == ".ends kr_pll_init"
    assert not {"Xnor", "Xstatic", "Xcnt", "Xtdc"} & set(firsts)
    assert {"Xdco", "Xbias", "Xmux", "Xspine"} <= set(firsts)
    assert all(f"Rinit_{net}" in firsts for net in ("div", "ps", "pn", "nor_ok", "q0", "q31"))


def test_bench_pll_refuses_a_netlist_without_its_counters(tmp_path, monkeypatch):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "kr_pll.spice").write_text(".subckt kr_pll ref vss\nXdco a b kr_dco\nXtdc c d kr_tdc\n.ends\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.LoopError):
        loop.bench_pll(tmp_path / "init.spice", "init")


def divider_run(use_nor=100e-9):
    ck = np.arange(0, 200) * 1e-9
    div = np.array([k * 16e-9 + (0.30e-9 if k * 16e-9 < use_nor else 0.35e-9) for k in range(12)])
    ps = np.array([k * 4e-9 + 0.20e-9 for k in range(48) if k * 4e-9 < use_nor])
    return ck, div, ps


def test_run_divider_reads_each_mode_from_its_own_edges():
    ck, div, ps = divider_run()
    delays = loop.run_divider(ck, div, ps, use_nor=100e-9, first_cycle=16e-9)
    assert delays["ck_to_div_s"] == pytest.approx(0.30e-9, abs=1e-15)
    assert delays["ck_to_div_nor_s"] == pytest.approx(0.35e-9, abs=1e-15)
    assert delays["ck_to_ps_s"] == pytest.approx(0.20e-9, abs=1e-15)


def test_run_divider_refuses_a_run_without_nor_edges():
    ck, div, ps = divider_run(use_nor=1e-6)
    with pytest.raises(loop.LoopError):
        loop.run_divider(ck, div, ps, use_nor=180e-9, first_cycle=16e-9)
    with pytest.raises(loop.LoopError):
        loop.run_divider(ck, div, [], use_nor=100e-9, first_cycle=16e-9)


TABLE = {"f_fine0_hz": [2.0e9, 1.3e9, 0.9e9, 0.6e9], "f_fine127_hz": [1.6e9, 1.1e9, 0.75e9, 0.5e9], "cpu_s": 30.0}


def init_edges(f_first, f_second):
    """ck edges of an init run: f_first until the fine code moves at INIT_LATER, f_second after it."""
    first = np.arange(loop.INIT_SAVED, loop.INIT_LATER, 1 / f_first)
    second = first[-1] + np.arange(1, (loop.INIT_STOP - loop.INIT_LATER) * f_second) / f_second
    return np.concatenate([first, second])


def test_init_codes_take_the_table_code_and_one_32_apart():
    band, first, second = loop.init_codes(TABLE)
    assert 0 <= band <= 63 and abs(second - first) == 32
    assert loop.fit.interpolate_code(loop.fit.TABLE_BANDS, TABLE["f_fine0_hz"], TABLE["f_fine127_hz"], band, first) \
        == pytest.approx(1e9, rel=2e-3)


@pytest.mark.parametrize("codes,rates", [((60, 92), (1.0020e9, 0.9868e9)), ((92, 60), (0.9868e9, 1.0020e9))])
def test_init_dco_reads_the_step_and_code_in_either_order(codes, rates):
    band, _, _ = loop.init_codes(TABLE)
    dco = loop.init_dco(TABLE, band, codes, init_edges(*rates))
    assert dco["fine_step_hz"] == pytest.approx((1.0020e9 - 0.9868e9) / 32, rel=1e-4)
    assert dco["fine_for_1ghz"] == 60 + round(2.0e6 / dco["fine_step_hz"])
    assert dco["near_fines"] == [60, 92] and dco["step_s"] == loop.MAX_STEP


def test_init_dco_refuses_a_ring_that_does_not_slow_with_fine():
    band, _, _ = loop.init_codes(TABLE)
    with pytest.raises(loop.fit.FitError):
        loop.init_dco(TABLE, band, (60, 92), init_edges(0.99e9, 1.01e9))
    with pytest.raises(loop.fit.FitError):
        loop.init_dco(TABLE, band, (60, 92), init_edges(1.0e9, 1.0e9)[:50])


OWN_FITS = json.loads((Path(__file__).parent / "cases/loop/own_fits.json").read_text())


def model_inputs(monkeypatch, tmp_path, state):
    """The plusargs and DCO table that the judged comparison hands the model."""
    from krinor import model

    seen = {}
    offsets = np.asarray(state["div_offsets_s"])
    record = model.Record()
    record.refs = list(np.arange(len(offsets) + 4) * 16.0)
    record.divs = [ref + offsets[0] * 1e9 for ref in record.refs]
    record.start = (0.0, record.divs[0])

    def run(binary, folder, name, args):
        seen["args"] = list(args)
        seen["table"] = (Path(folder) / "dco_table.txt").read_text()
        return record

    monkeypatch.setattr(model, "build", lambda folder, preload=True: "binary")
    monkeypatch.setattr(model, "run", run)
    model.compare(state, tmp_path)
    return seen


def test_judged_comparison_reads_nothing_of_the_run_but_its_start(monkeypatch, tmp_path):
    from krinor import model

    waves, refs, divs = transistor_run(START)
    _, measured = loop.loop_measure(waves, trace_rows(refs, [70] * len(refs), 70.0), VDD, TDC)
    state = loop.own_state("typical", VDD, OWN_FITS, 30, 64, measured)
    before = model_inputs(monkeypatch, tmp_path, state)

    # the model starts on its own lock code, not on the run's fine 70
    rows = model.dco_table(OWN_FITS["dco"])
    own = min(range(128), key=lambda code: abs(model.period_ns(rows, 30, code) - 1.0))
    assert f"+start_fine={own}" in before["args"] and f"+start_integral={own * 1024}" in before["args"]
    assert own != 70

    # later offsets, fine codes, reference edges: the run's own, and none of them reaches the model
    changed = {**measured, "div_offsets_s": [measured["div_offsets_s"][0]] + [x + 30e-12 for x in measured["div_offsets_s"][1:]],
               "fine_codes": [code + 5 for code in measured["fine_codes"]],
               "ref_edges_s": [edge + 1e-9 for edge in measured["ref_edges_s"]]}
    after = model_inputs(monkeypatch, tmp_path, loop.own_state("typical", VDD, OWN_FITS, 30, 64, changed))
    assert after == before

    # the start does
    later = {**measured, "div_offsets_s": [measured["div_offsets_s"][0] + 20e-12] + measured["div_offsets_s"][1:]}
    for moved in (loop.own_state("typical", VDD, OWN_FITS, 30, 64, later),
                  loop.own_state("typical", VDD, OWN_FITS, 31, 64, measured),
                  loop.own_state("typical", VDD, OWN_FITS, 30, 70, measured)):
        assert model_inputs(monkeypatch, tmp_path, moved)["args"] != before["args"]


def test_judged_comparison_fails_on_a_missing_start():
    waves, refs, divs = transistor_run(START)
    _, measured = loop.loop_measure(waves, trace_rows(refs, [70] * len(refs), 70.0), VDD, TDC)
    with pytest.raises(loop.LoopError):
        loop.own_state("typical", VDD, {**OWN_FITS, "dco": {}}, 30, 64, measured)
    with pytest.raises(loop.LoopError):
        loop.own_state("typical", VDD, OWN_FITS, 30, 64, {**measured, "div_offsets_s": []})
