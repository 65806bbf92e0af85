import numpy as np
from signals import logic
import pytest

from krinor import wave
from krinor.post import tdc

VDD = 1.2
EDGE = 30e-12
PERIOD = 16e-9


def thermometer(ones):
    return np.array([1] * ones + [0] * (32 - ones))


ramp = logic


def bench_run(offsets, ones, glitch=None, resolution=5e-12, flip=False):
    """Columns of an ideal TDC: q settles 300 ps after div and holds to the next div edge.

    glitch = (cycle, bit) holds that bit at mid-supply for 200 ps, 5 ns after that cycle's div edge,
    or with flip sends it to the other rail with no sample in between.
    """
    cycles = len(offsets)
    t = np.arange(0, (cycles + 1) * PERIOD, resolution)
    ref_rises = 2e-9 + np.arange(cycles) * PERIOD
    div_rises = ref_rises + np.asarray(offsets)
    columns = {
        "time": t,
        "v(ref)": ramp(t, ref_rises, ref_rises + PERIOD / 2),
        "v(div)": ramp(t, div_rises, div_rises + PERIOD / 2),
    }
    settle = div_rises + 300e-12
    for k in range(32):
        rises, falls, level = [], [], 0
        for when, count in zip(settle, ones):
            bit = int(k < count)
            if bit != level:
                (rises if bit else falls).append(when)
                level = bit
        v = ramp(t, rises, falls)
        if glitch and glitch[1] == k:
            start = div_rises[glitch[0]] + 5e-9
            bump = (t > start) & (t < start + 200e-12)
            v[bump] = VDD - v[bump] if flip else VDD / 2
        columns[f"v(q{k})"] = v
    columns["i(vtdc)"] = np.full_like(t, -50e-6)
    columns["v(vdd_tdc)"] = np.full_like(t, VDD)
    return columns


def write_run(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ideal_errors(offsets_ps, step=20.0, zero=7.0):
    """Codes of an ideal line: code 0 centred on zero, saturated at +-16."""
    return np.clip(np.round((np.asarray(offsets_ps) - zero) / step), -16, 16).astype(int)


# decoding

def test_a_clean_code_counts_its_ones():
    code = tdc.decode(thermometer(21))
    assert code == tdc.Code(ones=21, error=5, bubbles=0, saturated=False)


def test_a_bubble_is_counted_and_costs_only_its_weight():
    bits = thermometer(12)
    bits[5] = 0
    bits[14] = 1
    code = tdc.decode(bits)
    assert code.ones == 12 and code.error == -4
    assert code.bubbles == 2
    assert not code.saturated


@pytest.mark.parametrize("ones, error", [(0, -16), (32, 16)])
def test_a_saturated_line_reads_its_end(ones, error):
    code = tdc.decode(thermometer(ones))
    assert code.error == error and code.saturated and code.bubbles == 0


def test_exactly_sixteen_ones_is_zero():
    assert tdc.decode(thermometer(16)).error == 0


@pytest.mark.parametrize("bits", [np.ones(31, int), np.full(32, 2)])
def test_a_malformed_code_is_refused(bits):
    with pytest.raises(ValueError):
        tdc.decode(bits)


# cycles read from waveforms

def test_div_late_gives_a_positive_code_and_early_a_negative_one():
    offsets = [-150e-12, 0.0, 150e-12]
    rows = tdc.read_cycles(bench_run(offsets, [9, 16, 23]))
    assert [round(row[0] * 1e12) for row in rows] == [-150, 0, 150]
    assert [row[1] for row in rows] == [-7, 0, 7]
    assert all(row[3] for row in rows)


def test_a_glitch_inside_the_hold_window_fails_that_cycle_only():
    rows = tdc.read_cycles(bench_run([-20e-12, 0.0, 20e-12, 40e-12], [15, 16, 17, 18], glitch=(2, 3)))
    assert [row[3] for row in rows] == [True, True, False, True]
    # the glitch ends 5.2 ns after div; a clean cycle settles at 300 ps
    assert rows[2][4] == pytest.approx(5.2e-9, abs=50e-12)
    assert rows[1][4] == pytest.approx(300e-12, abs=50e-12)


def test_a_jump_to_the_other_rail_fails_its_cycle():
    rows = tdc.read_cycles(bench_run([-20e-12, 0.0, 20e-12], [15, 16, 17], glitch=(1, 20), flip=True))
    assert [row[3] for row in rows] == [True, False, True]


def test_a_ref_with_no_edges_fails():
    columns = bench_run([0.0, 10e-12, 20e-12], [16, 16, 17])
    columns["v(ref)"] = np.zeros_like(columns["time"])
    with pytest.raises(wave.WaveError):
        tdc.read_cycles(columns)


# transfer figures

def test_an_ideal_line_gives_its_step_zero_and_range():
    offsets = np.arange(-500, 501, 2.0)
    step, zero, span, dnl, monotonic = tdc.transfer(offsets, ideal_errors(offsets))
    assert step == pytest.approx(20.0, abs=0.3)
    assert zero == pytest.approx(7.0, abs=1.5)
    # codes -15 to 15 cover 31 steps
    assert span == pytest.approx(620, abs=6)
    assert dnl < 0.15
    assert monotonic


def test_a_swapped_sign_is_refused():
    offsets = np.arange(-500, 501, 2.0)
    with pytest.raises(wave.WaveError):
        tdc.transfer(offsets, -ideal_errors(offsets))


def test_a_wide_code_and_a_narrow_one_set_the_dnl():
    offsets = np.arange(-500, 501, 2.0)
    errors = ideal_errors(offsets)
    # code 3 takes half of code 4: DNL +0.5 and -0.5
    errors[(offsets >= 87) & (offsets < 97)] = 3
    assert tdc.transfer(offsets, errors)[3] == pytest.approx(0.5, abs=0.12)
    # then all of it, a missing code
    errors = ideal_errors(offsets)
    errors[(offsets >= 87) & (offsets < 107)] = 3
    assert tdc.transfer(offsets, errors)[3] == pytest.approx(1.0, abs=0.12)


def test_a_step_back_is_not_monotonic():
    offsets = np.arange(-500, 501, 2.0)
    errors = ideal_errors(offsets)
    errors[offsets == 100] = 3
    assert not tdc.transfer(offsets, errors)[4]


def test_a_sweep_that_misses_an_end_of_the_line_fails():
    offsets = np.arange(-250, 501, 2.0)
    with pytest.raises(wave.WaveError):
        tdc.transfer(offsets, ideal_errors(offsets))
    offsets = np.arange(-500, 251, 2.0)
    with pytest.raises(wave.WaveError):
        tdc.transfer(offsets, ideal_errors(offsets))


# whole script

def up_and_down(width_steps=0.0, step=25.0, zero=0.0):
    """Offsets of a sweep up and back down in ps, and the ones of a line whose boundaries move half a width
    along the travel."""
    up, down = np.arange(-450, 451, 37.0), np.arange(365, -370, -31.0)
    shift = width_steps * step / 2
    ones = np.concatenate([ideal_errors(up - shift, step, zero), ideal_errors(down + shift, step, zero)]) + 16
    return np.concatenate([up, down]), ones


def test_the_script_prints_each_figure_once_and_writes_the_table(tmp_path, monkeypatch, capsys):
    offsets, ones = up_and_down()
    write_run(tmp_path / "tdc.txt", bench_run(offsets * 1e-12, ones, resolution=10e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc.main() == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert len(figures) == len(lines)
    assert float(figures["step_ps"]) == pytest.approx(25, abs=1.5)
    assert float(figures["offset_ps"]) == pytest.approx(0, abs=2)
    assert float(figures["width_steps"]) == pytest.approx(0, abs=0.1)
    assert float(figures["power_uw"]) == pytest.approx(60, rel=0.02)
    assert figures["monotonic"] == "1"
    assert figures["hold_fail_cycles"] == "0"
    assert float(figures["settle_max_ns"]) == pytest.approx(0.3, abs=0.05)
    table = (tmp_path / "tdc_table.csv").read_text().splitlines()
    assert table[0] == "offset_ps,code,direction"
    assert len(table) == len(offsets) + 1
    assert table[25] == "438.00,16,up" and table[26] == "365.00,15,down"


def test_the_script_reads_the_width_and_both_offsets(tmp_path, monkeypatch, capsys):
    offsets, ones = up_and_down(width_steps=0.8, step=25.0, zero=6.0)
    write_run(tmp_path / "tdc.txt", bench_run(offsets * 1e-12, ones, resolution=10e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["width_steps"]) == pytest.approx(0.8, abs=0.15)
    assert float(figures["offset_up_ps"]) == pytest.approx(16, abs=3)
    assert float(figures["offset_down_ps"]) == pytest.approx(-4, abs=3)
    assert float(figures["offset_ps"]) == pytest.approx(6, abs=2)


def test_the_script_fails_on_a_sweep_one_way(tmp_path, monkeypatch):
    offsets = np.arange(-400, 401, 50.0)
    write_run(tmp_path / "tdc.txt", bench_run(offsets * 1e-12, ideal_errors(offsets, 25, 0) + 16, resolution=10e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc.main() == 1


def test_the_script_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc.main() == 1


def test_the_script_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "tdc.txt").write_text("time v(ref)\n0 0\n1e-9 x\n2e-9 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc.main() == 1


def test_the_script_fails_without_a_q_column(tmp_path, monkeypatch):
    columns = bench_run([0.0, 10e-12, 20e-12], [16, 16, 17])
    del columns["v(q7)"]
    write_run(tmp_path / "tdc.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc.main() == 1
