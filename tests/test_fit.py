import numpy as np
import pytest

from krinor import fit


def test_ring_period_from_edges():
    edges = 2e-9 + np.arange(20) * 1.002e-9
    assert fit.ring_periods(edges, 0, 1) == pytest.approx(1.002e-9, rel=1e-9)


def test_ring_period_needs_edges():
    with pytest.raises(fit.FitError):
        fit.ring_periods(np.arange(5) * 1e-9, 0, 1)


def test_settled_frequency_skips_the_start():
    edges = np.concatenate([[0.0, 0.7e-9, 1.5e-9, 2.4e-9], 2.4e-9 + np.arange(1, 12) * 1.25e-9])
    assert fit.settled_frequency(edges) == pytest.approx(800e6, rel=1e-9)


def test_frequency_track_follows_a_change():
    periods = np.concatenate([np.full(100, 1e-9), np.full(100, 0.5e-9)])
    centres, frequencies = fit.frequency_track(np.cumsum(periods), 10e-9)
    assert frequencies[0] == pytest.approx(1e9) and frequencies[-1] == pytest.approx(2e9)
    assert np.all(np.diff(centres) > 0)


def test_interpolate_code_is_linear_in_period():
    bands, f0, f127 = [0, 63], [1.25e9, 0.5e9], [1.0e9, 0.4e9]
    assert fit.interpolate_code(bands, f0, f127, 0, 0) == pytest.approx(1.25e9)
    assert fit.interpolate_code(bands, f0, f127, 63, 127) == pytest.approx(0.4e9)
    middle = 1 / ((1 / 1.25e9 + 1 / 1.0e9) / 2)
    assert fit.interpolate_code(bands, f0, f127, 0, 63.5) == pytest.approx(middle)


def test_choose_band_holds_the_target():
    bands = [0, 21, 42, 63]
    periods0 = np.array([0.8e-9, 1.0e-9, 1.2e-9, 1.4e-9])
    band = fit.choose_band(bands, 1 / periods0, 1 / (periods0 + 0.05e-9))
    period = np.interp(band, bands, periods0) + 0.025e-9
    assert abs(1 / period - 1e9) < 5e6


def test_choose_band_fails_outside_the_range():
    with pytest.raises(fit.FitError):
        fit.choose_band([0, 63], [3e9, 2e9], [2.9e9, 1.9e9])


def test_near_fit_finds_step_and_code():
    result = fit.near_fit([0, 63], [1.2e9, 0.8e9], [1.1e9, 0.75e9], 30, (32, 96), [1.0064e9, 0.9808e9])
    assert result["fine_step_hz"] == pytest.approx(0.4e6)
    assert result["fine_for_1ghz"] == 48
    assert result["band_for_1ghz"] == 30


def test_near_fit_refuses_a_rising_fine():
    with pytest.raises(fit.FitError):
        fit.near_fit([0, 63], [1.2e9, 0.8e9], [1.1e9, 0.75e9], 30, (32, 96), [0.98e9, 1.0e9])


def test_table_checks_catch_swapped_rows():
    fit.check_table([0, 63], [1.2e9, 0.8e9], [1.1e9, 0.7e9])
    with pytest.raises(fit.FitError):
        fit.check_table([0, 63], [1.1e9, 0.8e9], [1.2e9, 0.7e9])
    with pytest.raises(fit.FitError):
        fit.check_table([0, 63], [0.8e9, 1.2e9], [0.7e9, 1.1e9])
    with pytest.raises(fit.FitError):
        fit.check_table([0, 63], [1.2e9], [1.1e9, 0.7e9])


def test_drift_fit_recovers_an_exponential():
    t = np.arange(60e-9, 1.2e-6, 30e-9)
    f = 1e9 - 0.5e6 * np.exp(-t / 400e-9)
    f_inf, amplitude, tau = fit.drift_fit(t, f)
    assert f_inf == pytest.approx(1e9, rel=1e-7)
    assert amplitude == pytest.approx(0.5e6, rel=0.05)
    assert tau == pytest.approx(400e-9, rel=0.05)
    expected = 1e6 * 0.5e6 * (np.exp(-2.5) - np.exp(-5)) / 1e9
    assert fit.drift_rate_ppm_per_us(1e9, 0.5e6, 400e-9) == pytest.approx(expected, rel=1e-9)


def test_drift_rate_sign_follows_the_drift():
    assert fit.drift_rate_ppm_per_us(1e9, 1e6, 1e-6) > 0
    assert fit.drift_rate_ppm_per_us(1e9, -1e6, 1e-6) < 0


def test_settle_time_is_the_window_after_the_last_one_off():
    t = np.arange(30e-9, 1.5e-6, 60e-9)
    ratio = np.ones_like(t)
    ratio[:5] = [0.5, 0.9, 0.99, 0.999, 0.9995]
    assert fit.settle_time(t, ratio, 2e-4) == pytest.approx(t[5])
    ratio[4] = 1.0001
    assert fit.settle_time(t, ratio, 2e-4) == pytest.approx(t[4])


def test_settle_time_fails_when_never_settled():
    t = np.arange(30e-9, 1.5e-6, 60e-9)
    with pytest.raises(fit.FitError):
        fit.settle_time(t, 1 - 0.1 * np.exp(-t / 10e-6), 2e-4)
    with pytest.raises(fit.FitError):
        fit.settle_time(t[:3], np.ones(3), 2e-4)


def test_tdc_line_on_an_ideal_quantiser():
    delays = np.arange(-600e-12, 600e-12, 7e-12)
    codes = np.clip(np.floor((delays + 20e-12) / 25e-12) + 16, 0, 32)
    step, offset = fit.tdc_line(delays, codes)
    assert step == pytest.approx(25e-12, rel=0.02)
    # centre of the delays that read 16 lies half a step above the 15 to 16 transition at -20 ps
    assert offset == pytest.approx(-20e-12 + 12.5e-12, abs=2e-12)


def test_tdc_line_sign_and_garbled_input():
    delays = np.linspace(-300e-12, 300e-12, 40)
    with pytest.raises(fit.FitError):
        fit.tdc_line(delays, 16 - np.round(delays / 25e-12))
    with pytest.raises(fit.FitError):
        fit.tdc_line(delays, np.full(40, 32))
    rng = np.random.default_rng(1)
    with pytest.raises(fit.FitError):
        fit.tdc_line(delays, rng.integers(1, 31, 40))


def test_tdc_codes_reads_a_thermometer():
    t = np.linspace(0, 100e-9, 100001)
    waves = {"time": t}
    ref = ((t % 8e-9) > 2e-9) & ((t % 8e-9) < 6e-9)
    div_start = 2e-9 + 100e-12
    div = ((t % 8e-9) > div_start) & ((t % 8e-9) < 6e-9)
    waves["v(ref)"], waves["v(div)"] = 1.2 * ref, 1.2 * div
    for k in range(32):
        waves[f"v(q{k})"] = np.full_like(t, 1.2 if k < 20 else 0.0)
    delays, codes = fit.tdc_codes(waves, 0.6)
    assert np.allclose(delays, 100e-12, atol=1e-12) and np.all(codes == 20)


def test_tdc_codes_fail_on_a_missing_tap():
    t = np.linspace(0, 40e-9, 4001)
    waves = {"time": t, "v(ref)": 1.2 * ((t % 8e-9) > 2e-9), "v(div)": 1.2 * ((t % 8e-9) > 2.1e-9)}
    with pytest.raises(fit.FitError):
        fit.tdc_codes(waves, 0.6)


def test_edge_delays_take_the_last_clock_edge():
    clock = np.arange(10) * 1e-9
    assert np.allclose(fit.edge_delays(clock, [3.2e-9, 7.9e-9]), [0.2e-9, 0.9e-9])
    assert len(fit.edge_delays(clock, [-0.5e-9])) == 0


def test_rises_fail_on_a_missing_signal():
    with pytest.raises(fit.FitError):
        fit.rises({"time": np.arange(3.0)}, "v(ck0)", 0.6)


def test_code_bits_order_and_range():
    assert fit.code_bits(32, 1) == [1, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(fit.FitError):
        fit.code_bits(64, 0)



def test_bias_settling_extrapolates_a_short_run():
    t = np.arange(0.06e-6, 0.7e-6, 0.06e-6)
    ratio = 1 - 0.01 * np.exp(-t / 0.5e-6)
    settle, tau, share = fit.bias_settling(t, ratio, 2e-4, skip_s=0.3e-6)
    assert tau == pytest.approx(0.5e-6, rel=1e-6)
    assert settle == pytest.approx(0.5e-6 * np.log(0.01 / 2e-4), rel=1e-6)
    assert share == pytest.approx(1 - 0.01 * np.exp(-2), rel=1e-9)


def test_bias_settling_refuses_a_ring_above_or_too_short():
    t = np.arange(0.06e-6, 0.7e-6, 0.06e-6)
    with pytest.raises(fit.FitError):
        fit.bias_settling(t, 1 + 0.01 * np.exp(-t / 0.5e-6), 2e-4, skip_s=0.3e-6)
    with pytest.raises(fit.FitError):
        fit.bias_settling(t[:6], 1 - 0.01 * np.exp(-t[:6] / 0.5e-6), 2e-4, skip_s=0.3e-6)

