import math
import shutil

import numpy as np
import pytest

from krinor import cycle, noise

LOOP = {"n": 16, "f_ref_hz": 62.5e6, "kdco_hz_per_code": 0.4e6, "tdc_step_s": 25e-12, "alpha": 482 / 1024,
        "rho": 6 / 1024, "delay_cycles": 1.5, "f_out_hz": 1e9}
VDD = 1.2


# integration

def test_flat_phase_noise_gives_the_textbook_jitter():
    freq = noise.band_grid()
    psd = noise.timing_psd_from_dbc(np.full_like(freq, -100.0), 1e9)
    expected = math.sqrt(2 * 1e-10 * (31.25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert noise.rms_jitter(freq, psd) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(12.58e-12, rel=1e-3)


def test_phase_noise_and_timing_psd_are_inverses():
    dbc = np.array([-80.0, -120.0])
    assert np.allclose(noise.phase_noise_dbc(noise.timing_psd_from_dbc(dbc, 750e6), 750e6), dbc)


def test_integration_refuses_bad_spectra():
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 2.0], [1.0, -1.0])
    with pytest.raises(noise.NoiseError):
        noise.integrate([2.0, 1.0], [1.0, 1.0])
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 2.0], [1.0, np.nan])


# quantization

def test_quantization_noise_of_a_known_step():
    step, rate = 25e-12, 62.5e6
    assert noise.quantization_variance(step) == pytest.approx(step ** 2 / 12)
    freq = np.linspace(1.0, rate / 2, 1001)
    psd = noise.white_sample_psd(noise.quantization_variance(step), rate) * np.ones_like(freq)
    assert noise.rms_jitter(freq, psd) == pytest.approx(25e-12 / math.sqrt(12), rel=1e-4)


# impulse sensitivity arithmetic

def ring_node(isf, white, flicker, phases=None):
    phases = np.arange(len(isf)) / len(isf) if phases is None else phases
    return {"phases": phases, "isf": isf, "white": white, "flicker": flicker}


def test_sinusoidal_isf_with_white_current_gives_the_known_phase_noise():
    phases = np.arange(16) / 16
    amplitude, current_psd, carrier, offset = 1000.0, 4e-23, 1e9, 1e6
    node = ring_node(amplitude * np.sin(2 * np.pi * phases), np.full(16, current_psd), {})
    white, flicker = noise.ring_coefficients([node])
    assert white == pytest.approx(amplitude ** 2 * current_psd / 2, rel=1e-9)
    assert flicker == 0.0
    # Hajimiri and Lee: L = Gamma_rms^2 S / (2 q_max^2 dw^2), with Gamma / q_max = w0 * isf
    gamma_over_q_rms = 2 * math.pi * carrier * amplitude / math.sqrt(2)
    expected = 10 * math.log10(gamma_over_q_rms ** 2 * current_psd / (2 * (2 * math.pi * offset) ** 2))
    got = noise.phase_noise_dbc(noise.ring_timing_psd(offset, white, flicker), carrier)
    assert got == pytest.approx(expected, abs=1e-6)
    assert got == pytest.approx(-110.0, abs=0.01)


def test_flicker_takes_the_isf_mean_and_independent_devices_add():
    phases = np.arange(16) / 16
    isf = 200.0 + 1000.0 * np.sin(2 * np.pi * phases)
    node = ring_node(isf, np.zeros(16), {"up": np.full(16, 1e-15)})
    assert noise.ring_coefficients([node])[1] == pytest.approx(200.0 ** 2 * 1e-15, rel=1e-9)

    # A device on the rising half and one on the falling half see opposite ISF signs; they must not cancel.
    rising = np.where(np.sin(2 * np.pi * phases) > 0, 1e-15, 0.0)
    falling = np.where(np.sin(2 * np.pi * phases) < 0, 1e-15, 0.0)
    pure = 1000.0 * np.sin(2 * np.pi * phases)
    one = noise.ring_coefficients([ring_node(pure, np.zeros(16), {"p": rising})])[1]
    both = noise.ring_coefficients([ring_node(pure, np.zeros(16), {"p": rising, "n": falling})])[1]
    assert one > 0
    assert both == pytest.approx(2 * one, rel=1e-9)


def test_cycle_mean_takes_phases_in_any_order():
    phases = np.array([0.5, 0.0, 0.75, 0.25])
    assert noise.cycle_mean(phases, np.array([3.0, 1.0, 4.0, 2.0])) == pytest.approx(2.5)
    with pytest.raises(noise.NoiseError):
        noise.cycle_mean([0.0, 0.5], [1.0, 2.0])


def test_white_and_flicker_fit_recovers_a_known_spectrum():
    freq = np.logspace(3, 9, 13)
    white, flicker = noise.fit_white_flicker(freq, 5e-23 + 2e-15 / freq)
    assert white == pytest.approx(5e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-15, rel=1e-6)
    white, flicker = noise.fit_white_flicker(freq, np.full(13, 5e-23))
    assert white == pytest.approx(5e-23, rel=1e-6) and flicker == pytest.approx(0.0, abs=1e-25)


def test_frequency_noise_gives_its_timing_psd():
    # 1 Hz^2/Hz of frequency noise at 1 MHz offset on a 1 GHz carrier: L = S_f / (2 f^2) = -126 dBc/Hz
    psd = noise.frequency_noise_timing_psd(1e6, 1.0, 1e9)
    assert noise.phase_noise_dbc(psd, 1e9) == pytest.approx(10 * math.log10(0.5e-12), abs=1e-9)


# loop transfers

def test_closed_loop_at_dc_and_far_above_the_bandwidth():
    low = noise.transfers(np.array([100.0]), LOOP)
    assert low["low"][0] == pytest.approx(1.0, abs=1e-4)
    assert low["high"][0] < 1e-8

    # At half the reference rate z = -1, so L = K (alpha + rho/2) / 2 and the DCO path is 1/(1 + L).
    k = 16 * 0.4e6 / 1e18 / 25e-12
    assert k == pytest.approx(0.256)
    gain = k * (LOOP["alpha"] + LOOP["rho"] / 2) / 2
    high = noise.transfers(np.array([31.25e6]), LOOP)
    assert high["high"][0] == pytest.approx(1 / (1 + gain) ** 2, rel=1e-6)
    assert high["low"][0] == pytest.approx((gain / (1 + gain)) ** 2, rel=1e-6)
    # a code of 6.4 ps a cycle, accumulated: |1 - 1/z| = 2
    assert high["dac"][0] == pytest.approx((6.4e-12 / 2 / (1 + gain)) ** 2, rel=1e-6)


def test_closed_loop_bandwidth_matches_the_filter_design():
    freq = np.logspace(4, math.log10(31e6), 4000)
    low = noise.transfers(freq, LOOP)["low"]
    bandwidth = freq[np.nonzero(low < 0.5)[0][0]]
    assert 1.5e6 < bandwidth < 2.5e6
    assert 10 * math.log10(low.max()) < 2.0


def test_trimmed_loop_restores_the_design_gain():
    loop = noise.trimmed_loop(16, 0.3e6, 30e-12)
    alpha = cycle.tracking_set()["ALPHA_TRACK"] / 1024
    assert noise.loop_k(loop) * loop["alpha"] == pytest.approx(0.256 * alpha, rel=1e-9)


def test_output_spectra_put_each_source_through_its_path():
    freq = noise.band_grid(points=200)
    terms = {"ring_white": 0.0, "ring_flicker": 0.0, "bias_frequency_psd": np.zeros_like(freq),
             "ldo_frequency_psd": np.zeros_like(freq), "divider_white": 0.0, "divider_flicker": 0.0, "tdc_line_white": 0.0,
             "tdc_line_flicker": 0.0}
    spectra = noise.output_spectra(freq, LOOP, terms)
    total, shares = noise.combine(freq, spectra)
    assert shares["ring"] == 0.0 and shares["bias"] == 0.0 and shares["ldo"] == 0.0
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in shares.values())))
    # the TDC's white quantization sees the low-pass path only
    path = noise.transfers(freq, LOOP)["low"]
    expected = noise.rms_jitter(freq, 2 * (25e-12 ** 2 / 12) / 62.5e6 * path)
    assert shares["tdc"] == pytest.approx(1e12 * expected, rel=1e-9)


def test_a_loop_missing_a_key_fails():
    with pytest.raises(noise.NoiseError):
        noise.output_spectra([1e4, 1e5], {key: value for key, value in LOOP.items() if key != "rho"}, {})
    with pytest.raises(noise.NoiseError):
        noise.check_loop({**LOOP, "tdc_step_s": 0.0})


# charge kicks

def ring_wave(period, delays, kicks):
    """n1 as a sine of the period whose edges move by delays[i] from each kick time on."""
    t = np.arange(0, (len(kicks) * noise.KICK_SPACING + 20) * period, period / 400)
    shift = np.zeros_like(t)
    for (_, at), delay in zip(kicks, delays):
        shift += np.where(t > at, delay, 0.0)
    return {"time": t, "v(n1_r)": VDD / 2 * (1 + np.sin(2 * np.pi * (t - shift) / period))}


def test_kick_sensitivity_reads_a_known_shift_and_its_sign():
    period = 1e-9
    kicks = noise.kick_times(10 * period, period, count=4)
    delays = [(-1) ** index * (index + 1) * 1e-13 for index in range(len(kicks))]
    result = noise.kick_sensitivity(ring_wave(period, np.zeros(len(kicks)), kicks), ring_wave(period, delays, kicks),
                                    kicks, VDD, period)
    assert [node for node, _, _ in result] == [node for node, _ in kicks]
    assert np.allclose([isf * noise.KICK_CHARGE for _, _, isf in result], delays, atol=2e-16)
    # the sine rises through half supply at phase 0, so the kicks sit at 0, 1/4, 1/2 and 3/4 of a cycle
    distance = (np.array([phase for _, phase, _ in result][:4]) - [0.0, 0.25, 0.5, 0.75] + 0.5) % 1.0 - 0.5
    assert np.allclose(distance, 0.0, atol=1e-3)


def test_kick_sensitivity_fails_on_a_short_run():
    period = 1e-9
    kicks = noise.kick_times(10 * period, period, count=4)
    wave = ring_wave(period, np.zeros(len(kicks)), kicks)
    short = {name: values[: len(values) // 3] for name, values in wave.items()}
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(short, short, kicks, VDD, period)


# ngspice output

RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage
\t2\tonoise_n.x.m1.nmos\tvoltage
\t3\tonoise_n.x.m1.nmos_flicker\tvoltage
Values:
 0\t1e3
\t2e-9
\t2e-9
\t1e-9
 1\t1e6
\t1e-10
\t1e-10
\t3e-11
"""


def test_raw_file_reads_and_device_totals_drop_their_parts(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert np.allclose(vectors["frequency"], [1e3, 1e6])
    assert list(noise.device_spectra(vectors)) == ["n.x.m1.nmos"]


@pytest.mark.parametrize("broken", [RAW.replace("\t3e-11\n", ""), RAW.replace("2e-9", "2e-9x", 1),
                                    RAW.replace("No. Points: 2", "No. Points: 3"), "garbage\n"])
def test_garbled_raw_files_fail(tmp_path, broken):
    path = tmp_path / "bad.raw"
    path.write_text(broken)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "none.raw")
    with pytest.raises(noise.NoiseError):
        noise.printed(tmp_path / "none.txt", ["v(vbn)"])
    (tmp_path / "op.txt").write_text("v(vbn) = 9.0e-01\nv(vbp) = nan?\n")
    assert noise.printed(tmp_path / "op.txt", ["v(vbn)"]) == [0.9]
    with pytest.raises(noise.NoiseError):
        noise.printed(tmp_path / "op.txt", ["v(vbp)"])
    with pytest.raises(noise.NoiseError):
        noise.printed(tmp_path / "op.txt", ["v(vcm)"])
    with pytest.raises(noise.NoiseError):
        noise.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_failing_deck_fails(tmp_path):
    deck = "broken deck\nX1 a b no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(noise.NoiseError):
        noise.run_ngspice(tmp_path, "broken", deck, 60)


def test_probe_ring_needs_the_stage_nodes():
    text = ".subckt kr_dco en ck VDD VSS\nM1 n2 n1 VSS VSS nmos\nM2 n1 n3 VSS VSS nmos\nM3 n3 n2 VSS VSS nmos\n.ends\n"
    assert noise.probe_ring(text).startswith(".subckt kr_dco_noise en ck VDD VSS n1 n2 n3")
    with pytest.raises(noise.NoiseError):
        noise.probe_ring(text.replace("n3", "n4"))
    with pytest.raises(noise.NoiseError):
        noise.probe_ring(".subckt other a b\n.ends\n")


# the ring's regulator

def test_regulator_term_takes_the_bias_path_and_scales_with_its_psd():
    freq = noise.band_grid(points=200)
    terms = {"ring_white": 0.0, "ring_flicker": 0.0, "bias_frequency_psd": np.full_like(freq, 1e2),
             "ldo_frequency_psd": np.full_like(freq, 4e2), "divider_white": 0.0, "divider_flicker": 0.0,
             "tdc_line_white": 0.0, "tdc_line_flicker": 0.0}
    _, shares = noise.combine(freq, noise.output_spectra(freq, LOOP, terms))
    # four times the frequency noise through the same path: twice the jitter
    assert shares["ldo"] == pytest.approx(2 * shares["bias"], rel=1e-9) and shares["bias"] > 0


def test_regulator_frequency_noise_is_pushing_squared_times_its_density(tmp_path):
    frequency = np.array([1e3, 1e6, 1e9])
    density = np.array([100e-9, 10e-9, 1e-9])
    names = ["frequency", "onoise_spectrum"]
    rows = "\n".join(f"\t{index}\t{f:.6e}\t{d:.6e}" for index, (f, d) in enumerate(zip(frequency, density)))
    text = (f"Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
            f"No. Points: 3\nVariables:\n\t0\t{names[0]}\tfrequency\n\t1\t{names[1]}\tvoltage\nValues:\n{rows}\n")
    (tmp_path / "ldo_noise.raw").write_text(text)
    psd = noise.ldo_frequency_psd(tmp_path, np.array([1e6]), 2e9)
    # 10 nV/sqrt(Hz) at 2 MHz/mV: 20 Hz/sqrt(Hz), 400 Hz^2/Hz, not 20 or 800
    assert psd[0] == pytest.approx(400.0, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.ldo_frequency_psd(tmp_path / "none", np.array([1e6]), 2e9)


def test_ring_supply_current_reads_the_sources_sign_and_refuses_a_missing_one():
    time = np.linspace(0, 10e-9, 101)
    table = {"time": time, "i(vs5)": np.where(time > 5e-9, -0.4e-3, 0.0), "i(vs6)": np.where(time > 5e-9, -0.6e-3, 0.0)}
    assert noise.ring_supply_current(table, [5, 6], 5e-9) == pytest.approx(0.5e-3, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.ring_supply_current({**table, "i(vs5)": -table["i(vs5)"], "i(vs6)": -table["i(vs6)"]}, [5, 6], 5e-9)
    with pytest.raises(noise.NoiseError):
        noise.ring_supply_current({"time": time, "i(vs5)": table["i(vs5)"]}, [5, 6], 5e-9)


def test_regulator_deck_needs_a_positive_load():
    deck = noise.ldo_deck(["* lead"], 1.2, 0.9, 2000.0)
    assert "Xldo vdd vbn vreg vdd vdd 0 kr_ldo" in deck and "Rring vreg 0 2000" in deck
    for load in (0.0, -1.0, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.ldo_deck(["* lead"], 1.2, 0.9, load)


def ring_table(frequency_of_time, stop=50e-9, step=1e-12):
    """n1 of one ring as a square wave whose phase is the integral of frequency_of_time."""
    time = np.arange(0, stop, step)
    phase = np.cumsum(frequency_of_time(time)) * step
    return {"time": time, "v(n1_0)": np.where(np.mod(phase, 1.0) < 0.5, 1.0, 0.0)}


def test_ring_frequencies_reads_a_known_ring_and_refuses_one_still_settling():
    steady = ring_table(lambda t: np.full_like(t, 1.0e9))
    assert noise.ring_frequencies(steady, 1.0, 1, 30e-9, 1e-3)[0] == pytest.approx(1.0e9, rel=2e-4)
    slow = ring_table(lambda t: np.full_like(t, 0.5e9))
    assert noise.ring_frequencies(slow, 1.0, 1, 30e-9, 1e-3)[0] == pytest.approx(0.5e9, rel=2e-4)
    # falling by 1 % over the span, as a regulated ring drawing its supply down from above its level
    falling = ring_table(lambda t: 1.0e9 * (1 - 0.01 * np.clip((t - 30e-9) / 20e-9, 0, 1)))
    with pytest.raises(noise.NoiseError, match="still settling"):
        noise.ring_frequencies(falling, 1.0, 1, 30e-9, 1e-3)
    assert noise.ring_frequencies(falling, 1.0, 1, 30e-9)[0] < 1.0e9
    with pytest.raises(noise.NoiseError):
        noise.ring_frequencies(steady, 1.0, 1, 48e-9, 1e-3)


def test_regulated_rings_start_at_the_regulators_level():
    deck = noise.rings_deck(["* lead"], 1.14, 1.053, [(3, 51, 0.99, 0.13, None), (3, 51, 0.99, 0.13, 1.063)],
                            noise.SENSITIVITY_STOP, "title")
    assert ".ic v(vreg0)=1.053" in deck
    assert ".ic v(vreg1)" not in deck
