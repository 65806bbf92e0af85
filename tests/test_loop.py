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


def synthetic_run(switch_cycle=30, cycles=60, drop=None, narrow_pulse=False, late_ps=None):
    """Waves of a run that locks at cycle 10, switches at switch_cycle and holds."""
    step = 5e-12
    t = np.arange(0, cycles * PERIOD + 1e-9, step)
    refs = 2e-9 + np.arange(cycles) * PERIOD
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
    waves["v(lock_a)"] = np.where(lock, VDD, 0.0)
    waves["v(sel_nor)"] = np.where(t > refs[switch_cycle] + 0.1e-9, VDD, 0.0)
    out = square(t, 1e-9, 0.3e-9)
    if narrow_pulse:
        near = refs[switch_cycle] + 3e-9
        out[(t >= near + 0.3e-9) & (t < near + 0.8e-9)] = 0.0
        out[(t >= near + 0.3e-9) & (t < near + 0.65e-9)] = VDD
    waves["v(clk_out)"] = out
    waves["power"] = np.full_like(t, 7.5e-3)
    waves["v(xpll.pn)"] = square(t, 4e-9, 2.5e-9)
    return waves


def test_measure_a_clean_run():
    figures, info = loop.measure(synthetic_run(), VDD)
    assert figures["nor_cycles"] == 28
    assert figures["lock_drops"] == 0
    assert figures["hold_error_ps"] == pytest.approx(10, abs=1)
    assert figures["switch_error_ps"] == pytest.approx(60, abs=1)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=1)
    assert figures["power_mw"] == pytest.approx(7.5, rel=1e-3)


def test_measure_sees_drops_a_late_edge_and_a_narrow_pulse():
    figures, _ = loop.measure(synthetic_run(drop=40, narrow_pulse=True, late_ps=-90), VDD)
    assert figures["lock_drops"] == 2
    assert figures["nor_cycles"] == 9
    assert figures["hold_error_ps"] == pytest.approx(90, abs=1)
    assert figures["min_pulse_pct"] == pytest.approx(35, abs=1)


def test_measure_fails_when_the_switch_never_comes():
    waves = synthetic_run()
    waves["v(sel_nor)"] = np.zeros_like(waves["time"])
    with pytest.raises(loop.LoopError):
        loop.measure(waves, VDD)


def test_measure_fails_when_the_run_ends_too_soon_after_the_switch():
    with pytest.raises(loop.LoopError):
        loop.measure(synthetic_run(switch_cycle=50), VDD)


def test_measure_fails_on_a_missing_column():
    waves = synthetic_run()
    del waves["power"]
    with pytest.raises(loop.LoopError):
        loop.measure(waves, VDD)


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


def test_run_ngspice_fails_on_an_error_line(tmp_path):
    deck = tmp_path / "bad.cir"
    deck.write_text("bad deck\nR1 a 0 1k\nXnone a b nosuchcell\n.tran 1n 10n\n.end\n")
    with pytest.raises(loop.LoopError):
        loop.run_ngspice(deck, tmp_path, 1, "bad.log")


def test_main_fails_without_signoff_variables(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([]) == 1
    assert capsys.readouterr().out == ""


def pulse_train(edges, stop, step=1e-12, width=0.4e-9):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = 1.2
    return t, v


@pytest.mark.parametrize("error, steps", [(-1.16e-9, 1), (-0.2e-9, 0), (0.1e-9, 0), (-2.1e-9, 2)])
def test_release_delay_steps_whole_ck_periods_toward_the_target(error, steps):
    stop = 60e-9
    t, ref = pulse_train(np.arange(2e-9, stop, 16e-9), stop)
    _, ck = pulse_train(np.arange(0.3e-9, stop, 1.0e-9), stop)
    _, div = pulse_train([34e-9 + error], stop)
    delay, seen, period = loop.release_delay(t, ref, div, ck, 0.6, target=-150e-12)
    assert abs(seen - error) < 3e-12
    assert abs(period - 1e-9) < 3e-12
    assert abs(delay - steps * 1e-9) < 5e-12


def test_release_delay_takes_the_reference_edge_after_a_late_probe_end():
    stop = 34.2e-9
    t, ref = pulse_train(np.arange(2e-9, stop, 16e-9), stop)
    _, ck = pulse_train(np.arange(0.3e-9, stop, 1.0e-9), stop)
    _, div = pulse_train([33.7e-9], stop)
    _, seen, _ = loop.release_delay(t, ref, div, ck, 0.6)
    assert abs(seen - (-0.3e-9)) < 3e-12


def test_release_delay_fails_without_a_divider_edge():
    stop = 40e-9
    t, ref = pulse_train(np.arange(2e-9, stop, 16e-9), stop)
    _, ck = pulse_train(np.arange(0.3e-9, stop, 1.0e-9), stop)
    with pytest.raises(loop.LoopError):
        loop.release_delay(t, ref, np.zeros_like(t), ck, 0.6)


def test_main_refuses_the_whole_loop_at_a_corner_it_does_not_run(tmp_path, monkeypatch, capsys):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.14\n")
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.14"), ("SIGNOFF_CORNER", "slow")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("KRINOR_LOOP_WHOLE", raising=False)
    assert loop.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not built yet" in captured.err
