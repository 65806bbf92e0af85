import re
from pathlib import Path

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


def test_tdc_codes_read_on_the_falling_edge_of_ref():
    # q holds 20 ones until 1 ns before each ref fall and 12 after, so only a read at the fall gives 12
    t = np.linspace(0, 200e-9, 200001)
    phase = t % 16e-9
    ref = (phase > 2e-9) & (phase < 10e-9)
    div = (phase > 2e-9 - 50e-12) & (phase < 4e-9)
    waves = {"time": t, "v(ref)": 1.2 * ref, "v(div)": 1.2 * div}
    for k in range(32):
        waves[f"v(q{k})"] = np.where(phase < 9e-9, 1.2 if k < 20 else 0.0, 1.2 if k < 12 else 0.0)
    delays, codes = fit.tdc_codes(waves, 0.6, None)
    assert len(codes) == 12 and np.allclose(delays, -50e-12, atol=1e-12) and np.all(codes == 12)
    delays, codes = fit.tdc_codes(waves, 0.6, 1.5e-9)
    assert np.all(codes == 20)


def test_tdc_codes_fail_without_a_ref_fall_to_read_on():
    t = np.linspace(0, 200e-9, 200001)
    # every ref pulse ends before its div edge, so no fall follows the div edge within the cycle
    phase = t % 16e-9
    waves = {"time": t, "v(ref)": 1.2 * ((phase > 2e-9) & (phase < 2.05e-9)), "v(div)": 1.2 * (phase > 2.1e-9)}
    for k in range(32):
        waves[f"v(q{k})"] = np.full_like(t, 1.2 if k < 20 else 0.0)
    assert len(fit.tdc_codes(waves, 0.6, 1.5e-9)[1]) == 13
    with pytest.raises(fit.FitError):
        fit.tdc_codes(waves, 0.6, None)


def test_tdc_loop_form_steps_under_half_the_fast_step():
    delays = fit.tdc_sweep(0.26e-9, 0.27e-9, fit.TDC_LOOP_DELAYS)
    assert np.max(np.abs(np.diff(delays))) < 16.9e-12 / 2
    assert fit.TDC_LOOP_PERIOD_S == pytest.approx(16e-9)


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



def quantiser_with_memory(delays, step, offset, width):
    """Codes of an ideal TDC whose boundaries move half a width along the travel, in the order given."""
    codes, last = [], None
    for k, delay in enumerate(delays):
        rising = k == 0 or delay > delays[k - 1]
        shift = width * step / 2 * (1 if rising else -1)
        fresh = int(np.clip(np.floor((delay - offset - shift) / step + 0.5) + 16, 0, 32))
        if last is None:
            last = fresh
        elif rising:
            last = max(last, fresh)
        else:
            last = min(last, fresh)
        codes.append(last)
    return np.array(codes, float)


def test_tdc_sweep_goes_up_then_down_over_the_same_points():
    delays = fit.tdc_sweep(0.2e-9, 0.3e-9, 11)
    assert len(delays) == 21 and delays[0] == pytest.approx(-0.2e-9) and delays[10] == pytest.approx(0.3e-9)
    assert np.all(np.diff(delays[:11]) > 0) and np.all(np.diff(delays[10:]) < 0)
    assert delays[11] == pytest.approx(0.25e-9) and delays[-1] == pytest.approx(-0.2e-9)
    assert np.allclose(delays[11:], delays[9::-1])


def test_tdc_hysteresis_on_an_ideal_quantiser_with_memory():
    delays = fit.tdc_sweep(0.26e-9, 0.27e-9, 21)
    for width in (0.0, 0.4, 1.2):
        found = fit.tdc_hysteresis(delays, quantiser_with_memory(delays, 22e-12, 5e-12, width))
        assert found["step_s"] == pytest.approx(22e-12, rel=0.04)
        assert found["width_steps"] == pytest.approx(width, abs=0.12)
        assert found["offset_s"] == pytest.approx(5e-12, abs=2e-12)
        assert found["offset_up_s"] - found["offset_down_s"] == pytest.approx(width * 22e-12, abs=3e-12)


def test_tdc_width_resolution_is_the_spread_of_the_width():
    # codes on a straight line with 0.5 codes of noise: the fitted width scatters about 0 by the resolution
    delays = fit.tdc_sweep(0.26e-9, 0.27e-9, 21)
    rng = np.random.default_rng(7)
    widths, resolutions = [], []
    for _ in range(300):
        codes = 16 + (delays - 5e-12) / 22e-12 + rng.normal(0, 0.5, len(delays))
        found = fit.tdc_hysteresis(delays, codes)
        widths.append(found["width_steps"])
        resolutions.append(found["width_resolution_steps"])
    assert np.mean(resolutions) == pytest.approx(np.std(widths), rel=0.15)
    assert 0.12 < np.mean(resolutions) < 0.25


def test_tdc_width_of_a_memoryless_quantiser_is_zero_within_resolution():
    delays = fit.tdc_sweep(0.26e-9, 0.27e-9, 21)
    found = fit.tdc_hysteresis(delays, quantiser_with_memory(delays, 22e-12, 5e-12, 0.0))
    assert abs(found["width_steps"]) <= found["width_resolution_steps"] < 0.3


def test_tdc_hysteresis_knows_up_from_down():
    # the same readings in the opposite order: the boundaries now sit lower going up, a negative width
    delays = fit.tdc_sweep(0.26e-9, 0.27e-9, 21)
    codes = quantiser_with_memory(delays, 22e-12, 5e-12, 0.8)
    found = fit.tdc_hysteresis(delays[::-1], codes[::-1])
    assert found["width_steps"] == pytest.approx(-0.8, abs=0.12)
    assert found["offset_up_s"] < found["offset_down_s"]


def test_tdc_hysteresis_fails_on_one_way_swapped_or_garbled_input():
    delays = fit.tdc_sweep(0.26e-9, 0.27e-9, 21)
    codes = quantiser_with_memory(delays, 22e-12, 0.0, 0.3)
    with pytest.raises(fit.FitError):
        fit.tdc_hysteresis(delays[:21], codes[:21])
    with pytest.raises(fit.FitError):
        fit.tdc_hysteresis(delays, 32 - codes)
    with pytest.raises(fit.FitError):
        fit.tdc_hysteresis(delays, codes[:-1])
    with pytest.raises(fit.FitError):
        fit.tdc_hysteresis(delays, np.random.default_rng(2).integers(1, 31, len(delays)))
    with pytest.raises(fit.FitError):
        fit.tdc_hysteresis([1e-12, 1e-12, 2e-12], [15, 16, 17])


def test_tdc_deck_drives_div_as_the_counters_do():
    deck = fit.tdc_deck("t", "h.spice", "n.spice", 5e-9, [-100e-12, 100e-12, 0.0], "out.txt")
    assert "XMPD div t1b vdd vdd sg13_lv_pmos w=2u" in deck and "XMND div t1b 0 0 sg13_lv_nmos w=1u" in deck
    assert "Xrb2 ref ref_mid vdd 0 sg13g2_buf_4" in deck and "XMGR_NA grn ref" in deck
    pwl = deck.split("Vdiv div_src 0 PWL(")[1].split(")")[0].split()
    times = [float(value) for value in pwl[0::2]]
    starts = times[1::4]
    # one two-period pulse a cycle, each one delay later than the reference edge
    assert [round((start - fit.TDC_START_S - k * 5e-9 + fit.DIV_PATH_S) * 1e12, 3) for k, start in enumerate(starts)] \
        == [-100.0, 100.0, 0.0]
    assert times[3] - times[1] == pytest.approx(fit.DIV_HIGH_S)
    with pytest.raises(fit.FitError):
        fit.tdc_deck("t", "h.spice", "n.spice", 5e-9, [0.0, 2e-9], "out.txt")


def test_bias_run_outlasts_the_bias_wait():
    text = (Path(__file__).parent.parent / "rtl" / "kr_seq.sv").read_text()
    cycles = re.search(r"BIAS_FULL\s*=\s*11'd(\d+);", text)
    assert cycles, "kr_seq.sv no longer states BIAS_FULL"
    wait = int(cycles.group(1)) / 62.5e6
    assert fit.BIAS_WAIT == pytest.approx(wait)
    assert fit.BIAS_STOP >= wait + 0.3e-6
    assert fit.BIAS_SKIP < wait


def test_bias_settling_reads_a_tail_past_the_wait():
    t = np.arange(0.06e-6, 2.0e-6, 0.06e-6)
    # a ring that comes within 2e-4 by 1.2 us, and one 0.33 % low with a 1.7 us tail
    quick = 1 - 0.01 * np.exp(-t / 0.25e-6)
    settle, tau, _ = fit.bias_settling(t, quick, 2e-4, skip_s=fit.BIAS_SKIP)
    assert 0.9e-6 < settle < 1.2e-6 and np.isnan(tau)
    slow = 1 - 0.0033 * np.exp(-(t - 0.3e-6) / 1.7e-6)
    settle, tau, _ = fit.bias_settling(t, slow, 2e-4, skip_s=fit.BIAS_SKIP)
    assert tau == pytest.approx(1.7e-6, rel=1e-6)
    assert settle == pytest.approx(0.3e-6 + 1.7e-6 * np.log(0.0033 / 2e-4), rel=1e-6)


def test_a_flat_tail_off_its_value_gives_no_settling():
    t = np.arange(0.06e-6, 2.0e-6, 0.06e-6)
    # settled within the bypass, then flat 240 ppm low with a scatter of 20 ppm, as the typical run of the 30 kHz filter
    flat = 1 - 2.4e-4 - 0.01 * np.exp(-t / 0.1e-6) + 2e-5 * np.cos(7 * t / 0.06e-6)
    with pytest.raises(fit.FitError):
        fit.bias_settling(t, flat, 2e-4, skip_s=fit.BIAS_SKIP)


def test_near_runs_are_read_after_the_regulator_has_recovered():
    # a ring that starts 1 % fast and falls onto 1 GHz by 40 ns, as the regulated ring after its start at slow
    t = np.arange(1e-9, fit.NEAR_STOP, 1e-12)
    frequency = 1e9 * (1 + 0.01 * np.clip(1 - t / 40e-9, 0, 1))
    phase = np.cumsum(frequency) * 1e-12
    edges = t[np.nonzero(np.diff(np.floor(phase)))[0] + 1]
    late = fit.settled_frequency(fit.late_edges(edges, fit.NEAR_FROM), skip=0)
    assert late == pytest.approx(1e9, rel=2e-5)
    assert fit.settled_frequency(edges[edges < 30e-9], skip=12) > 1.001e9
    assert fit.NEAR_STOP - fit.NEAR_FROM >= 25e-9
    with pytest.raises(fit.FitError):
        fit.settled_frequency(fit.late_edges(edges, fit.NEAR_STOP - 2e-9), skip=0)
