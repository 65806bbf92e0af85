"""The cycle-level loop run: the filter against its RTL, the TDC's rounding, the noise sequences and the integration."""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from krinor import cycle, model, noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cycle"
RATE = 62.5e6


def loop(**changes):
    """N = 16 near the typical corner: 6.66 ps a code, a 22.1 ps step, trimmed to the design gain."""
    values = {"n": 16, "f_ref_hz": RATE, "seconds_per_code": 6.66e-12, "code_centre": 64.37, "tdc_step_s": 22.1e-12,
              "tdc_offset_s": -0.2e-12, "tdc_width_steps": 0.0, "alpha": 482, "rho": 6,
              "inverse": cycle.inverse_gain(6.66e-12 / 22.1e-12), "dithered": False}
    values.update(changes)
    return values


def analytic_loop(values):
    """The same loop in noise.transfers' terms, with the trimmed integer coefficients."""
    alpha, rho = cycle.trimmed(values["alpha"], values["rho"], values["inverse"])
    f_out = values["n"] * values["f_ref_hz"]
    return {"n": values["n"], "f_ref_hz": values["f_ref_hz"], "f_out_hz": f_out,
            "kdco_hz_per_code": values["seconds_per_code"] * f_out ** 2 / values["n"],
            "tdc_step_s": values["tdc_step_s"], "alpha": alpha / 1024, "rho": rho / 1024, "delay_cycles": 1.5}


# filter against the RTL

def errors_for(rng, count, rising):
    """Random errors in -16..16, in long stretches that lean one way and then the other, so the integral and the
    fine code reach both rails. A negative error raises the integral."""
    errors, lean = [], -14 if rising else 14
    while len(errors) < count:
        stretch = int(rng.integers(2700, 3000))
        errors += list(np.clip(rng.integers(-8, 9, stretch) + lean, -16, 16))
        lean = -lean
    return np.array(errors[:count])


@pytest.mark.parametrize("inverse, start", [(256, 64 << 10), (181, (5 << 10) + 300), (420, (122 << 10) + 77)])
def test_filter_matches_the_rtl_bit_for_bit(tmp_path, inverse, start):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp are needed")
    count = 8000
    errors = errors_for(np.random.default_rng(inverse), count, start < 64 << 10)
    (tmp_path / "errors.hex").write_text("".join(f"{int(e) & 0x3f:02x}\n" for e in errors))
    (tmp_path / "setting.hex").write_text(f"{start:08x}\n{(count << 16) | inverse:08x}\n")
    image = tmp_path / "tb.vvp"
    build = subprocess.run([iverilog, "-g2012", "-s", "tb_filter_track", "-o", str(image),
                            str(ROOT / "rtl" / "kr_filter.sv"), str(CASES / "tb_filter_track.sv")],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert done.returncode == 0 and f"DONE {count}" in done.stdout, done.stdout + done.stderr
    rtl = np.loadtxt(tmp_path / "filter_out.txt", dtype=int)
    assert rtl.shape == (count, 2)

    tracking = cycle.tracking_set()
    alpha, rho = cycle.trimmed(tracking["ALPHA_TRACK"], tracking["RHO_TRACK"], inverse)
    fines, integrals = cycle.filter_sequence(errors, start, alpha, rho, tracking["DITHER_TRACK"])
    assert {0, 127} <= set(fines.tolist()), "the sequence should drive the fine code to both rails"
    assert np.array_equal(fines, rtl[:, 0]), f"first fine mismatch at cycle {np.argmax(fines != rtl[:, 0])}"
    assert np.array_equal(integrals, rtl[:, 1]), f"first integral mismatch at cycle {np.argmax(integrals != rtl[:, 1])}"


def test_filter_step_known_answers():
    # integral 64.25, error +2, alpha 480, rho 8: integral 65792 - 16, output 65776 + 512 - 960 = 65328 -> code 63
    assert cycle.filter_step(65792, 512, 2, 480, 8, False) == (65776, 512, 63)
    # dithered: the dropped fraction of 65328 (816) comes back
    assert cycle.filter_step(65792, 512, 2, 480, 8, True) == (65776, 816, 63)
    assert cycle.filter_step(65792, 816, 2, 480, 8, True)[2] == 64
    # a negative error raises the code, and the integral clamps at both ends
    assert cycle.filter_step(65792, 512, -2, 480, 8, False)[2] == 65
    assert cycle.filter_step(10, 512, 2, 480, 8, False)[:1] == (0,)
    assert cycle.filter_step(cycle.INTEGRAL_MAX - 5, 512, -2, 480, 8, False)[0] == cycle.INTEGRAL_MAX


def test_trim_scaling_known_answers():
    assert cycle.inverse_gain(0.256) == 256
    assert cycle.inverse_gain(0.512) == 128
    assert cycle.inverse_gain(0.128) == 512
    assert cycle.trimmed(482, 6, 128) == (241, 3)
    assert cycle.trimmed(482, 6, 512) == (964, 12)
    # the register holds 12 signed bits
    assert cycle.trimmed(1000, 6, 600)[0] == ((1000 * 600 + 128) >> 8) - 4096
    with pytest.raises(cycle.CycleError):
        cycle.inverse_gain(0.0)


def test_tracking_set_reads_the_rtl_and_refuses_a_garbled_file(tmp_path):
    values = cycle.tracking_set()
    assert 0 < values["RHO_TRACK"] < values["ALPHA_TRACK"] < 1024
    garbled = tmp_path / "kr_filter.sv"
    garbled.write_text("localparam logic signed [11:0] ALPHA_TRACK = 12'sd482;\n")
    with pytest.raises(cycle.CycleError):
        cycle.tracking_set(garbled)
    with pytest.raises(cycle.CycleError):
        cycle.tracking_set(tmp_path / "none.sv")


# TDC

def test_tdc_rounds_to_the_nearest_step_and_clips():
    assert [cycle.tdc_reading(x, 0, 0.0) for x in (0.49, 0.51, -0.49, -0.51, 2.6, 40.0, -40.0)] == [0, 1, 0, -1, 3, 16, -16]


def test_tdc_boundary_width_holds_the_last_code():
    # width 1: going up, the boundary at 0.5 moves to 1.0, and going down to 0.0
    assert cycle.tdc_reading(0.9, 0, 1.0) == 0
    assert cycle.tdc_reading(1.01, 0, 1.0) == 1
    assert cycle.tdc_reading(0.4, 1, 1.0) == 1
    assert cycle.tdc_reading(0.05, 1, 1.0) == 1
    assert cycle.tdc_reading(-0.01, 1, 1.0) == 0
    assert cycle.tdc_reading(-1.1, 0, 1.0) == -1


# spectra and integration

def test_a_limit_cycle_of_known_amplitude_integrates_to_its_rms():
    # a square wave of period 8 cycles, +-5 ps: every line (7.8 to 31.25 MHz) is in the band, rms 5 ps
    square = 5e-12 * np.where(np.arange(1 << 14) % 8 < 4, 1.0, -1.0)
    assert cycle.jitter(square, RATE) == pytest.approx(5e-12, rel=1e-3)
    # a 3 ps sine between bins
    k = np.arange(1 << 14)
    sine = 3e-12 * np.sin(2 * math.pi * 1.2345e6 / RATE * k)
    assert cycle.jitter(sine, RATE) == pytest.approx(3e-12 / math.sqrt(2), rel=0.02)
    # a tone below 10 kHz stays out
    slow = 3e-12 * np.sin(2 * math.pi * 2e3 / RATE * np.arange(1 << 16))
    assert cycle.jitter(slow, RATE) < 0.05 * 3e-12


def test_shaped_noise_has_its_density():
    rng = np.random.default_rng(1)
    white = cycle.shaped_noise(lambda f: np.full_like(f, 2e-30), 1 << 16, RATE, rng)
    # one-sided 2e-30 s^2/Hz to 31.25 MHz is a variance of 6.25e-23 s^2
    assert np.var(white) == pytest.approx(2e-30 * RATE / 2, rel=0.03)
    freq, psd = cycle.spectrum(cycle.shaped_noise(lambda f: 1e-24 / f, 1 << 16, RATE, rng), RATE)
    low = np.mean(psd[(freq > 1e5) & (freq < 2e5)])
    high = np.mean(psd[(freq > 1e6) & (freq < 2e6)])
    assert low / high == pytest.approx(10, rel=0.2)


def test_spectrum_and_band_refuse_bad_input():
    with pytest.raises(cycle.CycleError):
        cycle.spectrum(np.array([1.0, np.nan] * 64), RATE)
    with pytest.raises(cycle.CycleError):
        cycle.spectrum(np.zeros(10), RATE)
    freq, psd = cycle.spectrum(np.random.default_rng(0).standard_normal(1024), RATE)
    with pytest.raises(cycle.CycleError):
        cycle.integrated_rms(freq, psd, 10e3, 40e3)


# the loop against its analytic transfer

def dco_white(level):
    return lambda freq: level / (2 * math.pi * np.asarray(freq, float)) ** 2


def tdc_quiet(freq):
    return np.zeros_like(np.asarray(freq, float))


@pytest.mark.parametrize("dithered", [False, True])
def test_white_dco_noise_lands_on_the_analytic_transfer(dithered):
    values = loop(dithered=dithered)
    level = 3e-14
    result = cycle.run(values, {"dco": dco_white(level), "tdc": tdc_quiet})
    got = cycle.jitter(result["timing_s"], RATE)
    freq = noise.band_grid()
    path = noise.transfers(freq, analytic_loop(values))["high"]
    expected = noise.rms_jitter(freq, dco_white(level)(freq) * path)
    print(f"white DCO noise: cycle-level {got * 1e12:.2f} ps, analytic {expected * 1e12:.2f} ps")
    assert expected > 25e-12
    assert got == pytest.approx(expected, rel=0.10)


def test_white_tdc_input_noise_lands_on_the_analytic_transfer():
    values = loop(dithered=True)
    density = noise.white_sample_psd((60e-12) ** 2, RATE)
    result = cycle.run(values, {"dco": lambda f: np.zeros_like(f), "tdc": lambda f: np.full_like(f, density)})
    got = cycle.jitter(result["timing_s"], RATE)
    freq = noise.band_grid()
    expected = noise.rms_jitter(freq, density * noise.transfers(freq, analytic_loop(values))["low"])
    print(f"white TDC input noise: cycle-level {got * 1e12:.2f} ps, analytic {expected * 1e12:.2f} ps")
    assert got == pytest.approx(expected, rel=0.10)


def test_the_loop_holds_the_centre_code_and_the_rounding_alone_gives_a_limit_cycle():
    values = loop()
    quiet = cycle.run(values, {}, quiet=True)
    assert np.mean(quiet["fines"]) == pytest.approx(values["code_centre"], abs=0.02)
    rounded = cycle.jitter(quiet["timing_s"], RATE)
    dithered = cycle.jitter(cycle.run(loop(dithered=True), {}, quiet=True)["timing_s"], RATE)
    print(f"arithmetic alone: {rounded * 1e12:.2f} ps rounded, {dithered * 1e12:.2f} ps dithered")
    assert 4e-12 < rounded < 15e-12
    assert dithered < rounded
    # a whole centre code leaves no fraction to walk through, so the phase stays put
    assert cycle.jitter(cycle.run(loop(code_centre=64.0), {}, quiet=True)["timing_s"], RATE) < 0.1e-12


def test_a_run_with_a_missing_or_garbled_input_fails():
    for broken in ({"tdc_step_s": 0.0}, {"code_centre": 130.0}, {"seconds_per_code": float("nan")}):
        with pytest.raises(cycle.CycleError):
            cycle.run(loop(**broken), {}, quiet=True)
    values = loop()
    del values["inverse"]
    with pytest.raises(cycle.CycleError):
        cycle.run(values, {}, quiet=True)
    with pytest.raises(cycle.CycleError):
        cycle.run(loop(), {"dco": dco_white(1e-15)})
    # a loop gain far too high for the set leaves lock and the TDC rails
    with pytest.raises(cycle.CycleError):
        cycle.run(loop(seconds_per_code=20e-12, inverse=1023), {"dco": dco_white(1e-15), "tdc": tdc_quiet})


# terms from the noise decks

def terms(**changes):
    values = {"ring_white": 1e-16, "ring_flicker": 1e-9, "bias_grid_hz": [1e2, 1e9], "bias_frequency_psd": [1e2, 1e2],
              "ldo_frequency_psd": [3e2, 3e2], "divider_white": 1e-27, "divider_flicker": 0.0, "tdc_line_white": 4e-27, "tdc_line_flicker": 0.0, "ring": {"f_hz": 1e9}}
    values.update(changes)
    return values


def test_sources_from_terms_sum_ring_bias_and_regulator():
    sources = cycle.sources_from_terms(terms(), RATE)
    freq = np.array([1e5, 1e6])
    expected = (1e-16 + 1e-9 / freq) / (2 * math.pi * freq) ** 2 + (1e2 + 3e2) / (1e9 * 2 * math.pi * freq) ** 2
    assert sources["dco"](freq) == pytest.approx(expected, rel=1e-6)
    assert sources["tdc"](freq)[0] == pytest.approx(2 * 5e-27 / RATE + noise.timing_psd_from_dbc(-150, RATE), rel=1e-6)


@pytest.mark.parametrize("broken", [{"ring_white": -1.0}, {"bias_grid_hz": [1e9, 1e2]}, {"divider_white": float("nan")},
                                    {"bias_frequency_psd": [1.0]}, {"ldo_frequency_psd": [1.0]},
                                    {"ldo_frequency_psd": [1.0, -1.0]}, {"ring": {}}, {"ring": {"f_hz": -1.0}}])
def test_garbled_terms_fail(broken):
    with pytest.raises(cycle.CycleError):
        cycle.sources_from_terms(terms(**broken), RATE)
    for key in ("tdc_line_white", "ldo_frequency_psd"):
        missing = terms()
        del missing[key]
        with pytest.raises(cycle.CycleError):
            cycle.sources_from_terms(missing, RATE)


def test_loop_jitter_gives_both_figures():
    result = cycle.loop_jitter(terms(), loop(dithered=True), cycles=1 << 14)
    assert result["jitter_ps"] > result["quiet_ps"] > 0
    assert len(result["spectrum"]["freq_hz"]) == len(result["spectrum"]["psd_s2hz"]) > 20


# the bench's choice of the worse N

@pytest.mark.parametrize("figures", [{12: 9.5, 16: 11.25}, {12: 11.25, 16: 9.5}])
def test_bench_prints_the_worse_n(monkeypatch, tmp_path, capsys, figures):
    from test_model import CASES as MODEL_CASES, typed_fits
    import json
    fits = typed_fits(json.loads((MODEL_CASES / "typical.json").read_text()))
    for name, value in (("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(model, "fit_blocks", lambda *args: fits)
    monkeypatch.setattr(model, "build", lambda folder: tmp_path / "kr_model")
    monkeypatch.setattr(model, "lock_run", lambda *args: (12.0, None))
    monkeypatch.setattr(model, "start_phases", lambda record, mode: ({phase: 0.5 for phase in model.PHASES},
                                                                     ["IDLE", "BIAS", "NOR_MODE"]))
    monkeypatch.setattr(model, "loss_run", lambda *args: (2.0, 0.01))
    tones = np.geomspace(1e5, 2e7, 30)
    z = np.exp(2j * math.pi * tones / RATE)
    open_loop = (0.12 + 0.0015 / (1 - 1 / z)) * z ** -2 / (1 - 1 / z)
    monkeypatch.setattr(model, "response_run", lambda *args: (2.0, 0.5, tones, open_loop / (1 + open_loop)))
    shares = {source: 1.0 for source in model.BUDGET_SOURCES}
    budgets = {(n, mode): {"jitter_ps": 10.0 + (mode == "fallback") / 10, "sources": shares}
               for n in model.LOCK_DIVIDES for mode in model.MODES}
    monkeypatch.setattr(model, "noise_budget", lambda *args: (figures, budgets))

    def no_supply_steps(*args):
        raise model.LoopFailure("no supply steps in this case")

    monkeypatch.setattr(model, "pushing_fit", no_supply_steps)
    assert model.main([]) == 0
    text = capsys.readouterr().out
    assert "jitter_ps = 11.25" in text
    assert "worst at N " + str(max(figures, key=figures.get)) in text


# sources left out

def test_without_takes_out_only_the_named_source():
    loops = {12: loop(), 16: loop()}
    base = terms()
    quiet_bias, same = cycle.without(base, loops, ["bias"])
    assert same == loops
    assert np.allclose(np.asarray(quiet_bias["bias_frequency_psd"]), 1e-12 * np.asarray(base["bias_frequency_psd"]))
    assert quiet_bias["ring_flicker"] == base["ring_flicker"] > 0
    flat, narrow = cycle.without(base, {**loops, 12: {**loop(), "tdc_width_steps": 0.7}}, ["ring_flicker", "width"])
    assert flat["ring_flicker"] == 0.0 and flat["ring_white"] == base["ring_white"] > 0
    assert all(values["tdc_width_steps"] == 0.0 for values in narrow.values())
    assert base["ring_flicker"] > 0


def test_without_lowers_the_jitter():
    full = cycle.loop_jitter(terms(), loop(dithered=True), cycles=1 << 14)
    quiet_terms, _ = cycle.without(terms(), {16: loop()}, ["ring_white", "ring_flicker", "bias"])
    quiet = cycle.loop_jitter(quiet_terms, loop(dithered=True), cycles=1 << 14)
    assert quiet["jitter_ps"] < 0.7 * full["jitter_ps"]


def test_without_refuses_an_unknown_source():
    with pytest.raises(cycle.CycleError):
        cycle.without(terms(), {16: loop()}, ["spine"])
