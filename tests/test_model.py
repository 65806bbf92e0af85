"""Measurements of the loop model bench, on signals with known answers, and one short run of the model."""
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from krinor import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
T = model.T_REF_NS


def typed_fits(case):
    """Fit-shaped parameters from the figures typed into a case: the period is linear in band, 1 GHz at
    fine 64 of band_1ghz and 750 MHz at fine 64 of band_750mhz."""
    step = case["fine_step_hz"] / 1e18 * 1e9
    band_step = (1e9 / 750e6 - 1.0) / (case["band_750mhz"] - case["band_1ghz"])
    first = lambda band: 1.0 - 64 * step + (band - case["band_1ghz"]) * band_step
    bands = [0, 63]
    return {"dco": {"bands": bands, "f_fine0_hz": [1e9 / first(b) for b in bands],
                    "f_fine127_hz": [1e9 / (first(b) + 127 * step) for b in bands],
                    "fine_step_hz": case["fine_step_hz"], "band_for_1ghz": case["band_1ghz"], "fine_for_1ghz": 64,
                    "drift_ppm": case["drift_ppm"], "drift_tau_us": case["drift_tau_us"]},
            "divider": {"ck_to_div_s": case["ck_to_div_s"], "ck_to_ps_s": case["ck_to_ps_s"]},
            "tdc": {"step_s": case["tdc_step_s"], "offset_s": case["tdc_offset_s"], "offset_up_s": case["tdc_offset_s"],
                    "offset_down_s": case["tdc_offset_s"], "width_steps": 0.0, "taps": 32}}


def filtered_edges(frequency, cycles, pole, amplitude=0.1, late=0.3):
    """Reference edges phase-modulated by a tone, and divider edges through H(z) = (1 - p) z^-1 / (1 - p z^-1),
    late by a fixed offset."""
    k = np.arange(cycles)
    grid = 8.0 + k * T
    x = amplitude * np.sin(2 * math.pi * frequency * grid * 1e-9)
    y = np.zeros(cycles)
    for i in range(1, cycles):
        y[i] = pole * y[i - 1] + (1 - pole) * x[i - 1]
    return grid + x, grid + y + late


def first_order(frequency, pole):
    z = np.exp(2j * math.pi * frequency * T * 1e-9)
    return (1 - pole) / z / (1 - pole / z)


# phase transfer

@pytest.mark.parametrize("frequency", [0.3e6, 1.5e6, 5.0e6])
def test_transfer_of_a_known_filter(frequency):
    pole = 0.8
    period = round(model.F_REF / frequency)
    frequency = model.F_REF / period
    refs, divs = filtered_edges(frequency, 40 * period + 400, pole)
    start = refs[400] - 1.0
    measured = model.transfer(refs, divs, frequency, start, start + 40 * period * T)
    expected = first_order(frequency, pole)
    assert abs(measured) == pytest.approx(abs(expected), rel=0.005)
    assert np.angle(measured) == pytest.approx(np.angle(expected), abs=0.01)


def test_transfer_sign_of_the_divider_offset():
    # A divider that moves against the reference gives a transfer of -1, not +1.
    period = 40
    frequency = model.F_REF / period
    grid = 8.0 + np.arange(20 * period) * T
    x = 0.1 * np.sin(2 * math.pi * frequency * grid * 1e-9)
    assert model.transfer(grid + x, grid + x + 0.2, frequency, 0, grid[-1] + 1) == pytest.approx(1.0, abs=1e-6)
    assert model.transfer(grid + x, grid - x + 0.2, frequency, 0, grid[-1] + 1) == pytest.approx(-1.0, abs=1e-6)


def test_transfer_fails_without_divider_edges_or_tone():
    grid = 8.0 + np.arange(400) * T
    with pytest.raises(model.ModelError):
        model.transfer(grid, grid[::2], model.F_REF / 40, 0, grid[-1] + 1)
    with pytest.raises(model.ModelError):
        model.transfer(grid, grid + 0.1, model.F_REF / 40, 0, grid[-1] + 1)


def test_edge_offsets_sign():
    refs = np.array([8.0, 24.0, 40.0])
    offsets = model.edge_offsets(refs, refs + np.array([0.05, -0.03, 9.0]))
    assert offsets[0] == pytest.approx(0.05)
    assert offsets[1] == pytest.approx(-0.03)
    assert np.isnan(offsets[2])


# bandwidth and peaking

def test_bandwidth_of_a_first_order_lowpass():
    frequencies = np.geomspace(0.1e6, 10e6, 41)
    gains = 1 / (1 + 1j * frequencies / 2.0e6)
    bandwidth, peaking = model.bandwidth_peaking(frequencies, gains)
    assert bandwidth == pytest.approx(2.0e6, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_bandwidth_and_peaking_of_a_resonance():
    q, f0 = 1.5, 1.0e6
    frequencies = np.geomspace(0.05e6, 10e6, 400)
    s = frequencies / f0
    gains = 1 / (1 - s ** 2 + 1j * s / q)
    a = 1 - 1 / (2 * q ** 2)
    bandwidth, peaking = model.bandwidth_peaking(frequencies[::-1], gains[::-1])
    assert bandwidth == pytest.approx(f0 * math.sqrt(a + math.sqrt(a ** 2 + 1)), rel=0.005)
    assert peaking == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2))), abs=0.02)


def test_bandwidth_fails_when_not_measurable():
    frequencies = np.geomspace(0.1e6, 1e6, 10)
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking(frequencies, np.ones(10))
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking(frequencies, 0.1 * np.ones(10))
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking(frequencies, np.full(10, np.nan))


def test_worst_bandwidth_in_both_orders():
    assert model.worst_bandwidth([1.4, 2.8]) == 1.4
    assert model.worst_bandwidth([2.8, 1.4]) == 1.4
    assert model.worst_bandwidth([1.9, 3.7]) == 3.7
    assert model.worst_bandwidth([3.7, 1.9]) == 3.7
    assert model.worst_bandwidth([0.8, 2.0, 4.1]) == 0.8
    assert model.worst_bandwidth([4.1, 2.0, 0.8]) == 0.8
    assert model.worst_bandwidth([4.5, 0.9]) == 4.5
    with pytest.raises(model.ModelError):
        model.worst_bandwidth([])


def test_tdc_width_takes_a_small_negative_width_as_none():
    case = json.loads((CASES / "tdc_width.json").read_text())
    for entry in case["taken"]:
        assert model.tdc_width(entry["tdc"]) == entry["width"]
    for tdc in case["refused"]:
        with pytest.raises(model.ModelError):
            model.tdc_width(tdc)


def test_plusargs_pass_the_width_the_model_takes():
    case = json.loads((CASES / "typical.json").read_text())
    fits = typed_fits(case)
    fits["tdc"].update({"width_steps": -0.011, "width_resolution_steps": 0.06})
    assert "+tdc_width_steps=0.000000" in model.plusargs(fits)
    fits["tdc"].update({"width_steps": 0.447})
    assert "+tdc_width_steps=0.447000" in model.plusargs(fits)
    fits["tdc"].update({"width_steps": -0.25})
    with pytest.raises(model.ModelError):
        model.plusargs(fits)


def test_fit_loop_recovers_the_coefficients():
    frequencies = np.geomspace(0.1e6, 10e6, 30)
    z = np.exp(2j * math.pi * frequencies / model.F_REF)
    loop = (0.121 + 0.00146 / (1 - 1 / z)) * z ** -2 / (1 - 1 / z)
    k_alpha, k_rho = model.fit_loop(frequencies, loop / (1 + loop))
    assert k_alpha == pytest.approx(0.121, rel=1e-6)
    assert k_rho == pytest.approx(0.00146, rel=1e-6)


# reference loss

def test_flag_drop_periods():
    edges = [(1000.0, 1), (5040.0, 0)]
    assert model.flag_drop_periods(5000.0, edges) == pytest.approx(2.5)
    with pytest.raises(model.LoopFailure):
        model.flag_drop_periods(5000.0, [(1000.0, 1)])
    with pytest.raises(model.LoopFailure):
        model.flag_drop_periods(5000.0, [(1000.0, 1), (2000.0, 0), (6000.0, 0)])
    # a record without the missing edge is the bench's fault, not the loop's
    with pytest.raises(model.ModelError) as caught:
        model.flag_drop_periods(None, edges)
    assert not isinstance(caught.value, model.LoopFailure)


def ticks_of(frequency_at, start, stop):
    """Timer ticks with the ring's rising edge count and last edge time, for a ring of the given frequency."""
    ticks, edges, last, at = [], 0, 0.0, 0.0
    for tick in np.arange(start, stop, T):
        while True:
            step = 1e9 / frequency_at(at)
            if at + step > tick:
                break
            at += step
            edges += 1
            last = at
        ticks.append((tick, edges, last, 0, 64))
    return ticks


def test_holdover_of_a_known_deviation():
    nominal = 1.0e9
    # 0.3 % fast from 10 us to 12 us after the loss at 1 us, 0.1 % slow from 15 us on
    frequency = lambda at: nominal * (1.003 if 11000 <= at < 13000 else 0.999 if at >= 16000 else 1.0)
    ticks = ticks_of(frequency, 1000, 22000)
    assert model.holdover_pct(ticks, 1000, 20000, nominal) == pytest.approx(0.3, rel=0.02)
    assert model.holdover_pct(ticks, 1000, 20000, nominal / 1.003) == pytest.approx(100 * (1.003 ** 2 - 1), rel=0.02)


def test_holdover_fails_on_a_short_or_stopped_record():
    nominal = 1.0e9
    ticks = ticks_of(lambda at: nominal, 1000, 8000)
    with pytest.raises(model.ModelError):
        model.holdover_pct(ticks, 1000, 20000, nominal)
    stopped = [(at, 100, 50.0, 0, 64) for at in np.arange(1000, 22000, T)]
    with pytest.raises(model.ModelError):
        model.holdover_pct(stopped, 1000, 20000, nominal)


def test_lock_time():
    assert model.lock_time_us(100.0, [(50.0, 0), (14100.0, 1), (15000.0, 0)]) == pytest.approx(14.0)
    with pytest.raises(model.LoopFailure):
        model.lock_time_us(100.0, [(50.0, 1)])


# phases of a cold start

PHASE_RECORD = (CASES / "lock_phases.txt").read_text()


def phase_record(tmp_path, text=PHASE_RECORD):
    path = tmp_path / "phases.txt"
    path.write_text(text)
    return model.read_record(path)


def test_lock_phases_of_a_known_record(tmp_path):
    spent, names = model.start_phases(phase_record(tmp_path), "nor")
    expected = {"bias": 0.796, "search": 9.104, "acquisition": 1.0, "trim": 1.2, "qualify": 0.516, "handover": 1.084,
                "retry": 0.0}
    assert list(spent) == list(expected)
    for phase, value in expected.items():
        assert spent[phase] == pytest.approx(value, abs=1e-9), phase
    assert sum(spent.values()) == pytest.approx(13.7)
    assert names == ["IDLE", "BIAS", "SEARCH", "START", "ACQUIRE", "TRIM", "QUALIFY", "RING", "FALLBACK", "NOR_CHECK",
                     "NOR_MODE"]


def test_lock_phases_of_a_restart():
    # acquisition times out once: BYPASS, a second search with its own run-in, then lock
    states = [(120.0, 1), (640.0, 2), (5000.0, 3), (5100.0, 4), (6000.0, 12), (6100.0, 2), (9000.0, 3),
              (9100.0, 4), (9500.0, 5), (10700.0, 6), (11200.0, 7), (11250.0, 8)]
    steps = [(896.0, 1), (6356.0, 1)]
    spent, names = model.lock_phases(100.0, states, steps, "fallback")
    assert spent["bias"] == pytest.approx((896 - 100 + 256) / 1000)
    assert spent["search"] == pytest.approx((5000 - 896 + 9000 - 6356) / 1000)
    assert spent["acquisition"] == pytest.approx((100 + 900 + 100 + 400) / 1000)
    assert spent["retry"] == pytest.approx(0.1)
    assert spent["handover"] == pytest.approx(0.05)
    assert names.count("SEARCH") == 2 and names[-1] == "FALLBACK"


def drop(text, line):
    assert line + "\n" in text
    return text.replace(line + "\n", "")


@pytest.mark.parametrize("text", [
    drop(PHASE_RECORD, "Q 11000.0 5"),
    drop(PHASE_RECORD, "Q 13800.0 10"),
    drop(drop(drop(PHASE_RECORD, "B 896.0 1"), "B 960.0 2"), "B 2000.0 1"),
    PHASE_RECORD.replace("Q 10100.0 4", "Q 10100.0 5").replace("Q 11000.0 5", "Q 11000.0 4"),
    PHASE_RECORD.replace("Q 12716.0 7\nQ 12764.0 8", "Q 12764.0 8\nQ 12716.0 7"),
    PHASE_RECORD.replace("Q 12200.0 6", "Q 12200.0 14"),
    PHASE_RECORD.replace("Q 12200.0 6", "Q 12200.0 16"),
])
def test_lock_phases_fail_on_a_missing_or_misplaced_mark(tmp_path, text):
    with pytest.raises(model.ModelError) as caught:
        model.start_phases(phase_record(tmp_path, text), "nor")
    assert not isinstance(caught.value, model.LoopFailure)


def test_lock_phases_need_the_mode(tmp_path):
    with pytest.raises(model.LoopFailure):
        model.start_phases(phase_record(tmp_path, drop(PHASE_RECORD, "H 13820.0 in mode")), "nor")


def test_fallback_mode_keeps_the_static_counter(tmp_path):
    # the made-up record runs the NOR check and selects the NOR counter, which NOR_ALLOW clear forbids
    with pytest.raises(model.ModelError):
        model.start_phases(phase_record(tmp_path), "fallback")
    static = drop(drop(PHASE_RECORD, "Q 12780.0 9"), "Q 13800.0 10").replace("R 13816.0 20 70 1 1 1 0 0",
                                                                             "R 13816.0 20 70 1 1 0 0 0")
    spent, names = model.start_phases(phase_record(tmp_path, static), "fallback")
    assert names[-1] == "FALLBACK" and spent["handover"] == pytest.approx(0.048)
    assert sum(spent.values()) == pytest.approx(12.664)
    with pytest.raises(model.ModelError):
        model.start_phases(phase_record(tmp_path, static.replace("R 12792.0 20 70 1 1 0 1 0",
                                                                 "R 12792.0 20 70 1 1 1 1 0")), "fallback")


def test_states_match_the_sequencer():
    text = (ROOT / "rtl" / "kr_seq.sv").read_text()
    codes = {name: int(code) for name, code in
             re.findall(r"localparam logic \[3:0\]\s+(\w+)\s*=\s*4'd(\d+);", text)}
    assert codes == {name: code for code, name in enumerate(model.STATES)}


# noise budget by source

def budget(total, ring):
    sources = {source: 0.5 for source in model.BUDGET_SOURCES}
    return {"jitter_ps": total, "sources": {**sources, "ring": ring}}


def test_budget_split_takes_the_larger_mode_in_both_orders():
    budgets = {(16, "nor"): budget(9.0, 6.0), (16, "fallback"): budget(8.0, 5.0)}
    assert model.budget_split(budgets, 16) == ("nor", {**budget(0, 6.0)["sources"]})
    budgets = {(16, "nor"): budget(8.0, 5.0), (16, "fallback"): budget(9.0, 6.0)}
    mode, shares = model.budget_split(budgets, 16)
    assert mode == "fallback" and shares["ring"] == 6.0


@pytest.mark.parametrize("budgets", [
    {(16, "nor"): budget(9.0, 6.0)},
    {(16, "nor"): budget(9.0, 6.0), (16, "fallback"): {"jitter_ps": 1.0, "sources": {"ring": 1.0}}},
    {(16, "nor"): budget(9.0, float("nan")), (16, "fallback"): budget(1.0, 0.5)},
    {(16, "nor"): {"jitter_ps": 9.0, "sources": {**budget(0, 1)["sources"], "extra": 1.0}},
     (16, "fallback"): budget(1.0, 0.5)},
])
def test_budget_split_fails_on_a_missing_or_garbled_budget(budgets):
    with pytest.raises(model.ModelError):
        model.budget_split(budgets, 16)


# exit status of the bench

def bench_without_runs(monkeypatch, tmp_path, failure, keep=()):
    """main() with typed fits and every model run but those kept raising failure; its exit status."""
    fits = typed_fits(json.loads((CASES / "typical.json").read_text()))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(model, "fit_blocks", lambda *args: fits)
    monkeypatch.setattr(model, "build", lambda folder: tmp_path / "kr_model")

    def fails(*args):
        raise failure

    for name in ("lock_run", "response_run", "loss_run", "noise_budget", "pushing_fit", "supply_run"):
        if name not in keep:
            monkeypatch.setattr(model, name, fails)
    return model.main([])


def test_bench_leaves_out_what_the_loop_fails(monkeypatch, tmp_path, capsys):
    status = bench_without_runs(monkeypatch, tmp_path, model.LoopFailure("the lock flag never rose"))
    text = capsys.readouterr().out
    assert status == 0
    assert not [line for line in text.splitlines() if model.FIGURE.match(line) and not line.startswith("tdc_")]
    assert ("not met, the loop failed them: lock_us, lock_phase, bandwidth_mhz, peaking_db, flag_drop_periods, "
            "holdover_pct, jitter_ps" in text)


def test_bench_fails_when_a_run_breaks(monkeypatch, tmp_path, capsys):
    status = bench_without_runs(monkeypatch, tmp_path, model.ModelError("verilator failed"))
    assert status == 1
    assert "not measured: lock_us" in capsys.readouterr().out


@pytest.mark.parametrize("slowest", [(12, "fallback"), (16, "nor")])
def test_bench_prints_the_phases_modes_and_sources(monkeypatch, tmp_path, capsys, slowest):
    nor = model.read_record(CASES / "lock_phases.txt")
    static = tmp_path / "static.txt"
    static.write_text(PHASE_RECORD.replace("Q 12780.0 9\n", "").replace("Q 13800.0 10\n", "")
                      .replace("R 13816.0 20 70 1 1 1 0 0", "R 13816.0 20 70 1 1 0 0 0"))
    static = model.read_record(static)

    def lock_run(binary, folder, fits, n, mode="nor"):
        return (14.0 if (n, mode) == slowest else 12.0 + n / 100), nor if mode == "nor" else static

    budgets = {(n, mode): budget(8.0 + n / 10 + (mode == "nor"), n / 2 + (mode == "nor"))
               for n in model.LOCK_DIVIDES for mode in model.MODES}
    monkeypatch.setattr(model, "lock_run", lock_run)
    monkeypatch.setattr(model, "response_run", lambda *args: (2.3, 1.0, [1e6], [0.9]))
    monkeypatch.setattr(model, "fit_loop", lambda *args: (0.15, 0.003))
    monkeypatch.setattr(model, "noise_budget", lambda *args: ({12: 10.0, 16: 11.0}, budgets))
    bench_without_runs(monkeypatch, tmp_path, model.LoopFailure("not run"), keep=("lock_run", "response_run",
                                                                                  "noise_budget"))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if model.FIGURE.match(line))
    assert float(lines["lock_us"]) == 14.0
    assert float(lines[f"lock_{slowest[1]}_n{slowest[0]}_us"]) == 14.0
    assert {key for key in lines if key.startswith("lock_") and key.endswith("_us") and "phase" not in key} == {
        "lock_us", "lock_nor_n12_us", "lock_fallback_n12_us", "lock_nor_n16_us", "lock_fallback_n16_us"}
    assert float(lines["lock_phase_bias_n16_us"]) == pytest.approx(0.796)
    assert float(lines["lock_phase_handover_n12_us"]) == pytest.approx(1.084)
    assert float(lines["jitter_ps"]) == 11.0
    assert float(lines["jitter_ring_n12_ps"]) == 7.0 and float(lines["jitter_ring_n16_ps"]) == 9.0
    assert float(lines["jitter_tdc_line_n16_ps"]) == 0.5


# records and runs

GOOD = "C lock 16 1\nE 105.0 enable\nQ 118.0 1\nR 120.0 32 64 0 0 0 0 3\nD 121.0\nK 500.0 1\nZ 600.0 end\n"


def test_read_record(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    record = model.read_record(path)
    assert record.scenario == ("lock", 16, 1)
    assert record.marks["E"] == 105.0 and record.refs == [120.0] and record.divs == [121.0]
    assert record.lock_edges == [(500.0, 1)]
    assert record.states == [(118.0, 1)]


@pytest.mark.parametrize("text", ["", GOOD.replace("Z 600.0 end\n", ""), GOOD.replace("C lock 16 1\n", ""),
                                  GOOD.replace("D 121.0", "D 12x.0"), GOOD.replace("R 120.0 32 64 0 0 0 0 3", "R 120.0 32"),
                                  GOOD + "Q 1.0\n", GOOD.replace("Q 118.0 1", "Q 118.0")])
def test_read_record_fails_on_garbled_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_record(path)


def test_read_record_fails_on_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "none.txt")


def fake_binary(tmp_path, body):
    script = tmp_path / "fake"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return script


def test_run_fails_on_an_assertion_or_exit(tmp_path):
    record = GOOD.replace("\n", "\\n")
    good = fake_binary(tmp_path, f'printf "{record}" > "${{1#+record=}}"\n')
    assert model.run(good, tmp_path, "good", []).scenario == ("lock", 16, 1)
    failing = fake_binary(tmp_path, f'printf "{record}" > "${{1#+record=}}"\necho "%Error: x.sv:1: Assertion failed"\n')
    with pytest.raises(model.ModelError):
        model.run(failing, tmp_path, "assert", [])
    exiting = fake_binary(tmp_path, f'printf "{record}" > "${{1#+record=}}"\nexit 3\n')
    with pytest.raises(model.ModelError):
        model.run(exiting, tmp_path, "exit", [])
    silent = fake_binary(tmp_path, "true\n")
    with pytest.raises(model.ModelError):
        model.run(silent, tmp_path, "silent", [])


# DCO table

def test_dco_table_holds_the_fit():
    fits = typed_fits(json.loads((CASES / "typical.json").read_text()))
    rows = model.dco_table(fits["dco"])
    assert len(rows) == 64
    assert model.period_ns(rows, 18, 64) == pytest.approx(1.0, abs=1e-9)
    assert model.period_ns(rows, 30, 64) == pytest.approx(1e9 / 750e6, abs=1e-9)
    band, fine, step = model.fine_step_hz(rows, 16)
    assert (band, fine) == (18, 64)
    assert step == pytest.approx(0.385e6, rel=0.001)


def test_dco_table_bow_matches_the_fine_step():
    dco = {"bands": [0, 63], "f_fine0_hz": [2.0e9, 0.7e9], "f_fine127_hz": [1.8e9, 0.66e9],
           "band_for_1ghz": 30, "fine_for_1ghz": 20, "fine_step_hz": 0.5e6}
    rows = model.dco_table(dco)
    period = model.period_ns(rows, 30, 20)
    local = (model.period_ns(rows, 30, 21) - model.period_ns(rows, 30, 19)) / 2
    assert local / period ** 2 * 1e9 == pytest.approx(0.5e6, rel=0.02)
    assert rows[0][1] == pytest.approx(0.5) and rows[63][2] == pytest.approx(1 / 0.66)
    with pytest.raises(model.ModelError):
        model.dco_table({**dco, "bands": [0, 40]})
    with pytest.raises(model.ModelError):
        model.dco_table({**dco, "f_fine127_hz": [2.1e9, 0.66e9]})


# the model itself

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found on PATH")
    folder = tmp_path_factory.mktemp("model")
    return folder, model.build(folder)


def test_model_locks_and_tracks_at_typical(binary):
    folder, executable = binary
    fits = typed_fits(json.loads((CASES / "typical.json").read_text()))
    model.write_table(folder / "dco_table.txt", model.dco_table(fits["dco"]))
    lock_us, record = model.lock_run(executable, folder, fits, 16)
    assert 1.0 < lock_us < 25.0
    assert "H" in record.marks
    drops, holdover = model.loss_run(executable, folder, fits, 16, "nor")
    assert 0 < drops <= 4
    assert holdover < 0.5


def test_model_fails_calibration_on_a_slow_tdc(binary):
    # A TDC step three times the typical one reads a third of the loop gain, far below the trim's range.
    folder, executable = binary
    fits = typed_fits(json.loads((CASES / "typical.json").read_text()))
    fits["tdc"]["step_s"] *= 3
    model.write_table(folder / "dco_table.txt", model.dco_table(fits["dco"]))
    with pytest.raises(model.LoopFailure):
        model.lock_run(executable, folder, fits, 16)


def test_model_answers_a_supply_step(binary):
    folder, executable = binary
    fits = typed_fits(json.loads((CASES / "typical.json").read_text()))
    model.write_table(folder / "dco_table.txt", model.dco_table(fits["dco"]))
    push = {"pushing_hz_per_v": 1.4e9, "tau_ns": 0.0}
    small = model.supply_run(executable, folder, fits, push, 16, 0.2)
    large = model.supply_run(executable, folder, fits, push, 16, -20.0)
    assert small.held and small.peak_steps <= 10
    assert not large.held
    assert large.peak_ps > 2 * small.peak_ps


def test_compare_with_its_own_run(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found on PATH")
    fits = typed_fits(json.loads((CASES / "typical.json").read_text()))
    error = 8 * fits["tdc"]["step_s"]
    state = {"corner": "typical", "vdd": 1.2, "m": 4, "s": 0, "fit": fits,
             "start": {"band": 18, "fine": 64, "integral_q10": 64 * 1024, "gain_q6": 64, "phase_error_s": error},
             "ref_edges_s": [], "div_offsets_s": [error] * 12, "fine_codes": []}
    model.compare(state, tmp_path)
    offsets = json.loads((tmp_path / "model_compare" / "compare.json").read_text())["model_s"]
    assert offsets[0] == pytest.approx(error, abs=1e-13)
    assert abs(offsets[-1]) < error / 2
    assert model.compare({**state, "div_offsets_s": offsets}, tmp_path) == pytest.approx(0.0, abs=1e-6)
    shifted = [offsets[0]] + [value + 0.15 * error for value in offsets[1:]]
    assert model.compare({**state, "div_offsets_s": shifted}, tmp_path) == pytest.approx(15.0, abs=0.01)
    with pytest.raises(model.ModelError):
        model.compare({**state, "start": {**state["start"], "phase_error_s": 0.0}}, tmp_path)


def test_mode_range_in_both_orders():
    values = {(12, "nor"): 2.1, (16, "nor"): 2.6, (12, "fallback"): 1.9, (16, "fallback"): 3.0}
    assert model.mode_range(values, "nor") == (2.1, 2.6)
    assert model.mode_range(values, "fallback") == (1.9, 3.0)
    swapped = {(12, "nor"): 2.6, (16, "nor"): 2.1, (12, "fallback"): 3.0, (16, "fallback"): 1.9}
    assert model.mode_range(swapped, "nor") == (2.1, 2.6)
    assert model.mode_range(swapped, "fallback") == (1.9, 3.0)
    with pytest.raises(model.ModelError):
        model.mode_range(values, "nokit")
