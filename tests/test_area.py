"""Device footprints, hierarchy counts and the area estimate of krinor/area.py."""
from pathlib import Path

import klayout.db as db
import pytest

from krinor import area

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
DEVICES = CASES / "devices.spice"
BLOCKS = CASES / "blocks.spice"
FLOW_CONFIG = CASES / "config.mk"
FLOW_REPORT = ROOT / "tests" / "cases" / "flow" / "timing_slow.rpt"

# Footprints from the kit's rules. An NMOS box is its Activ (contact 0.16, contact to Activ edge 0.07 and to
# gate 0.11 at each end) by its gate with the 0.18 poly end caps. A PMOS adds the 0.31 NWell enclosure.
END = 0.16 + 0.07 + 0.11
INNER = 0.16 + 2 * 0.11


def nmos(w, l, fingers=1):
    return (fingers * l + 2 * END + (fingers - 1) * INNER) * (w / fingers + 2 * 0.18)


def pmos(w, l):
    return (l + 2 * END + 2 * 0.31) * (w + 2 * 0.31)


# MIM plate with the 0.6 Metal5 enclosure, resistor body with 0.2 a side and 0.61 heads
MIM_10X5 = (10 + 1.2) * (5 + 1.2)
RHIGH_05X10 = (0.5 + 0.4) * (10 + 1.22)
RPPD_1X19 = (1 + 0.4) * (19 + 1.22)
BUF_1 = 1.92 * 3.78


@pytest.fixture(scope="module")
def kit():
    return area.Kit()


@pytest.fixture(scope="module")
def devices():
    return area.read_netlist([DEVICES])


@pytest.mark.parametrize("name, expected", [
    ("one_nmos", nmos(1, 0.13)),
    ("nmos_wide", nmos(2, 0.5)),
    ("nmos_long", nmos(0.5, 2)),
    ("nmos_fingers", nmos(2, 0.13, 2)),
    ("nmos_three", 3 * nmos(1, 0.13)),
    ("one_pmos", pmos(1, 0.13)),
])
def test_mos_footprint(kit, devices, name, expected):
    tally = area.tally(name, devices, kit)
    assert tally.mos_um2 == pytest.approx(expected, abs=1e-6)


def test_swapped_or_doubled_sizes_differ(kit, devices):
    wide = area.tally("nmos_wide", devices, kit).mos_um2
    long = area.tally("nmos_long", devices, kit).mos_um2
    single = area.tally("one_nmos", devices, kit).mos_um2
    assert abs(wide - long) > 0.4
    assert area.tally("nmos_fingers", devices, kit).mos_um2 != pytest.approx(nmos(2, 0.13), abs=0.05)
    assert area.tally("nmos_three", devices, kit).mos == 3
    assert area.tally("nmos_three", devices, kit).mos_um2 == pytest.approx(3 * single)


def test_passives_and_cells(kit, devices):
    mim = area.tally("one_cmim", devices, kit)
    assert (mim.mim, mim.mim_um2) == (1, pytest.approx(MIM_10X5))
    # 1.5 fF/um2 and 40 aF/um of edge on sides 0.01 um wider than drawn
    assert mim.passives[0].value == pytest.approx(10.01 * 5.01 * 1.5e-15 + 2 * 15.02 * 40e-18, rel=1e-9)
    rhigh = area.tally("one_rhigh", devices, kit)
    assert (rhigh.res, rhigh.res_um2) == (1, pytest.approx(RHIGH_05X10))
    # 1360 Ohm a square on a 0.46 um wide body, and the heads
    assert rhigh.passives[0].value == pytest.approx(1360 * 10 / 0.46 + 2 * 80 / 0.46, rel=0.01)
    assert area.tally("one_rppd", devices, kit).res_um2 == pytest.approx(RPPD_1X19)
    buf = area.tally("one_buf", devices, kit)
    assert (buf.cells, buf.cells_um2, buf.cell_use) == (1, pytest.approx(BUF_1), {"sg13g2_buf_1": 1})


def test_every_level_counts(kit):
    netlist = area.read_netlist([BLOCKS])
    tally = area.tally("top", netlist, kit)
    assert (tally.mos, tally.mim, tally.res, tally.cells, tally.wires) == (8, 1, 1, 1, 2)
    assert tally.mos_um2 == pytest.approx(4 * nmos(1, 0.13) + 4 * pmos(1, 0.13))
    assert [passive.path for passive in tally.passives] == ["Xp.XC", "Xp.XR"]
    assert area.tally("mid", netlist, kit).mos_um2 == pytest.approx(2 * nmos(1, 0.13) + 2 * pmos(1, 0.13))


def replaced(tmp_path, old, new, source=BLOCKS):
    text = source.read_text()
    assert old in text
    path = tmp_path / "case.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("sg13_lv_nmos w=1u", "nokit_nmos w=1u", "nokit_nmos"),
    ("VDD VSS leaf\nX2", "VDD VSS leef\nX2", "leef"),
    ("w=1u l=0.13u ng=1\n.ends leaf", "l=0.13u ng=1\n.ends leaf", "no w"),
    ("w=1u l=0.13u ng=1\n.ends leaf", "w=1uu l=0.13u ng=1\n.ends leaf", "unread value"),
    ("ng=1\n.ends leaf", "nf=1\n.ends leaf", "unknown parameters"),
    ("ng=1\n.ends leaf", "ng=1.5\n.ends leaf", "ng=1.5"),
    ("m=2", "m=0", "m=0"),
    ("Xm2 a b VDD VSS mid", "Xm2 a b VDD VSS mid m=2", "repeat the instance"),
    ("Cw_a a VSS 1f", "R1 a VSS 1k", "R1"),
    (".ends passives", "", "inside passives"),
    (".ends top", "", "no .ends"),
    ("XMN a b VSS VSS", "X0 a b VDD VSS leaf\nXMN a b VSS VSS", "instances itself"),
    ("Xbuf b a VDD VSS sg13g2_buf_1", "Xbuf b a VDD VSS sg13g2_buf_1 w=1u", "parameters"),
    (".subckt leaf", ".include other.spice\n.subckt leaf", ".include"),
])
def test_bad_netlist_fails(kit, tmp_path, old, new, message):
    with pytest.raises(area.AreaError, match=message):
        area.tally("top", area.read_netlist([replaced(tmp_path, old, new)]), kit)


def test_missing_netlist_or_top_fails(kit, tmp_path):
    with pytest.raises(area.AreaError, match="not found"):
        area.read_netlist([tmp_path / "absent.spice"])
    with pytest.raises(area.AreaError, match="kr_absent"):
        area.tally("kr_absent", area.read_netlist([BLOCKS]), kit)


def test_lef_sizes(tmp_path):
    lef = tmp_path / "cells.lef"
    text = ("SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n"
            "MACRO cell_a\n  SIZE 1.92 BY 3.78 ;\n  PIN A\n  END A\nEND cell_a\n"
            "MACRO cell_b\n  SIZE 3.84 BY 3.78 ;\nEND cell_b\n")
    lef.write_text(text)
    assert area.read_lef(lef) == {"cell_a": (1.92, 3.78), "cell_b": (3.84, 3.78)}
    for bad in (text.replace("SIZE 1.92 BY", "SIZE 1.92 X"), text.replace("  SIZE 3.84 BY 3.78 ;\n", ""),
                text.replace("END cell_b\n", ""), ""):
        lef.write_text(bad)
        with pytest.raises(area.AreaError):
            area.read_lef(lef)
    with pytest.raises(area.AreaError, match="not found"):
        area.read_lef(tmp_path / "absent.lef")


def test_calibration_takes_passives_and_cells_out():
    bare = area.Tally(mos_um2=10.0)
    mixed = area.Tally(mos_um2=5.0, mim_um2=20.0, cells_um2=4.0)
    parts = [("bare", bare), ("mixed", mixed)]
    assert area.calibrate(parts, {"bare": 100.0}, 0.5) == pytest.approx(10.0)
    assert area.calibrate(parts, {"mixed": 78.0}, 0.5) == pytest.approx(10.0)
    assert area.calibrate(parts, {"bare": 100.0, "mixed": 78.0}, 0.5) == pytest.approx(10.0)
    assert area.estimate(mixed, 10.0, 0.5) == pytest.approx(78.0)
    with pytest.raises(area.AreaError):
        area.calibrate(parts, {}, 0.5)
    with pytest.raises(area.AreaError):
        area.calibrate(parts, {"mixed": 20.0}, 0.5)


def test_utilization(tmp_path):
    assert area.utilization(FLOW_CONFIG) == pytest.approx(0.5)
    config = tmp_path / "config.mk"
    for bad in ("", "export CORE_UTILIZATION = 50\nexport CORE_UTILIZATION = 60\n",
                "export CORE_UTILIZATION = 250\n", "export CORE_UTILIZATION = half\n"):
        config.write_text(bad)
        with pytest.raises(area.AreaError):
            area.utilization(config)


def draw(path, cell, width_um, height_um):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, int(width_um * 1000), int(height_um * 1000)))
    layout.write(str(path))


def configuration(tmp_path, cell, gds):
    config = tmp_path / "blocks.toml"
    config.write_text(f'[[cell]]\nname = "{cell}"\nlayout = "{gds}"\n')
    return config


def test_drawn_area_and_whole_estimate(kit, tmp_path):
    gds = tmp_path / "mid.gds"
    draw(gds, "mid", 20.0, 5.0)
    assert area.drawn_area(gds, "mid") == pytest.approx(100.0)
    result = area.build("top", [BLOCKS], configuration(tmp_path, "mid", gds), FLOW_CONFIG, FLOW_REPORT, kit=kit)
    assert [row.block for row in result["rows"]] == ["mid", "mid", "passives", "top"]
    rows = {row.block: row for row in result["rows"]}
    footprint = 2 * nmos(1, 0.13) + 2 * pmos(1, 0.13)
    assert result["factor"] == pytest.approx(100.0 / footprint)
    assert rows["mid"].area == pytest.approx(100.0)
    assert rows["mid"].estimate == pytest.approx(100.0)
    assert rows["passives"].area == pytest.approx(MIM_10X5 + RHIGH_05X10)
    assert rows["top"].area == pytest.approx(BUF_1 / 0.5)

    # The kit's buf_1 holds NMOS of 0.55 and 0.74 um and PMOS of 0.84 and 1.12 um
    buffer = nmos(0.55, 0.13) + nmos(0.74, 0.13) + pmos(0.84, 0.13) + pmos(1.12, 0.13)
    assert result["cells"] == (pytest.approx(buffer), pytest.approx(BUF_1))
    assert result["dense_factor"] == pytest.approx(BUF_1 / buffer)
    assert rows["mid"].dense == pytest.approx(100.0)
    assert rows["mid"].dense_estimate == pytest.approx(footprint * BUF_1 / buffer)
    assert rows["passives"].dense == pytest.approx(MIM_10X5 + RHIGH_05X10)
    assert result["logic"] == (102422.88, 7981)
    text = area.report(result)
    assert "| mid | 4 |" in text
    assert f"| total | | | | | | {area.number(2 * 100.0 + MIM_10X5 + RHIGH_05X10 + 2 * BUF_1 + 102422.88)} |" in text


def test_missing_layout_fails(kit, tmp_path):
    gds = tmp_path / "mid.gds"
    with pytest.raises(area.AreaError, match="not found"):
        area.build("top", [BLOCKS], configuration(tmp_path, "mid", gds), FLOW_CONFIG, kit=kit)
    draw(gds, "other", 20.0, 5.0)
    with pytest.raises(area.AreaError, match="no cell mid"):
        area.build("top", [BLOCKS], configuration(tmp_path, "mid", gds), FLOW_CONFIG, kit=kit)
    with pytest.raises(area.AreaError, match="not instanced"):
        area.build("top", [BLOCKS], configuration(tmp_path, "leaf", gds), FLOW_CONFIG, kit=kit)


def test_project_netlist(kit):
    netlist = area.read_netlist(sorted((ROOT / "spice").glob("*.spice")))
    parts = dict(area.blocks("kr_pll", netlist, kit))
    assert set(parts) == {"kr_bias", "kr_ldo", "kr_dco", "kr_presc_nor", "kr_presc_static", "kr_counters", "kr_tdc",
                          "kr_outmux", "kr_spinebuf", "kr_pll"}
    assert (parts["kr_dco"].mim, parts["kr_dco"].res) == (18, 0)
    assert (parts["kr_ldo"].mos, parts["kr_ldo"].mim, parts["kr_ldo"].res) == (48, 2, 4)
    assert (parts["kr_bias"].mim, parts["kr_bias"].res) == (11, 4)
    assert parts["kr_presc_nor"].mos == 43
    assert parts["kr_pll"].cells == 26


def test_report_as_a_section():
    text = "# Area of kr_pll\n\n| a |\n\n## Method\n\nWords.\n"
    assert area.as_section(text) == "| a |\n\n### Method\n\nWords.\n"
    with pytest.raises(area.AreaError):
        area.as_section("| a |\n")
