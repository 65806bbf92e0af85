import numpy as np
import pytest

from krinor import wave


def square(period, duty, cycles, step, delay=0.0):
    t = np.arange(0, period * cycles, step)
    v = np.where(((t - delay) % period) < duty * period, 1.2, 0.0)
    return t, v


def test_rising_edges_of_a_known_square():
    t, v = square(1e-9, 0.5, 10, 1e-12, delay=0.25e-9)
    rises = wave.crossings(t, v, 0.6, "rise")
    assert np.allclose(np.diff(rises), 1e-9, atol=2e-12)
    assert abs(rises[0] - 0.25e-9) < 2e-12


def test_falling_edges_are_not_rising_ones():
    t, v = square(1e-9, 0.3, 10, 1e-12)
    rises, falls = wave.crossings(t, v, 0.6, "rise"), wave.crossings(t, v, 0.6, "fall")
    assert abs(falls[0] - 0.3e-9) < 2e-12
    assert abs((rises[0] - falls[0]) - 0.7e-9) < 2e-12


def test_interpolation_on_a_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert np.allclose(wave.crossings(t, v, 0.25, "rise"), [0.25])
    assert np.allclose(wave.crossings(t, v, 0.25, "fall"), [1.75])
    assert len(wave.crossings(t, v, 0.25, "both")) == 2


def test_unequal_pulses_in_both_orders():
    for duty in (0.3, 0.7):
        t, v = square(2e-9, duty, 6, 1e-12)
        high, low = wave.pulses(t, v, 0.6)
        assert np.allclose(high, duty * 2e-9, atol=3e-12)
        assert np.allclose(low, (1 - duty) * 2e-9, atol=3e-12)


def test_counts_between_divide_by_five():
    inputs = np.arange(0, 100) * 1.0
    outputs = np.arange(0, 100, 5) + 0.5
    assert set(wave.counts_between(inputs, outputs)) == {5}


def test_counts_between_spots_a_short_cycle():
    inputs = np.arange(0, 40) * 1.0
    outputs = np.array([0.5, 4.5, 8.5, 11.5, 15.5])
    assert list(wave.counts_between(inputs, outputs)) == [4, 4, 3, 4]


def test_require_edges_fails_short():
    with pytest.raises(wave.WaveError):
        wave.require_edges(np.array([1.0]), 2, "ck")


def test_read_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(ck)\n 0.0 0.0\n 1e-9 1.2\n 2e-9 0.0\n")
    columns = wave.read(path)
    assert list(columns) == ["time", "v(ck)"]
    assert columns["v(ck)"][1] == 1.2


@pytest.mark.parametrize("text", ["", " time v(ck)\n 0 0\n", " time v(ck)\n 0 0\n 1 x\n", " time v(ck)\n 0 0\n 1 1 1\n",
                                  " v(ck) v(out)\n 0 0\n 1 1\n", " time v(ck)\n 1 0\n 0 1\n"])
def test_read_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(wave.WaveError):
        wave.read(path)


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read(tmp_path / "none.txt")
