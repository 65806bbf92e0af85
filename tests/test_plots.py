import importlib.util
import math
import shutil
from pathlib import Path

import klayout.db as db
import pytest
from PIL import Image

from krinor import plot_dco, plot_layout, plot_loop, plot_noise, plot_start
from krinor.plots import PlotError

SPEC = Path(__file__).resolve().parent / "cases" / "plots" / "spec"


def copy_spec(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    return spec


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# DCO tuning

def test_dco_table_reads_the_known_bands():
    bands, f0, f127 = plot_dco.read_table(SPEC / "dco" / "typical" / "dco_table.csv")
    assert list(bands) == list(range(64))
    assert f0[0] == 2000.0 and f0[10] == 1800.0 and f0[63] == 740.0
    assert f127[0] == 1900.0 and f127[63] == 703.0


def test_dco_corners_present_are_drawn_in_corner_order():
    tables = plot_dco.read_corners(SPEC)
    assert list(tables) == ["typical", "fast"]
    assert tables["fast"][1][0] == 2400.0


@pytest.mark.parametrize("old, new", [("0,2000.000,1900.000", "0,1900.000,2000.000"),
                                      ("5,1900.000,1805.000,0.9000\n", ""),
                                      ("7,1860.000", "7,18x0.000"),
                                      ("band,f_fine0_mhz", "band,f_fine1_mhz")])
def test_dco_table_fails_on_garbled_input(tmp_path, old, new):
    spec = copy_spec(tmp_path)
    edit(spec / "dco" / "typical" / "dco_table.csv", old, new)
    with pytest.raises(PlotError):
        plot_dco.read_corners(spec)


def test_dco_fails_on_a_corner_without_its_table_or_with_no_corner(tmp_path):
    spec = copy_spec(tmp_path)
    (spec / "dco" / "slow").mkdir()
    with pytest.raises(PlotError):
        plot_dco.read_corners(spec)
    shutil.rmtree(spec / "dco")
    with pytest.raises(PlotError):
        plot_dco.read_corners(spec)


# lock transient

def test_settle_reads_offsets_fine_code_and_switch():
    settle = plot_loop.read_settle(SPEC / "settle" / "typical" / "settle.txt", 1.2)
    assert settle["refs"] * 1e9 == pytest.approx([2.0, 18.0, 34.0, 50.0])
    # div late is positive
    assert settle["offsets"] * 1e12 == pytest.approx([300.0, -500.0, 1000.0, -400.0], abs=1e-3)
    assert settle["fine"] == pytest.approx([40.0, 42.0, 41.0])
    assert settle["switch"] * 1e9 == pytest.approx(40.0)
    assert list(settle["flags"]) == ["lock", "sel_ring", "sel_nor"]


@pytest.mark.parametrize("old, new", [(" fine_code\n", " fine\n"), ("2.1e-09 1.2 0.0", "2.1e-09 1.x 0.0"),
                                      ("v(div)", "v(div2)"), ("\n50.1e-09", "\n5.1e-09")])
def test_settle_fails_on_garbled_input(tmp_path, old, new):
    spec = copy_spec(tmp_path)
    path = spec / "settle" / "typical" / "settle.txt"
    edit(path, old, new)
    with pytest.raises(PlotError):
        plot_loop.read_settle(path, 1.2)


def test_settle_fails_on_a_missing_file(tmp_path):
    with pytest.raises(PlotError):
        plot_loop.read_settle(tmp_path / "settle.txt", 1.2)


# cold start

def test_start_reads_codes_states_frequency_and_lock():
    rows = plot_start.read_table(SPEC / "model" / "typical" / "dco_table.txt")
    assert rows[32][1] == pytest.approx(1.14) and rows[20][2] == pytest.approx(0.99)
    start = plot_start.read_start(SPEC / "model" / "typical" / "lock_n12.txt", 12, rows)
    assert start["time"] == pytest.approx([0.0, 0.016, 0.032, 0.048, 0.064, 0.080])
    assert list(start["band"]) == [32, 32, 20, 20, 20, 20]
    assert list(start["fine"]) == [64, 0, 127, 127, 100, 100]
    assert math.isnan(start["frequency"][0])
    assert start["frequency"][1] == pytest.approx(1000 / 1.14)
    assert start["frequency"][2] == pytest.approx(1000 / 0.99)
    assert list(start["state"]) == [1, 2, 3, 4, 6, 6]
    assert start["state_time"] == pytest.approx([0.004, 0.014, 0.044, 0.054, 0.079, 0.080])
    assert start["lock_us"] == pytest.approx(0.074)
    later = plot_start.read_start(SPEC / "model" / "typical" / "lock_n16.txt", 16, rows)
    assert later["lock_us"] == pytest.approx(0.090)


@pytest.mark.parametrize("old, new", [("C lock 12 1", "C lock 16 1"), ("Q 110.000000 2\n", ""),
                                      ("Q 150.000000 4", "Q 150.000000 x"), ("Z 200.000000 end\n", ""),
                                      ("Q 175.000000 6", "Q 175.000000 16")])
def test_start_fails_on_garbled_input(tmp_path, old, new):
    spec = copy_spec(tmp_path)
    path = spec / "model" / "typical" / "lock_n12.txt"
    edit(path, old, new)
    rows = plot_start.read_table(spec / "model" / "typical" / "dco_table.txt")
    with pytest.raises(PlotError):
        plot_start.read_start(path, 12, rows)


def test_start_record_without_state_lines_fails(tmp_path):
    path = tmp_path / "lock_n12.txt"
    lines = (SPEC / "model" / "typical" / "lock_n12.txt").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("Q ")) + "\n")
    rows = plot_start.read_table(SPEC / "model" / "typical" / "dco_table.txt")
    with pytest.raises(PlotError):
        plot_start.read_start(path, 12, rows)


@pytest.mark.parametrize("old, new", [("\n5 ", "\n6 "), ("0.500000000 0.550000000", "0.550000000 0.500000000"),
                                      ("1 0.520000000", "1 0.52x")])
def test_model_table_fails_on_garbled_input(tmp_path, old, new):
    spec = copy_spec(tmp_path)
    path = spec / "model" / "typical" / "dco_table.txt"
    edit(path, old, new)
    with pytest.raises(PlotError):
        plot_start.read_table(path)


# phase noise

def test_budget_reads_sources_and_sums_the_others():
    budget = plot_noise.read_budget(SPEC / "model" / "typical" / "noise_nor" / "noise_budget.json")
    assert list(budget["freq"]) == [1e4, 1e5, 1e6]
    assert budget["spectra"]["ring"] == pytest.approx([-100.0, -105.0, -125.0])
    assert budget["spectra"]["dac"] == pytest.approx([-125.0, -125.0, -128.0])
    # three sources at -130 dBc/Hz sum to 10 log10(3) above it
    assert budget["spectra"]["others"] == pytest.approx([-130 + 10 * math.log10(3)] * 3)
    assert budget["shares"]["others"] == pytest.approx(1.3)
    assert budget["shares"]["bias"] == 2.0 and budget["total_ps"] == 5.0
    assert budget["spectra"]["ldo"] == pytest.approx([-105.0, -115.0, -135.0]) and budget["shares"]["ldo"] == 0.8


def test_cycle_spectrum_is_in_dbc_at_the_carrier():
    cycle = plot_noise.read_cycle(SPEC / "model" / "typical" / "cycle_n16.json")
    assert cycle["n"] == 16 and cycle["jitter_ps"] == 4.0
    assert cycle["dbc"] == pytest.approx([-100.0, -110.0, -130.0], abs=1e-6)


@pytest.mark.parametrize("old, new", [('"dac": [-125.0, -125.0, -128.0],\n', ""), ('"ring": 3.0, ', ""),
                                      ("[1e4, 1e5, 1e6]", "[1e5, 1e4, 1e6]"), ("-105.0", "null"), ("{", "")])
def test_budget_fails_on_garbled_input(tmp_path, old, new):
    spec = copy_spec(tmp_path)
    path = spec / "model" / "typical" / "noise_nor" / "noise_budget.json"
    edit(path, old, new)
    with pytest.raises(PlotError):
        plot_noise.read_budget(path)


@pytest.mark.parametrize("old, new", [('"n": 16, ', ""), ("5.0660591821e-31, ", ""), ("5.0660591821e-30", "-1.0")])
def test_cycle_fails_on_garbled_input(tmp_path, old, new):
    spec = copy_spec(tmp_path)
    path = spec / "model" / "typical" / "cycle_n16.json"
    edit(path, old, new)
    with pytest.raises(PlotError):
        plot_noise.read_cycle(path)


# whole scripts

@pytest.mark.parametrize("script, name", [(plot_dco, "dco_tuning.png"), (plot_loop, "lock_transient.png"),
                                          (plot_start, "cold_start.png"), (plot_noise, "phase_noise.png")])
def test_script_draws_its_png_with_the_run_in_its_metadata(tmp_path, script, name):
    assert script.main([str(SPEC), "--run", "test case", "--out", str(tmp_path)]) == 0
    image = Image.open(tmp_path / name)
    assert image.info["Software"] == f"krinor/{script.__name__.split('.')[-1]}.py"
    assert (tmp_path / name).stat().st_size < 150 * 1024


@pytest.mark.parametrize("script", [plot_dco, plot_loop, plot_start, plot_noise])
def test_script_fails_on_an_empty_spec_folder(tmp_path, script, capsys):
    (tmp_path / "spec").mkdir()
    assert script.main([str(tmp_path / "spec"), "--run", "test case", "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith(script.__name__.split(".")[-1])
    assert not list(tmp_path.glob("*.png"))


def test_layout_script_fails_without_its_gds(tmp_path):
    assert plot_layout.main([str(tmp_path / "none.gds"), "--run", "test case", "--out", str(tmp_path)]) == 1
    (tmp_path / "bad.gds").write_text("not a layout\n")
    assert plot_layout.main([str(tmp_path / "bad.gds"), "--run", "test case", "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_layout_script_draws_a_cell_of_the_counters_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("kr_presc_nor")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 4000, 2000))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("ck", db.Trans(1000, 1000)))
    layout.write(str(tmp_path / "counter.gds"))
    assert plot_layout.main([str(tmp_path / "counter.gds"), "--run", "test case", "--out", str(tmp_path)]) == 0
    assert Image.open(tmp_path / "kr_presc_nor_layout.png").info["Software"] == "krinor/plot_layout.py"
    other = db.Layout()
    other.create_cell("other").shapes(other.layer(8, 0)).insert(db.Box(0, 0, 4000, 2000))
    other.write(str(tmp_path / "other.gds"))
    assert plot_layout.main([str(tmp_path / "other.gds"), "--run", "test case", "--out", str(tmp_path / "o")]) == 1


def test_cases_are_those_of_their_generator(tmp_path):
    generator = importlib.util.spec_from_file_location("make_cases", SPEC.parent / "make_cases.py")
    make_cases = importlib.util.module_from_spec(generator)
    generator.loader.exec_module(make_cases)
    make_cases.dco_csv(tmp_path / "typical.csv", 2000.0, 0.95)
    make_cases.dco_csv(tmp_path / "fast.csv", 2400.0, 0.94)
    make_cases.model_table(tmp_path / "table.txt")
    assert (tmp_path / "typical.csv").read_text() == (SPEC / "dco" / "typical" / "dco_table.csv").read_text()
    assert (tmp_path / "fast.csv").read_text() == (SPEC / "dco" / "fast" / "dco_table.csv").read_text()
    assert (tmp_path / "table.txt").read_text() == (SPEC / "model" / "typical" / "dco_table.txt").read_text()
