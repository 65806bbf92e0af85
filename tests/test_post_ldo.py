import math

import numpy as np
import pytest

from krinor import wave
from krinor.post import ldo

LEVEL = 0.96
SLOPE = 0.01
HEADROOM = 0.1
TAU = 50e-9


def vin_of(t, vdd=1.2, tones=True):
    """vdd_dco as the deck drives it: the tones, then a rise to 60 mV above vdd and the ramp down to 0.85 V."""
    vin = np.full_like(t, vdd)
    if tones:
        inside = (t >= ldo.TONES_S[0]) & (t <= ldo.TONES_S[1])
        phase = t[inside] - ldo.TONES_S[0]
        vin[inside] += ldo.TONE_V * (np.sin(2 * np.pi * 1e6 * phase) + np.sin(2 * np.pi * 3e6 * phase))
    rise = (t > ldo.TONES_S[1]) & (t <= ldo.RAMP_S[0])
    top = vdd + ldo.RAMP_TOP_V
    vin[rise] = vdd + (top - vdd) * (t[rise] - ldo.TONES_S[1]) / (ldo.RAMP_S[0] - ldo.TONES_S[1])
    ramp = t > ldo.RAMP_S[0]
    vin[ramp] = top + (ldo.RAMP_BOTTOM_V - top) * (t[ramp] - ldo.RAMP_S[0]) / (ldo.RAMP_S[1] - ldo.RAMP_S[0])
    return vin


def run(rejection_db=(34.0, 30.0), slope=SLOPE, tau=TAU, current=0.5e-3, step=1e-9, tones=True):
    """Columns of a regulator that starts with time constant tau, passes each tone attenuated by rejection_db with
    a phase lag, follows its input with slope in regulation and sits HEADROOM under it below."""
    t = np.arange(0, ldo.RAMP_S[1] + step / 2, step)
    vin = vin_of(t, tones=tones)
    vreg = np.where(t > ldo.ENABLE_S, LEVEL * (1 - np.exp(-(t - ldo.ENABLE_S) / tau)), 0.0)
    inside = (t >= ldo.TONES_S[0]) & (t <= ldo.TONES_S[1])
    phase = t[inside] - ldo.TONES_S[0]
    for frequency, rejection in zip(ldo.TONE_HZ, rejection_db):
        vreg[inside] += ldo.TONE_V * 10 ** (-rejection / 20) * np.sin(2 * np.pi * frequency * phase - 0.7)
    later = t > ldo.TONES_S[1]
    vreg[later] = np.minimum(LEVEL + slope * (vin[later] - 1.2), vin[later] - HEADROOM)
    return {"time": t, "v(vin)": vin, "v(vreg)": vreg, "v(vbn)": np.full_like(t, 0.9), "i(vmeter)": np.full_like(t, current)}


def write_run(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)] + [" ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_noise(path, density=10e-9, low=1e3, high=1e9):
    frequency = np.logspace(math.log10(low), math.log10(high), 121)
    lines = [f"{'frequency':>16} {'onoise_spectrum':>16}"] + [f"{f: .9e} {density: .9e}" for f in frequency]
    path.write_text("\n".join(lines) + "\n")


def write_bias(path, level=0.9, corner=11e3):
    """A first-order response of vreg to vdd_bias with its corner at corner."""
    frequency = np.logspace(1, 6, 101)
    gain = level / np.sqrt(1 + (frequency / corner) ** 2)
    lines = [f"{'frequency':>16} {'bias_gain':>16}"] + [f"{f: .9e} {g: .9e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


def folder_with(tmp_path, columns=None, bias=None, level=LEVEL, **noise):
    write_run(tmp_path / "ldo_tran.txt", columns if columns is not None else run())
    write_noise(tmp_path / "ldo_noise.txt", **noise)
    write_bias(tmp_path / "ldo_bias.txt", **(bias or {}))
    (tmp_path / "ldo_op.txt").write_text(f"v(vreg) = {level:.10e}\n")
    return tmp_path


def with_tail(columns, size, tau=23e-6):
    """The run with a slow tail of size (V) at enable added to vreg up to the end of the tones."""
    t = columns["time"]
    inside = (t > ldo.ENABLE_S) & (t <= ldo.TONES_S[1])
    columns["v(vreg)"][inside] += size * np.exp(-(t[inside] - ldo.ENABLE_S) / tau)
    return columns


def test_known_regulator_gives_every_figure(tmp_path):
    results = ldo.figures(folder_with(tmp_path))
    # within 1 mV of 0.96 V after 50 ns * ln(960) = 343 ns, read on 10 ns windows
    assert results["startup_ns"] == pytest.approx(50 * math.log(960), abs=12)
    assert results["rejection_1mhz_db"] == pytest.approx(34.0, abs=0.1)
    assert results["rejection_3mhz_db"] == pytest.approx(30.0, abs=0.1)
    assert results["rejection_dc_db"] == pytest.approx(40.0, abs=0.2)
    # read at the corner's supply, 1.2 V here
    assert results["vreg_v"] == pytest.approx(LEVEL, abs=0.3e-3)
    # regulation is lost where vin - 0.1 lies 5 mV under the line: 0.99 vin = 1.043
    assert results["dropout_vin_v"] == pytest.approx(1.043 / 0.99, abs=3e-3)
    assert results["dropout_mv"] == pytest.approx(100.0, abs=1.5)
    assert results["dropout_margin_mv"] == pytest.approx(1e3 * (1.2 - 1.043 / 0.99), abs=3)
    assert results["ring_ma"] == pytest.approx(0.5)
    assert results["bias_v_per_v"] == pytest.approx(0.9, rel=1e-5)
    assert results["bias_corner_khz"] == pytest.approx(11.0, rel=0.01)
    # 10 nV per root hertz from 10 kHz to 31.25 MHz
    assert results["noise_uv"] == pytest.approx(10e-3 * math.sqrt(31.25e6 - 1e4), rel=1e-3)
    assert results["vreg_settled_v"] == pytest.approx(LEVEL, abs=1e-9)
    assert results["start_tail_mv"] == pytest.approx(0.0, abs=1e-3)


def test_a_slow_tail_is_judged_against_the_operating_point(tmp_path):
    # 1.5 mV low at enable with a 23 us tail: the run's own last 200 ns sit as low as its first microsecond
    with pytest.raises(ldo.LdoError, match="operating point"):
        ldo.figures(folder_with(tmp_path, with_tail(run(), -1.5e-3)))


def test_a_small_tail_reads_its_size_and_sign(tmp_path):
    # +0.6 mV with a 23 us tail stays inside 1 mV, and reads about 0.6 * exp(-0.9 / 23) mV over 0.8 to 1 us
    results = ldo.figures(folder_with(tmp_path, with_tail(run(), 0.6e-3)))
    assert results["start_tail_mv"] == pytest.approx(0.6 * math.exp(-0.87 / 23), abs=0.01)
    # the tail lifts the rise, so it comes within 1 mV where the rise is 1.6 mV short, and 0.4 mV when it is low
    assert results["startup_ns"] == pytest.approx(50 * math.log(960 / 1.6), abs=12)
    results = ldo.figures(folder_with(tmp_path, with_tail(run(), -0.6e-3)))
    assert results["start_tail_mv"] == pytest.approx(-0.6 * math.exp(-0.87 / 23), abs=0.01)
    assert results["startup_ns"] == pytest.approx(50 * math.log(960 / 0.4), abs=12)


def test_a_tone_twice_as_large_reads_6_db_less(tmp_path):
    results = ldo.figures(folder_with(tmp_path, run(rejection_db=(34.0 - 20 * math.log10(2), 30.0))))
    assert results["rejection_1mhz_db"] == pytest.approx(34.0 - 6.02, abs=0.1)
    assert results["rejection_3mhz_db"] == pytest.approx(30.0, abs=0.1)


def test_the_tones_are_told_apart(tmp_path):
    results = ldo.figures(folder_with(tmp_path, run(rejection_db=(25.0, 45.0))))
    assert results["rejection_1mhz_db"] == pytest.approx(25.0, abs=0.1)
    assert results["rejection_3mhz_db"] == pytest.approx(45.0, abs=0.1)


def test_an_output_that_falls_with_its_input_reads_the_same_rejection(tmp_path):
    results = ldo.figures(folder_with(tmp_path, run(slope=-SLOPE)))
    assert results["rejection_dc_db"] == pytest.approx(40.0, abs=0.2)


def test_a_noise_twice_as_dense_reads_twice_the_rms(tmp_path):
    once = ldo.figures(folder_with(tmp_path))["noise_uv"]
    assert ldo.figures(folder_with(tmp_path, density=20e-9))["noise_uv"] == pytest.approx(2 * once, rel=1e-6)


def test_a_deck_without_tones_fails(tmp_path):
    with pytest.raises(ldo.LdoError):
        ldo.figures(folder_with(tmp_path, run(tones=False)))


def test_a_regulator_that_never_drops_out_fails(tmp_path):
    columns = run()
    later = columns["time"] > ldo.TONES_S[1]
    columns["v(vreg)"][later] = LEVEL + SLOPE * (columns["v(vin)"][later] - 1.2)
    with pytest.raises(ldo.LdoError):
        ldo.figures(folder_with(tmp_path, columns))


def test_an_output_that_rises_off_its_line_counts_as_out_of_regulation(tmp_path):
    columns = run()
    later = columns["time"] > ldo.TONES_S[1]
    vin = columns["v(vin)"][later]
    # 0.1 V per V upwards below 1.10 V, 5 mV off the line at 1.05 V, before the headroom runs out at 1.06 V
    columns["v(vreg)"][later] = LEVEL + SLOPE * (vin - 1.2) + np.where(vin < 1.10, 0.1 * (1.10 - vin), 0.0)
    results = ldo.figures(folder_with(tmp_path, columns))
    assert results["dropout_vin_v"] == pytest.approx(1.0485, abs=3e-3)
    assert results["dropout_margin_mv"] == pytest.approx(1e3 * (1.2 - 1.0485), abs=3)


def test_a_start_that_never_settles_fails(tmp_path):
    with pytest.raises(ldo.LdoError):
        ldo.figures(folder_with(tmp_path, run(tau=1e-6)))


def test_a_ring_drawing_no_current_fails(tmp_path):
    with pytest.raises(ldo.LdoError):
        ldo.figures(folder_with(tmp_path, run(current=-0.5e-3)))


def test_a_short_run_fails(tmp_path):
    columns = run()
    keep = columns["time"] < ldo.RAMP_S[1] - 0.3e-6
    with pytest.raises(ldo.LdoError):
        ldo.figures(folder_with(tmp_path, {name: values[keep] for name, values in columns.items()}))


@pytest.mark.parametrize("drop", ["v(vreg)", "i(vmeter)"])
def test_a_missing_column_fails(tmp_path, drop):
    columns = {name: values for name, values in run().items() if name != drop}
    with pytest.raises(ldo.LdoError):
        ldo.figures(folder_with(tmp_path, columns))


def test_missing_files_fail(tmp_path):
    with pytest.raises(wave.WaveError):
        ldo.figures(tmp_path)
    write_run(tmp_path / "ldo_tran.txt", run())
    with pytest.raises(ldo.LdoError):
        ldo.figures(tmp_path)
    folder_with(tmp_path)
    (tmp_path / "ldo_op.txt").unlink()
    with pytest.raises(ldo.LdoError):
        ldo.figures(tmp_path)


@pytest.mark.parametrize("text", ["", "v(vreg) = x\n", "v(vbn) = 0.9\n", "v(vreg) = 1.0 1.1\n", "v(vreg) = -1.0\n"])
def test_a_garbled_operating_point_fails(tmp_path, text):
    folder_with(tmp_path)
    (tmp_path / "ldo_op.txt").write_text(text)
    with pytest.raises(ldo.LdoError):
        ldo.figures(tmp_path)


@pytest.mark.parametrize("text", ["frequency onoise_spectrum\n1e3 1e-8\n1e6 x\n1e9 1e-8\n",
                                  "frequency onoise\n1e3 1e-8\n1e6 1e-8\n1e9 1e-8\n",
                                  "frequency onoise_spectrum\n1e3 1e-8\n1e6 1e-8 3\n1e9 1e-8\n"])
def test_a_garbled_noise_file_fails(tmp_path, text):
    folder_with(tmp_path)
    (tmp_path / "ldo_noise.txt").write_text(text)
    with pytest.raises(ldo.LdoError):
        ldo.figures(tmp_path)


def test_a_noise_run_short_of_the_band_fails(tmp_path):
    with pytest.raises(ldo.LdoError):
        ldo.figures(folder_with(tmp_path, low=1e5))
    with pytest.raises(ldo.LdoError):
        ldo.noise_uv([1e3, 1e6, 1e9], [1e-8, -1e-8, 1e-8])


def test_the_span_and_the_level_follow_the_corners_supply(tmp_path):
    # at 1.14 V the level sits 0.06 V * SLOPE lower, and the line is fitted from 1.14 to 1.20 V
    columns = run()
    t = columns["time"]
    columns["v(vin)"] = vin_of(t, vdd=1.14)
    later = t > ldo.TONES_S[1]
    columns["v(vreg)"][later] = np.minimum(LEVEL + SLOPE * (columns["v(vin)"][later] - 1.2), columns["v(vin)"][later] - HEADROOM)
    results = ldo.figures(folder_with(tmp_path, columns))
    assert results["vreg_v"] == pytest.approx(LEVEL - 0.06 * SLOPE, abs=0.3e-3)
    assert results["rejection_dc_db"] == pytest.approx(40.0, abs=0.2)
    assert results["dropout_margin_mv"] == pytest.approx(1e3 * (1.14 - 1.043 / 0.99), abs=3)


def test_the_bias_response_reads_its_level_and_corner(tmp_path):
    results = ldo.figures(folder_with(tmp_path, bias={"level": 0.45, "corner": 40e3}))
    assert results["bias_v_per_v"] == pytest.approx(0.45, rel=1e-5)
    assert results["bias_corner_khz"] == pytest.approx(40.0, rel=0.01)


def test_a_bias_response_that_never_falls_fails(tmp_path):
    with pytest.raises(ldo.LdoError):
        ldo.figures(folder_with(tmp_path, bias={"corner": 1e9}))
    with pytest.raises(ldo.LdoError):
        ldo.bias_response([10.0, 100.0, 1000.0], [0.0, 0.0, 0.0])


@pytest.mark.parametrize("text", ["frequency bias_gain\n10 0.9\n100 x\n1000 0.1\n",
                                  "frequency gain\n10 0.9\n100 0.5\n1000 0.1\n"])
def test_a_garbled_or_missing_bias_file_fails(tmp_path, text):
    folder_with(tmp_path)
    (tmp_path / "ldo_bias.txt").write_text(text)
    with pytest.raises(ldo.LdoError):
        ldo.figures(tmp_path)
    (tmp_path / "ldo_bias.txt").unlink()
    with pytest.raises(ldo.LdoError):
        ldo.figures(tmp_path)
