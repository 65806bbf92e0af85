"""Supply pushing fit and the loop's answer to a step on the ring's supply."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from krinor import fit, model
from test_model import typed_fits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
T = model.T_REF_NS


def edge_train(frequency_at, stop, start=1e-9):
    """Rising edges of a ring whose frequency follows frequency_at(t), in seconds."""
    edges, at = [], start
    while at < stop:
        at += 1.0 / frequency_at(at)
        edges.append(at)
    return np.array(edges)


def step_at(before, after, at=fit.PUSH_AT):
    return lambda t: before if t < at else after


# pushing fit

def test_pushing_reading_of_a_known_step():
    # 13.5 MHz at once across a 10 mV step, 15.0 MHz on the ring held at the stepped supply
    stepped = edge_train(step_at(1.000e9, 1.0135e9), fit.PUSH_STOP)
    held = edge_train(lambda t: 1.015e9, fit.PUSH_STOP)
    result = fit.pushing_reading(stepped, held, 0.01)
    assert result["pushing_hz_per_v"] == pytest.approx(1.5e9, rel=1e-3)
    assert result["step_hz_per_v"] == pytest.approx(1.35e9, rel=1e-3)
    assert abs(result["lag_share"]) < 0.01
    assert result["f_hz"] == pytest.approx(1.0e9, rel=1e-4)


def test_pushing_reading_sign_and_order():
    stepped = edge_train(step_at(1.000e9, 0.9865e9), fit.PUSH_STOP)
    held = edge_train(lambda t: 0.985e9, fit.PUSH_STOP)
    down = fit.pushing_reading(stepped, held, -0.01)
    assert down["pushing_hz_per_v"] == pytest.approx(1.5e9, rel=1e-3)
    # the same edges read as a step up give the opposite sign
    assert fit.pushing_reading(stepped, held, 0.01)["pushing_hz_per_v"] == pytest.approx(-1.5e9, rel=1e-3)
    # the held ring taken for the stepped one reads the opposite sign
    assert fit.pushing_reading(held, stepped, -0.01)["step_hz_per_v"] == pytest.approx(-1.35e9, rel=1e-3)


def test_pushing_reading_takes_the_step_against_the_held_rings_drift():
    # both rings fall by 100 ppm a 40 ns; the step adds 0.5 MHz, the held ring sits 0.6 MHz up
    drift = lambda t: 1.0e9 * (1 - 100e-6 * t / 40e-9)
    stepped = edge_train(lambda t: drift(t) + (0.5e6 if t >= fit.PUSH_AT else 0.0), fit.PUSH_STOP)
    held = edge_train(lambda t: drift(t) + 0.6e6, fit.PUSH_STOP)
    result = fit.pushing_reading(stepped, held, 0.01)
    assert result["step_hz_per_v"] == pytest.approx(50e6, rel=0.02)
    assert result["held_hz_per_v"] == pytest.approx(60e6, rel=0.02)
    assert result["pushing_hz_per_v"] == result["held_hz_per_v"]
    assert abs(result["lag_share"]) < 0.05
    # the same drift with no step fails, though the stepped ring's own frequency moves by 200 ppm
    with pytest.raises(fit.FitError):
        fit.pushing_reading(edge_train(drift, fit.PUSH_STOP), edge_train(lambda t: drift(t) + 0.6e6, fit.PUSH_STOP), 0.01)


def test_pushing_reading_sees_a_lag():
    # half of the step arrives at once, the rest with a 10 ns time constant
    lagging = lambda t: 1.0e9 + 13.5e6 * (1 - 0.5 * math.exp(-(t - fit.PUSH_AT) / 10e-9)) if t >= fit.PUSH_AT else 1.0e9
    held = edge_train(lambda t: 1.0135e9, fit.PUSH_STOP)
    result = fit.pushing_reading(edge_train(lagging, fit.PUSH_STOP), held, 0.01)
    assert result["lag_share"] > 2 * fit.PUSH_LAG_SHARE


def test_pushing_reading_takes_the_larger_of_an_overshoot_and_the_settled_step():
    # through the regulator: 20 MHz at once, settling back to 13.5 MHz with a 10 ns time constant
    overshoot = lambda t: 1.0e9 + 13.5e6 + 6.5e6 * math.exp(-(t - fit.PUSH_AT) / 10e-9) if t >= fit.PUSH_AT else 1.0e9
    held = edge_train(lambda t: 1.0135e9, fit.PUSH_STOP)
    result = fit.pushing_reading(edge_train(overshoot, fit.PUSH_STOP), held, 0.01)
    assert result["lag_share"] < 0
    assert result["held_hz_per_v"] == pytest.approx(1.35e9, rel=1e-3)
    assert result["pushing_hz_per_v"] == result["step_hz_per_v"] > 1.40e9
    # the same with a smaller overshoot than the held ring's figure keeps the held one
    result = fit.pushing_reading(edge_train(overshoot, fit.PUSH_STOP), edge_train(lambda t: 1.03e9, fit.PUSH_STOP), 0.01)
    assert result["pushing_hz_per_v"] == result["held_hz_per_v"] == pytest.approx(3.0e9, rel=1e-3)


def test_pushing_reading_fails_on_missing_edges():
    held = edge_train(lambda t: 1.0e9, fit.PUSH_STOP)
    with pytest.raises(fit.FitError):
        fit.pushing_reading(held[held < fit.PUSH_AT - 4e-9], held, 0.01)
    with pytest.raises(fit.FitError):
        fit.pushing_reading(held, held, 0.0)
    with pytest.raises(fit.FitError):
        fit.pushing_reading(held, held, 0.01)


def test_pushing_deck_steps_vdd_dco_through_the_regulator():
    deck = fit.pushing_deck("Pushing fit", "header.spice", "cells.spice", 18, 74, 0.01, "out.txt")
    lines = deck.splitlines()
    assert lines[0] == "Pushing fit"
    assert "Xbias0 bias_en_0 vbn0 vbp0 vdd_ring0 vdd 0 kr_bias" in lines
    assert "Xbias1 bias_en_1 vbn1 vbp1 vdd_ring1 vdd 0 kr_bias" in lines
    assert "Xldo0 bias_en_0 vbn0 vdd_ring0 vdd vdd_dco0 0 kr_ldo" in lines
    assert "Vdco0 vdd_dco0 0 PWL(0 {vdd} 60000p {vdd} 60100p {vdd+0.01})" in lines
    assert "Vdco1 vdd_dco1 0 {vdd+0.01}" in lines
    assert not any(line.startswith("Vring") for line in lines)
    # the ring on the regulated supply, its tap buffer's output stage on vdd_dco
    assert any(line.startswith("Xdco0 ") and line.endswith(" ck0 vdd_dco0 vdd_ring0 0 kr_dco") for line in lines)
    loaded = fit.pushing_deck("Pushing fit", "header.spice", "cells.spice", 18, 74, 0.01, "out.txt", loads=True)
    assert not any("vdd_ring" in line for line in loaded.splitlines() if line.startswith(("Xnor", "Xcnt", "Xmux")))


def square(edges, t, vdd=1.2, ramp=20e-12):
    """A waveform with linear 20 ps ramps that crosses mid-supply rising at each edge and falling half a
    period later."""
    times, levels = [0.0], [0.0]
    for first, second in zip(edges, edges[1:]):
        fall = (first + second) / 2
        times += [first - ramp / 2, first + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(t, times, levels)


def fake_run(waves, garble=False):
    def run(deck, minutes):
        path = Path(deck).with_name("fit_pushing.txt")
        names = list(waves)
        rows = [" ".join(names)] + [" ".join(f"{waves[name][k]:.9g}" for name in names)
                                    for k in range(len(waves["time"]))]
        if garble:
            rows[len(rows) // 2] = "1e-9 nan"
        path.write_text("\n".join(rows) + "\n")
        return 3.0
    return run


def pushing_waves(vbp_follow=0.001):
    t = np.arange(0, fit.PUSH_STOP, 2e-12)
    stepped = edge_train(step_at(1.000e9, 1.0135e9), fit.PUSH_STOP)
    held = edge_train(lambda t: 1.015e9, fit.PUSH_STOP)
    vbp = 0.3 + np.where(t >= fit.PUSH_AT, vbp_follow, 0.0)
    return {"time": t, "v(ck0)": square(stepped, t), "v(ck1)": square(held, t), "v(vbp0)": vbp,
            "v(vbp1)": np.full_like(t, 0.3)}


def test_pushing_from_its_waveforms(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "run_ngspice", fake_run(pushing_waves()))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    result = fit.pushing(tmp_path, "header.spice", "cells.spice", 1.2, 1, band=18, fine=74)
    assert result["pushing_hz_per_v"] == pytest.approx(1.5e9, rel=2e-3)
    assert result["step_hz_per_v"] == pytest.approx(1.35e9, rel=2e-3)
    assert result["tau_ns"] == 0.0
    assert result["vbp_follow_share"] == pytest.approx(0.1, rel=0.05)
    assert (tmp_path / "fit_pushing.cir").read_text().startswith("Pushing fit: band 18, fine 74")


def test_pushing_fails_on_a_garbled_or_missing_waveform(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(fit, "run_ngspice", fake_run(pushing_waves(), garble=True))
    with pytest.raises(fit.FitError):
        fit.pushing(tmp_path / "garbled", "header.spice", "cells.spice", 1.2, 1)
    monkeypatch.setattr(fit, "run_ngspice", lambda deck, minutes: 1.0)
    with pytest.raises(fit.FitError):
        fit.pushing(tmp_path / "missing", "header.spice", "cells.spice", 1.2, 1)


# the step held

HELD = {(12, 2.0): True, (12, -2.0): True, (16, 2.0): True, (16, -2.0): True,
        (12, 20.0): False, (12, -20.0): True, (16, 20.0): True, (16, -20.0): True}


def test_supply_step_held_takes_the_worst_run():
    assert model.supply_step_held_mv(HELD) == 2.0
    assert model.supply_step_held_mv(dict(reversed(list(HELD.items())))) == 2.0
    assert model.supply_step_held_mv({key: True for key in HELD}) == 20.0


def test_supply_step_held_over_other_sizes():
    small = {(n, direction * size): not (n == 12 and size == 1.0 and direction < 0)
             for n in (12, 16) for size in (0.5, 1.0) for direction in (1, -1)}
    assert model.supply_step_held_mv(small, sizes=(0.5, 1.0)) == 0.5
    assert model.supply_step_held_mv(dict(reversed(list(small.items()))), sizes=(1.0, 0.5)) == 0.5
    with pytest.raises(model.ModelError):
        model.supply_step_held_mv(small)


def test_supply_step_held_is_zero_when_the_small_step_fails():
    assert model.supply_step_held_mv({key: False for key in HELD}) == 0.0
    # a large step held does not count past a smaller one that was not
    one = {**HELD, (16, -2.0): False, (12, 20.0): True}
    assert model.supply_step_held_mv(one) == 0.0
    assert model.supply_step_held_mv(dict(reversed(list(one.items())))) == 0.0


@pytest.mark.parametrize("results", [
    {key: value for key, value in HELD.items() if key != (16, -20.0)},
    {**HELD, (14, 2.0): True},
    {**HELD, (12, 2.0): None},
    {**HELD, (16, 20.0): "held"},
    {},
])
def test_supply_step_held_fails_on_a_missing_or_garbled_run(results):
    with pytest.raises(model.ModelError):
        model.supply_step_held_mv(results)


def step_record(error_after, lock_fall=None, leave_nor_at=None, frequency_after=None, at=20000.0, n=16,
                late=0.040):
    """A locked record with a supply step at `at`: the divider edge late by `late` ns before it and by
    late + error_after(k) ns at the k-th reference edge after it."""
    record = model.Record()
    record.scenario = ("supply", n, 1)
    record.marks = {"E": 100.0, "H": 15000.0, "P": at}
    record.lock_edges = [(14000.0, 1)] + ([(lock_fall, 0)] if lock_fall else [])
    for k in range(int(at / T) - 100, int(at / T) + 420):
        edge = k * T
        after = edge >= at
        shift = error_after(int(round((edge - at) / T))) if after else 0.0
        steps = int(np.clip(round(shift / 0.025), -16, 16))
        locked = 0 if lock_fall and edge >= lock_fall else 1
        nor = 0 if leave_nor_at and edge >= leave_nor_at else 1
        record.refs.append(edge)
        record.codes.append([18, 64, locked, 1, nor, steps, 0])
        record.divs.append(edge + late + shift)
    nominal = n * model.F_REF
    frequency = lambda t: nominal * (frequency_after(t - at) if frequency_after and t >= at else 1.0)
    record.ticks = ticks(frequency, at, at + model.SUPPLY_US * 1000 + 2 * T)
    return record


def ticks(frequency_at, start, stop):
    rows, edges, last, at = [], 0, 0.0, start - 100.0
    for tick in np.arange(start, stop, T):
        while at + 1e9 / frequency_at(at) <= tick:
            at += 1e9 / frequency_at(at)
            edges += 1
            last = at
        rows.append((tick, edges, last, 1, 64))
    return rows


def test_supply_step_of_a_known_error():
    # the divider edge comes 0.1 ns early at its worst, four TDC steps of 25 ps
    error = lambda k: -0.1 * math.sin(math.pi * min(k, 40) / 40)
    step = model.supply_step(step_record(error, frequency_after=lambda t: 1.002), 16, 2.0)
    assert step.peak_steps == 4
    assert step.peak_ps == pytest.approx(100.0, rel=0.01)
    assert not step.dropped and not step.left_nor
    assert step.deviation_pct == pytest.approx(0.2, rel=0.05)
    assert step.held
    assert "peak phase error 4 TDC steps, 100.0 ps" in step.line()


def test_supply_step_not_held():
    error = lambda k: 0.5 * min(k, 40) / 40
    dropped = model.supply_step(step_record(error, lock_fall=20500.0), 16, 20.0)
    # read up to the fall, 31 reference periods after the step
    assert dropped.peak_steps == 16 and dropped.peak_ps == pytest.approx(500.0 * 31 / 40, rel=0.01)
    assert dropped.dropped and not dropped.held
    assert "ps before the flag fell; flag dropped" in dropped.line()
    whole = model.supply_step(step_record(error, leave_nor_at=20500.0), 16, 20.0)
    assert whole.peak_ps == pytest.approx(500.0, rel=0.01) and whole.left_nor
    left = model.supply_step(step_record(lambda k: 0.0, leave_nor_at=21000.0), 16, 20.0)
    assert left.left_nor and not left.dropped and not left.held
    wide = model.supply_step(step_record(lambda k: 0.0, frequency_after=lambda t: 1.006), 16, 20.0)
    assert wide.deviation_pct == pytest.approx(0.6, rel=0.05) and not wide.held
    assert "not held" in wide.line()


def test_supply_step_fails_on_a_record_without_its_step():
    record = step_record(lambda k: 0.0)
    del record.marks["P"]
    with pytest.raises(model.ModelError):
        model.supply_step(record, 16, 2.0)
    short = step_record(lambda k: 0.0)
    short.ticks = short.ticks[:50]
    with pytest.raises(model.ModelError):
        model.supply_step(short, 16, 2.0)


def test_read_record_takes_the_step_mark(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("C supply 16 1\nP 20000.0 supply 2.000 mV\nF 20000.0 10 19999.5 1 64\nZ 27000.0 end\n")
    record = model.read_record(path)
    assert record.marks["P"] == 20000.0 and record.ticks[0][1] == 10


def test_bench_prints_zero_when_no_step_held(monkeypatch, tmp_path, capsys):
    case = json.loads((CASES / "typical.json").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(model, "fit_blocks", lambda *args: typed_fits(case))
    monkeypatch.setattr(model, "build", lambda folder: tmp_path / "kr_model")

    def fails(*args):
        raise model.LoopFailure("not run here")

    for name in ("lock_run", "response_run", "loss_run", "noise_budget"):
        monkeypatch.setattr(model, name, fails)
    monkeypatch.setattr(model, "pushing_fit", lambda *args: {"pushing_hz_per_v": 1.4e9, "tau_ns": 0.0})
    monkeypatch.setattr(model, "supply_run", lambda binary, folder, fits, push, n, step:
                        model.SupplyStep(n, step, 16, 900.0, True, True, float("nan")))
    assert model.main([]) == 0
    text = capsys.readouterr().out
    assert "supply_step_held_mv = 0\n" in text
    assert "not even the 2 mV step was held" in text
    assert "supply_step_small_held_mv = 0\n" in text
    assert ("supply step +20 mV at N 16: peak phase error 16 TDC steps, 900.0 ps before the flag fell; flag dropped; "
            "left NOR mode") in text

