import re
from pathlib import Path

import numpy as np
import pytest

from krinor.post import dco


def ladder(top=2000.0, step=20.0, fine=50.0):
    """Bands spaced by step MHz, each with the same fine range: overlap is (fine - step) / fine."""
    f0 = top - step * np.arange(dco.BANDS)
    return f0, f0 - fine


def write_sweep(folder, f0, f127, power=0.9):
    lines = ["band fine f_mhz p_mw"]
    for band in range(dco.BANDS):
        lines.append(f"{band} 0 {f0[band]} {power}")
        lines.append(f"{band} 127 {f127[band]} {power}")
    (folder / "dco_sweep.txt").write_text("\n".join(lines) + "\n")


def write_mid(folder, band, centre=1000.0, power=0.8):
    lines = ["band fine f_mhz p_mw", f"{band} 64 {centre} {power}"]
    (folder / "dco_mid.txt").write_text("\n".join(lines) + "\n")


def write_push(folder, band, fine, centre=1000.0, pushing=6.0, steps=(10, -10)):
    lines = ["band fine dvdd_dco_mv f_mhz"]
    for step in steps:
        lines.append(f"{band} {fine} {step} {centre + pushing * step / 10}")
    (folder / "dco_push.txt").write_text("\n".join(lines) + "\n")


def write_stress(folder, worst=None, base=0.5):
    """A stress file with every device at +-base on each pair, except worst: {(group, span, device): (column, value)}."""
    worst = worst or {}
    lines = [" ".join(dco.STRESS_COLUMNS)]
    for group in range(dco.GROUPS):
        for span in dco.SPANS:
            for device, *_ in dco.stress_devices():
                values = [-base, base] * 3
                if (group, span, device) in worst:
                    column, value = worst[(group, span, device)]
                    values[dco.STRESS_COLUMNS.index(column) - 3] = value
                lines.append(f"{group} {span} {device} " + " ".join(f"{value:g}" for value in values))
    (folder / "dco_stress.txt").write_text("\n".join(lines) + "\n")


def write_run(folder, f0, f127, pushing=6.0):
    write_sweep(folder, f0, f127)
    write_stress(folder)
    band = dco.choose_band(f0, f127, 1000)[0]
    write_mid(folder, band, power=0.8)
    write_push(folder, band, dco.fine_code_at(f0[band], f127[band], 1000), pushing=pushing)
    return band


def test_overlap_of_even_ladder():
    f0, f127 = ladder(step=30.0, fine=50.0)
    assert np.allclose(dco.overlaps_pct(f0, f127), 40.0)


@pytest.mark.parametrize("worst", [5, 50])
def test_overlap_picks_the_worst_pair(worst):
    f0, f127 = ladder(step=30.0, fine=50.0)
    f0[worst + 1:] -= 10.0
    f127[worst + 1:] -= 10.0
    overlap = dco.overlaps_pct(f0, f127)
    assert np.argmin(overlap) == worst
    assert overlap.min() == pytest.approx(20.0)


def test_overlap_uses_the_lower_code_range():
    f0 = np.array([1000.0, 980.0])
    f127 = np.array([950.0, 960.0])
    assert dco.overlaps_pct(f0, f127)[0] == pytest.approx(60.0)


def test_gap_gives_negative_overlap():
    f0 = np.array([1000.0, 940.0])
    f127 = np.array([950.0, 900.0])
    assert dco.overlaps_pct(f0, f127)[0] == pytest.approx(-20.0)


def test_fine_code_that_raises_frequency_fails():
    f0, f127 = ladder()
    f0[7], f127[7] = f127[7], f0[7]
    with pytest.raises(dco.TableError, match="7"):
        dco.overlaps_pct(f0, f127)


def test_band_choice_nearest_mid_scale():
    f0 = np.array([1100.0, 1030.0, 1010.0, 960.0])
    f127 = np.array([1040.0, 970.0, 950.0, 900.0])
    assert dco.choose_band(f0, f127, 1000) == (1, True)
    assert dco.choose_band(f0[::-1], f127[::-1], 1000) == (2, True)


def test_band_choice_needs_the_target_inside():
    f0 = np.array([1000.5, 960.0])
    f127 = np.array([980.0, 900.0])
    assert dco.choose_band(f0, f127, 970) == (0, False)
    assert dco.choose_band(f0, f127, 990) == (0, True)


def test_figures_of_a_synthetic_run(tmp_path, capsys):
    f0, f127 = ladder(top=2000.0, step=20.0, fine=50.0)
    write_sweep(tmp_path, f0, f127)
    band = dco.choose_band(f0, f127, 1000)[0]
    assert f0[band] >= 1000 >= f127[band]
    write_mid(tmp_path, band, centre=1003.0, power=0.8)
    write_push(tmp_path, band, dco.fine_code_at(f0[band], f127[band], 1000), centre=1000.2, pushing=6.0)
    write_stress(tmp_path)
    results = dco.figures(tmp_path)
    assert results["f_max_mhz"] == pytest.approx(2000.0)
    assert results["f_min_mhz"] == pytest.approx(2000.0 - 63 * 20.0 - 50.0)
    assert results["overlap_min_pct"] == pytest.approx(60.0)
    assert results["fine_step_mhz"] == pytest.approx(50.0 / 127)
    assert results["f_mid_1000_mhz"] == pytest.approx(1003.0)
    assert results["push_mhz_per_10mv"] == pytest.approx(6.0)
    assert results["push_f_mhz"] == pytest.approx(1000.2)
    assert results["power_mw"] == pytest.approx(0.8)
    assert results["band_750"] > results["band_1000"]
    table = (tmp_path / "dco_table.csv").read_text().splitlines()
    assert table[0] == "band,f_fine0_mhz,f_fine127_mhz,p_fine0_mw"
    assert len(table) == dco.BANDS + 1


@pytest.mark.parametrize("pushing", [7.5, -2.5])
@pytest.mark.parametrize("steps", [(10, -10), (-10, 10)])
def test_ring_pushing_known_answer(tmp_path, pushing, steps):
    f0, f127 = ladder()
    band = write_run(tmp_path, f0, f127)
    write_push(tmp_path, band, dco.fine_code_at(f0[band], f127[band], 1000), centre=990.0,
               pushing=pushing, steps=steps)
    results = dco.figures(tmp_path)
    assert results["push_mhz_per_10mv"] == pytest.approx(pushing)
    assert results["push_f_mhz"] == pytest.approx(990.0)
    assert results["push_fine"] == dco.fine_code_at(f0[band], f127[band], 1000)


def test_fine_code_at_known_answers():
    assert dco.fine_code_at(1030.0, 970.0, 1000) == 64
    assert dco.fine_code_at(1030.0, 970.0, 1030) == 0
    assert dco.fine_code_at(1030.0, 970.0, 970) == 127
    assert dco.fine_code_at(1030.0, 970.0, 1050) == 0
    assert dco.fine_code_at(1030.0, 970.0, 900) == 127
    assert dco.fine_code_at(1127.0, 1000.0, 1100) == 27


@pytest.mark.parametrize("change", ["garbled", "one step", "step twice", "other fine", "wider step", "missing"])
def test_bad_ring_supply_runs_fail(tmp_path, change):
    f0, f127 = ladder()
    band = write_run(tmp_path, f0, f127)
    fine = dco.fine_code_at(f0[band], f127[band], 1000)
    path = tmp_path / "dco_push.txt"
    if change == "garbled":
        path.write_text(path.read_text().replace(" 10 ", " 10 x ", 1))
    elif change == "one step":
        write_push(tmp_path, band, fine, steps=(10,))
    elif change == "step twice":
        write_push(tmp_path, band, fine, steps=(10, 10, -10))
    elif change == "other fine":
        write_push(tmp_path, band, fine + 1)
    elif change == "wider step":
        write_push(tmp_path, band, fine, steps=(20, -20))
    else:
        path.unlink()
    with pytest.raises(dco.TableError):
        dco.figures(tmp_path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(dco.TableError, match="no such file"):
        dco.figures(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    f0, f127 = ladder()
    write_sweep(tmp_path, f0, f127)
    text = (tmp_path / "dco_sweep.txt").read_text().replace("\n5 127 ", "\n5 127 garbage ", 1)
    (tmp_path / "dco_sweep.txt").write_text(text)
    with pytest.raises(dco.TableError):
        dco.figures(tmp_path)


def test_missing_band_fails(tmp_path):
    f0, f127 = ladder()
    write_sweep(tmp_path, f0, f127)
    lines = (tmp_path / "dco_sweep.txt").read_text().splitlines()
    (tmp_path / "dco_sweep.txt").write_text("\n".join(line for line in lines if not line.startswith("63 127")))
    with pytest.raises(dco.TableError, match="63"):
        dco.figures(tmp_path)


def test_mid_run_at_another_band_fails(tmp_path):
    f0, f127 = ladder()
    band = write_run(tmp_path, f0, f127)
    write_mid(tmp_path, band + 1)
    with pytest.raises(dco.TableError, match="mid-scale"):
        dco.figures(tmp_path)


@pytest.mark.parametrize("text", ["band fine f_mhz p_mw\n", "band fine f_mhz p_mw\n{band} 64 1000 0.8\n{band} 64 1001 0.8\n",
                                  "band fine f_mhz p_mw\n{band} 64 1000 nan\n", "band fine dvdd_mv f_mhz p_mw\n{band} 64 0 1000 0.8\n"])
def test_bad_mid_run_fails(tmp_path, text):
    f0, f127 = ladder()
    band = write_run(tmp_path, f0, f127)
    (tmp_path / "dco_mid.txt").write_text(text.format(band=band))
    with pytest.raises(dco.TableError):
        dco.figures(tmp_path)


def test_main_exits_nonzero_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main() != 0


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    f0, f127 = ladder()
    write_run(tmp_path, f0, f127)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main() == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "band_750", "band_1000",
                 "fine_step_mhz", "power_mw", "push_mhz_per_10mv", "push_fine", "switch_stress_v",
                 "switch_stress_run_v"):
        assert names.count(name) == 1


# Device stress

def kr_dco_devices():
    """(device, drain, gate, source) of the band switches, plate PMOS and fine devices in spice/kr_dco.spice."""
    netlist = Path(__file__).resolve().parent.parent / "spice" / "kr_dco.spice"
    devices = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(r"XM(B|BP)\d_\d|XMFD?\d", words[0]):
            devices.append((words[0].lower(), *words[1:4]))
    return devices


def test_stress_covers_every_band_and_fine_device_with_its_terminals():
    assert sorted(dco.stress_devices()) == sorted(kr_dco_devices())
    assert len(dco.stress_devices()) == 41


def read_worst(folder, span="cycle"):
    return dco.switch_stress(dco.read_stress(folder / "dco_stress.txt"), span)


def test_stress_known_answer(tmp_path):
    write_stress(tmp_path, {(2, "cycle", "xmb1_3"): ("vdg_high", 1.234)})
    stress, device, between, group = read_worst(tmp_path)
    assert stress == pytest.approx(1.234)
    assert (device, between, group) == ("xmb1_3", "drain to gate", 2)


def test_stress_takes_the_low_extreme_by_its_magnitude(tmp_path):
    write_stress(tmp_path, {(5, "cycle", "xmb2_0"): ("vdg_low", -1.31), (1, "cycle", "xmf3"): ("vdg_high", 1.2)})
    stress, device, between, group = read_worst(tmp_path)
    assert stress == pytest.approx(1.31)
    assert (device, group) == ("xmb2_0", 5)


@pytest.mark.parametrize("order", [(1.1, 1.3), (1.3, 1.1)])
def test_stress_picks_the_worst_in_either_order(tmp_path, order):
    first, second = order
    write_stress(tmp_path, {(0, "cycle", "xmbp1_5"): ("vds_high", first), (7, "cycle", "xmbp3_3"): ("vsg_low", -second)})
    stress, device, between, group = read_worst(tmp_path)
    assert stress == pytest.approx(1.3)
    if first > second:
        assert (device, between, group) == ("xmbp1_5", "drain to source", 0)
    else:
        assert (device, between, group) == ("xmbp3_3", "source to gate", 7)


def test_stress_keeps_the_spans_apart(tmp_path):
    write_stress(tmp_path, {(3, "run", "xmb1_0"): ("vdg_low", -1.4), (4, "cycle", "xmb2_5"): ("vdg_high", 1.1)})
    assert read_worst(tmp_path, "cycle")[:2] == (pytest.approx(1.1), "xmb2_5")
    assert read_worst(tmp_path, "run")[:2] == (pytest.approx(1.4), "xmb1_0")


def test_stress_table_names_each_device_worst(tmp_path):
    write_stress(tmp_path, {(3, "cycle", "xmf6"): ("vdg_high", 1.25), (4, "cycle", "xmf6"): ("vdg_low", -0.9)})
    dco.write_stress_table(tmp_path / "dco_stress.csv", dco.read_stress(tmp_path / "dco_stress.txt"))
    lines = (tmp_path / "dco_stress.csv").read_text().splitlines()
    assert lines[0] == "device,span,stress_v,between,group"
    assert len(lines) == 1 + 41 * 2
    assert "xmf6,cycle,1.2500,drain to gate,3" in lines
    assert "xmf6,run,0.5000,drain to gate,0" in lines


def test_figures_print_the_stress(tmp_path, monkeypatch, capsys):
    f0, f127 = ladder()
    write_run(tmp_path, f0, f127)
    write_stress(tmp_path, {(6, "cycle", "xmb3_4"): ("vdg_high", 1.62), (1, "run", "xmb3_4"): ("vdg_high", 1.71)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main() == 0
    captured = capsys.readouterr()
    assert "switch_stress_v = 1.62" in captured.out.splitlines()
    assert "switch_stress_run_v = 1.71" in captured.out.splitlines()
    assert "1.620 V drain to gate on xmb3_4 in the run of bands 48 to 55" in captured.err
    assert "1.710 V drain to gate on xmb3_4 in the run of bands 8 to 15" in captured.err


def test_missing_stress_fails(tmp_path):
    f0, f127 = ladder()
    write_run(tmp_path, f0, f127)
    (tmp_path / "dco_stress.txt").unlink()
    with pytest.raises(dco.TableError, match="no such file"):
        dco.figures(tmp_path)


@pytest.mark.parametrize("change", ["garbled", "nan", "short", "header", "missing", "twice", "unknown", "group",
                                    "span", "reversed"])
def test_bad_stress_fails(tmp_path, change):
    write_stress(tmp_path)
    path = tmp_path / "dco_stress.txt"
    lines = path.read_text().splitlines()
    if change == "garbled":
        lines[5] = lines[5].replace("0.5", "O.5", 1)
    elif change == "nan":
        lines[5] = lines[5].replace("0.5", "nan", 1)
    elif change == "short":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    elif change == "header":
        lines[0] = lines[0].replace("vdg_low", "vgd_low")
    elif change == "missing":
        del lines[7]
    elif change == "twice":
        lines.append(lines[7])
    elif change == "unknown":
        lines[5] = lines[5].replace("xm", "xq", 1)
    elif change == "group":
        lines[5] = "8" + lines[5][1:]
    elif change == "span":
        lines[5] = lines[5].replace("cycle", "slot", 1)
    elif change == "reversed":
        lines[5] = lines[5].replace("-0.5 0.5", "0.5 -0.5", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dco.TableError):
        dco.read_stress(path)


# Ring drift after enable

def drift_columns(f_final=1.0e9, share=2e-3, tau=300e-9, enable=1e-9, stop=2.1e-6, vdd=1.2, bias_tau=50e-9):
    """A ring whose frequency falls exponentially onto f_final, and bias drives that settle with bias_tau."""
    phase_end = (stop - enable) * f_final * (1 + share)
    count = int(phase_end) + 2
    cycles = np.arange(count, dtype=float)
    # edge time of each cycle from the frequency law, by integrating the period numerically
    fine = np.linspace(0, stop - enable, 400001)
    frequency = f_final * (1 + share * np.exp(-fine / tau))
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(fine))))
    edges = enable + np.interp(cycles, phase, fine)
    edges = edges[edges < stop - 0.2e-9]
    time = np.sort(np.concatenate((edges - 5e-12, edges + 5e-12, edges + 0.5 / f_final - 5e-12,
                                   edges + 0.5 / f_final + 5e-12, [0.0, stop])))
    time = time[(time >= 0) & (time <= stop)]
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge + 5e-12) & (time < edge + 0.5 / f_final - 5e-12)] = vdd
    after = np.clip(time - enable, 0, None)
    vbn = 0.9 * (1 - np.exp(-after / bias_tau))
    vbp = vdd - 0.9 * (1 - np.exp(-after / bias_tau))
    return {"time": time, "v(ck)": clock, "v(vbn)": vbn, "v(vbp)": vbp}


def test_drift_table_follows_a_known_law():
    results = dco.drift_figures(drift_columns(share=2e-3, tau=300e-9), 1e-9, 1.2)
    rows = {mark: ppm for mark, _, ppm in results["rows"]}
    # window mean of 2000 ppm x exp(-t / 300 ns) over [t, t + 16 ns]
    for mark in (128, 330, 1000):
        expected = 2000 * np.exp(-mark / 300) * 300 / 16 * (1 - np.exp(-16 / 300))
        assert rows[mark] == pytest.approx(expected, abs=6)
    assert results["f_final_mhz"] == pytest.approx(1000.0, rel=2e-6)
    assert results["f_tau_ns"] == pytest.approx(300, rel=0.05)


@pytest.mark.parametrize("share", [2e-3, -2e-3])
def test_drift_sign(share):
    results = dco.drift_figures(drift_columns(share=share, tau=300e-9), 1e-9, 1.2)
    rows = {mark: ppm for mark, _, ppm in results["rows"]}
    assert np.sign(rows[330]) == np.sign(share)
    assert np.sign(results["f_end_mhz"] - results["f_final_mhz"]) == np.sign(share)


def test_exponential_tail_known_answer():
    law = lambda t: 0.9 - 0.2 * np.exp(-t / 0.5e-6)
    final, tau = dco.exponential_tail(law(1e-6), law(1.45e-6), law(1.9e-6), 0.45e-6)
    assert final == pytest.approx(0.9, abs=1e-9)
    assert tau == pytest.approx(0.5e-6, rel=1e-6)


def test_exponential_tail_that_turns_fails():
    with pytest.raises(dco.TableError):
        dco.exponential_tail(0.80, 0.85, 0.84, 0.45e-6)


def test_bias_settle_of_an_exponential():
    results = dco.drift_figures(drift_columns(bias_tau=50e-9), 1e-9, 1.2)
    # a 16 ns window mean is within 0.1 % once t > 50 ns x ln(1000) less part of a window
    assert 300 <= results["vbn_settle_ns"] <= 360
    assert results["vbp_settle_ns"] == pytest.approx(results["vbn_settle_ns"], abs=16)
    assert results["vbp_final_v"] == pytest.approx(0.3, abs=1e-3)
    assert "vbn_settle_extrapolated" not in results


def test_bias_settle_past_the_run_is_extrapolated():
    results = dco.drift_figures(drift_columns(bias_tau=0.5e-6), 1e-9, 1.2)
    # 0.5 us x ln(1000) = 3454 ns, beyond the 2.1 us run
    assert results["vbn_settle_extrapolated"] == 1
    assert results["vbn_settle_ns"] == pytest.approx(3454, abs=30)
    assert results["vbn_final_v"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("slow", ["v(vbn)", "v(vbp)"])
def test_bias_settle_takes_each_output_alone(slow):
    columns = drift_columns(bias_tau=20e-9)
    after = np.clip(columns["time"] - 1e-9, 0, None)
    swing = 0.9 * (1 - np.exp(-after / 100e-9))
    columns[slow] = swing if slow == "v(vbn)" else 1.2 - swing
    results = dco.drift_figures(columns, 1e-9, 1.2)
    other = "vbp_settle_ns" if slow == "v(vbn)" else "vbn_settle_ns"
    mine = "vbn_settle_ns" if slow == "v(vbn)" else "vbp_settle_ns"
    assert results[mine] > 600 > 200 > results[other]


def test_drift_without_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert dco.main(["drift"]) != 0


def test_drift_run_that_stops_early_fails():
    columns = drift_columns()
    keep = columns["time"] < 0.6e-6
    with pytest.raises(dco.TableError):
        dco.drift_figures({name: values[keep] for name, values in columns.items()}, 1e-9, 1.2)


def test_ring_that_stops_fails():
    columns = drift_columns()
    gap = (columns["time"] > 0.99e-6) & (columns["time"] < 1.03e-6)
    columns["v(ck)"][gap] = 0.0
    with pytest.raises(dco.TableError):
        dco.drift_figures(columns, 1e-9, 1.2)


def test_missed_slot_fails(tmp_path):
    f0, f127 = ladder()
    write_sweep(tmp_path, f0, f127)
    lines = (tmp_path / "dco_sweep.txt").read_text().splitlines()
    lines = ["12 0 slot_missed slot_missed" if line.startswith("12 0 ") else line for line in lines]
    (tmp_path / "dco_sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(dco.TableError, match="slot_missed"):
        dco.figures(tmp_path)


# Ring and bias after enable and band changes

CHANGES = (1.201e-6, 1.401e-6)


def ring_columns(frequency, enable=1e-9, stop=1.601e-6, vdd=1.2, bias_tau=50e-9):
    """A ring that follows frequency(t) from enable, and bias drives that settle with bias_tau."""
    fine = np.linspace(0, stop - enable, 800001)
    law = frequency(enable + fine)
    phase = np.concatenate(([0.0], np.cumsum((law[1:] + law[:-1]) / 2 * np.diff(fine))))
    edges = enable + np.interp(np.arange(int(phase[-1]) + 1, dtype=float), phase, fine)
    edges = edges[edges < stop - 0.2e-9]
    half = 0.5 / np.interp(edges, enable + fine, law)
    time = np.sort(np.concatenate((edges - 5e-12, edges + 5e-12, edges + half - 5e-12, edges + half + 5e-12,
                                   [0.0, stop])))
    time = time[(time >= 0) & (time <= stop)]
    clock = np.zeros_like(time)
    for edge, width in zip(edges, half):
        clock[(time >= edge + 5e-12) & (time < edge + width - 5e-12)] = vdd
    after = np.clip(time - enable, 0, None)
    vbn = 0.9 * (1 - np.exp(-after / bias_tau))
    return {"time": time, "v(ck)": clock, "v(vbn)": vbn, "v(vbp)": vdd - vbn}


def stepped_law(start_share=-1e-2, start_tau=100e-9, hop_share=2e-3, hop_tau=10e-9, back_ppm=0.0):
    """1 GHz settling from enable, 1.3 GHz after the first change, back to 1 GHz (plus back_ppm) after the second."""
    def frequency(t):
        first = 1e9 * (1 + start_share * np.exp(-(t - 1e-9) / start_tau))
        hop = 1.3e9 * (1 + hop_share * np.exp(-np.clip(t - CHANGES[0], 0, None) / hop_tau))
        back = 1e9 * (1 + back_ppm * 1e-6) * (1 + hop_share * np.exp(-np.clip(t - CHANGES[1], 0, None) / hop_tau))
        return np.where(t < CHANGES[0], first, np.where(t < CHANGES[1], hop, back))
    return frequency


def test_steps_follow_a_known_law():
    results = dco.step_figures(ring_columns(stepped_law()), 1e-9, 1.2, CHANGES, 0.4e6)
    # 16 ns window mean of 1 % x exp(-t / 100 ns) is 400 ppm at 100 ns x ln(25 x 0.924) = 314 ns
    assert 306 <= results["enable_settle_ns"] <= 318
    # 2000 ppm x exp(-t / 10 ns) averaged over 16 ns is 400 ppm at 10 ns x ln(2.5) = 9.2 ns
    assert 8 <= results["change1_settle_ns"] <= 13
    assert 8 <= results["change2_settle_ns"] <= 13
    assert results["f_band_mhz"] == pytest.approx(1000.0, rel=1e-5)
    assert results["change1_f_mhz"] == pytest.approx(1300.0, rel=1e-5)
    assert results["vbn_settle_ns"] == pytest.approx(results["vbp_settle_ns"], abs=1)
    assert 300 <= results["vbn_settle_ns"] <= 360


def test_steps_settle_scales_with_the_tolerance():
    columns = ring_columns(stepped_law())
    wide = dco.step_figures(columns, 1e-9, 1.2, CHANGES, 0.8e6)
    narrow = dco.step_figures(columns, 1e-9, 1.2, CHANGES, 0.4e6)
    # twice the tolerance is 100 ns x ln(2) earlier
    assert narrow["enable_settle_ns"] - wide["enable_settle_ns"] == pytest.approx(69, abs=5)


@pytest.mark.parametrize("back_ppm", [300.0, -300.0])
def test_steps_return_sign(back_ppm):
    results = dco.step_figures(ring_columns(stepped_law(back_ppm=back_ppm)), 1e-9, 1.2, CHANGES, 0.4e6)
    assert results["return_ppm"] == pytest.approx(back_ppm, abs=25)


def test_steps_rows_from_the_first_segment():
    results = dco.step_figures(ring_columns(stepped_law()), 1e-9, 1.2, CHANGES, 0.4e6)
    rows = {mark: ppm for mark, _, ppm in results["rows"]}
    assert set(rows) == {128, 256, 330, 500, 700, 1000, 1100}
    expected = -1e4 * np.exp(-330 / 100) * 100 / 16 * (1 - np.exp(-16 / 100))
    assert rows[330] == pytest.approx(expected, abs=10)


def test_steps_with_a_ring_that_stops_fail():
    columns = ring_columns(stepped_law())
    late = columns["time"] > 1.37e-6
    columns["v(ck)"][late & (columns["time"] < CHANGES[1])] = 0.0
    with pytest.raises(dco.TableError):
        dco.step_figures(columns, 1e-9, 1.2, CHANGES, 0.4e6)


def test_steps_with_a_slow_bias_fail():
    with pytest.raises(dco.TableError, match="vbn"):
        dco.step_figures(ring_columns(stepped_law(), bias_tau=0.5e-6), 1e-9, 1.2, CHANGES, 0.4e6)


def test_steps_change_outside_the_run_fails():
    with pytest.raises(dco.TableError):
        dco.step_figures(ring_columns(stepped_law()), 1e-9, 1.2, (1.201e-6, 1.7e-6), 0.4e6)


@pytest.mark.parametrize("arguments", [["steps"], ["steps", "0.4"], ["steps", "x", "1201"]])
def test_steps_without_arguments_fail(tmp_path, monkeypatch, arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert dco.main(arguments) != 0


def test_steps_without_waveform_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert dco.main(["steps", "0.4", "1201", "1401"]) != 0


@pytest.mark.parametrize("rate", [200.0, -200.0])
def test_steps_drift_rate_of_a_ramp(rate):
    def frequency(t):
        ramp = 1e9 * (1 + rate * 1e-6 * (t - 1.2e-6) * 1e6)
        return np.where(t < CHANGES[0], ramp, stepped_law()(t))
    results = dco.step_figures(ring_columns(frequency), 1e-9, 1.2, CHANGES, 0.4e6)
    assert results["rate_ppm_per_us"] == pytest.approx(rate, abs=15)
