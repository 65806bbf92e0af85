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


def write_mid(folder, band, centre=1000.0, pushing=15.0, power=0.8):
    lines = ["band fine dvdd_mv f_mhz p_mw",
             f"{band} 64 0 {centre} {power}",
             f"{band} 64 10 {centre + pushing} {power}",
             f"{band} 64 -10 {centre - pushing} {power}"]
    (folder / "dco_mid.txt").write_text("\n".join(lines) + "\n")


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
    write_mid(tmp_path, band, pushing=15.0, power=0.8)
    results = dco.figures(tmp_path)
    assert results["f_max_mhz"] == pytest.approx(2000.0)
    assert results["f_min_mhz"] == pytest.approx(2000.0 - 63 * 20.0 - 50.0)
    assert results["overlap_min_pct"] == pytest.approx(60.0)
    assert results["fine_step_mhz"] == pytest.approx(50.0 / 127)
    assert results["push_mhz_per_10mv"] == pytest.approx(15.0)
    assert results["power_mw"] == pytest.approx(0.8)
    assert results["band_750"] > results["band_1000"]
    table = (tmp_path / "dco_table.csv").read_text().splitlines()
    assert table[0] == "band,f_fine0_mhz,f_fine127_mhz,p_fine0_mw"
    assert len(table) == dco.BANDS + 1


def test_pushing_sign(tmp_path):
    f0, f127 = ladder()
    write_sweep(tmp_path, f0, f127)
    band = dco.choose_band(f0, f127, 1000)[0]
    write_mid(tmp_path, band, pushing=-4.0)
    assert dco.figures(tmp_path)["push_mhz_per_10mv"] == pytest.approx(-4.0)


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
    write_sweep(tmp_path, f0, f127)
    band = dco.choose_band(f0, f127, 1000)[0]
    write_mid(tmp_path, band + 1)
    with pytest.raises(dco.TableError, match="mid-scale"):
        dco.figures(tmp_path)


def test_main_exits_nonzero_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main() != 0


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    f0, f127 = ladder()
    write_sweep(tmp_path, f0, f127)
    write_mid(tmp_path, dco.choose_band(f0, f127, 1000)[0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main() == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "band_750", "band_1000",
                 "fine_step_mhz", "power_mw"):
        assert names.count(name) == 1
