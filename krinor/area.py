"""Area of every krinor block: drawn blocks from their layout, the others estimated from their devices."""

import argparse
import contextlib
import importlib.util
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
PCELLS = f"{KIT}/libs.tech/klayout/python"
LEF = f"{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STDCELL_SPICE = f"{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Kit devices: netlist model, PCell of SG13_dev
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
MIM = {"cap_cmim": "cmim"}
RESISTORS = {"rppd": "rppd", "rhigh": "rhigh", "rsil": "rsil"}

# Parameters that set no footprint
ELECTRICAL = {
    "mos": {"ad", "as", "pd", "ps", "nrd", "nrs", "rfmode", "trise", "dtemp"},
    "mim": {"ic", "trise"},
    "res": {"trise", "tc1", "tc2"},
}
GEOMETRY = {"mos": {"w", "l", "ng", "m"}, "mim": {"w", "l", "m"}, "res": {"w", "l", "b", "ps", "m"}}

PSUTIL_WARNING = "Warning: Python package 'psutil' not found!"

# Elements that are estimates of wiring, not devices
WIRE_PREFIX = "cw_"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class AreaError(Exception):
    """A netlist, library or layout that cannot be read or counted."""


def value(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise AreaError(f"{where}: unread value {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# Netlist reading

@dataclass
class Element:
    name: str
    model: str
    params: dict
    where: str


@dataclass
class Subckt:
    name: str
    elements: list = field(default_factory=list)


def logical_lines(text, source):
    """Lines with comments stripped and continuations joined, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((f"{source}:{number}", line.strip()))
    return lines


def read_netlist(paths, netlist=None):
    """Subcircuits of the given SPICE files, by lower-case name."""
    netlist = {} if netlist is None else netlist
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"netlist {path} not found")
        current = None
        for where, line in logical_lines(path.read_text(), path.name):
            tokens = line.split()
            card = tokens[0].lower()
            if card == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: .subckt inside {current.name}")
                if len(tokens) < 2:
                    raise AreaError(f"{where}: .subckt with no name")
                name = tokens[1].lower()
                if name in netlist:
                    raise AreaError(f"{where}: subcircuit {name} defined twice")
                current = Subckt(name)
            elif card == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends outside a subcircuit")
                if len(tokens) > 1 and tokens[1].lower() != current.name:
                    raise AreaError(f"{where}: .ends {tokens[1]} closes {current.name}")
                netlist[current.name] = current
                current = None
            elif card == ".end":
                break
            elif card.startswith("."):
                raise AreaError(f"{where}: {tokens[0]} is not read here")
            elif current is None:
                raise AreaError(f"{where}: element {tokens[0]} outside a subcircuit")
            else:
                current.elements.append(element(tokens, where))
        if current is not None:
            raise AreaError(f"{path.name}: subcircuit {current.name} has no .ends")
    return netlist


def element(tokens, where):
    name = tokens[0]
    kind = name[0].lower()
    if kind == "c" and name.lower().startswith(WIRE_PREFIX):
        return Element(name, "", {}, where)
    if kind not in "xm":
        raise AreaError(f"{where}: element {name} is neither a device nor a wire estimate")
    params, rest = {}, []
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise AreaError(f"{where}: unread parameter {token!r}")
            params[key.lower()] = text
        elif params:
            raise AreaError(f"{where}: {token!r} after the parameters of {name}")
        else:
            rest.append(token)
    if len(rest) < 2:
        raise AreaError(f"{where}: {name} has no model")
    return Element(name, rest[-1].lower(), params, where)


# Kit library

def read_lef(path):
    """Standard cell sizes (width, height) in um, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"LEF {path} not found")
    sizes, macro = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "MACRO":
            macro = tokens[1].lower()
        elif macro and len(tokens) == 2 and tokens[0] == "END" and tokens[1].lower() == macro:
            if macro not in sizes:
                raise AreaError(f"{path.name}:{number}: macro {macro} has no SIZE")
            macro = None
        elif macro and tokens[0] == "SIZE":
            if len(tokens) != 5 or tokens[2] != "BY" or tokens[4] != ";":
                raise AreaError(f"{path.name}:{number}: unread SIZE line {line.strip()!r}")
            sizes[macro] = (value(tokens[1], f"{path.name}:{number}"), value(tokens[3], f"{path.name}:{number}"))
    if macro is not None:
        raise AreaError(f"{path.name}: macro {macro} has no END")
    if not sizes:
        raise AreaError(f"{path.name}: no macro sizes")
    return sizes


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise AreaError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


@contextlib.contextmanager
def quiet_kit():
    """Keeps the PCell library's own warning about psutil out of the printed table.

    KLayout's logger writes to file descriptor 1 below Python, so the descriptor itself is caught, and any
    other line the kit prints goes on to stderr.
    """
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as caught:
        os.dup2(caught.fileno(), 1)
        try:
            yield
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)
            caught.seek(0)
            for line in caught.read().decode(errors="replace").splitlines():
                if line.strip() and line.strip() != PSUTIL_WARNING:
                    print(line, file=sys.stderr)


class Kit:
    """Footprints of kit devices, drawn with the kit's own PCells, and kit cell sizes."""

    def __init__(self, lef=None):
        root = kit_root()
        pcells = root / PCELLS
        for folder in (pcells, pcells / "pycell4klayout-api/source/python"):
            if str(folder) not in sys.path:
                sys.path.append(str(folder))
        with quiet_kit():
            import klayout.db as db
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            from sg13g2_pycell_lib.ihp import utility_functions
        self.db = db
        self.formulas = utility_functions
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = read_lef(lef or root / LEF)
        self.boxes = {}

    def box(self, pcell, params):
        """Bounding box (width, height) in um of one PCell."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.boxes:
            text = {key: str(amount) if key in ("ng", "b") else f"{amount:.6g}u" for key, amount in params.items()}
            with quiet_kit():
                cell = self.layout.create_cell(pcell, "SG13_dev", text)
            if cell is None:
                raise AreaError(f"PCell {pcell} not found in SG13_dev")
            bbox = cell.bbox()
            if bbox.empty():
                raise AreaError(f"PCell {pcell} {params} drew nothing")
            self.boxes[key] = (bbox.width() * self.layout.dbu, bbox.height() * self.layout.dbu)
        return self.boxes[key]

    def capacitance(self, w, l):
        return self.formulas.CbCapCalc("C", 0, l * 1e-6, w * 1e-6, "cmim")

    def resistance(self, model, w, l, bends, space):
        return self.formulas.CbResCalc("R", 0, l * 1e-6, w * 1e-6, bends, space * 1e-6, model)


# Counting

@dataclass
class Passive:
    path: str
    model: str
    w: float
    l: float
    count: int
    value: float


@dataclass
class Tally:
    mos: int = 0
    mos_um2: float = 0.0
    mim: int = 0
    mim_um2: float = 0.0
    res: int = 0
    res_um2: float = 0.0
    cells: int = 0
    cells_um2: float = 0.0
    wires: int = 0
    passives: list = field(default_factory=list)
    cell_use: dict = field(default_factory=dict)

    def add(self, other, times=1):
        for name in ("mos", "mos_um2", "mim", "mim_um2", "res", "res_um2", "cells", "cells_um2", "wires"):
            setattr(self, name, getattr(self, name) + times * getattr(other, name))
        for passive in other.passives:
            self.passives.append(Passive(passive.path, passive.model, passive.w, passive.l,
                                         passive.count * times, passive.value))
        for name, count in other.cell_use.items():
            self.cell_use[name] = self.cell_use.get(name, 0) + count * times


def geometry(item, kind):
    """Footprint parameters in um (ng and b as counts) and the multiplier, checked."""
    unknown = set(item.params) - GEOMETRY[kind] - ELECTRICAL[kind]
    if unknown:
        raise AreaError(f"{item.where}: {item.name} ({item.model}) has unknown parameters {sorted(unknown)}")
    for key in ("w", "l"):
        if key not in item.params:
            raise AreaError(f"{item.where}: {item.name} ({item.model}) has no {key}")
    sizes = {key: value(item.params[key], item.where) * 1e6 for key in ("w", "l")}
    if kind == "res" and "ps" in item.params:
        sizes["ps"] = value(item.params["ps"], item.where) * 1e6
    for key in ("ng", "b", "m"):
        if key in GEOMETRY[kind] and key in item.params:
            number = value(item.params[key], item.where)
            if number != int(number) or number < (0 if key == "b" else 1):
                raise AreaError(f"{item.where}: {item.name} has {key}={item.params[key]}")
            sizes[key] = int(number)
    if min(sizes["w"], sizes["l"]) <= 0:
        raise AreaError(f"{item.where}: {item.name} has a size of zero or less")
    return sizes, sizes.pop("m", 1)


def tally(name, netlist, kit, path="", stack=()):
    """Devices, passives and kit cells of one subcircuit and everything below it."""
    if name in stack:
        raise AreaError(f"subcircuit {name} instances itself through {' > '.join(stack)}")
    if name not in netlist:
        raise AreaError(f"subcircuit {name} not found")
    total = Tally()
    for item in netlist[name].elements:
        here = f"{path}{item.name}"
        if not item.model:
            total.wires += 1
        elif item.model in netlist:
            if "m" in item.params:
                raise AreaError(f"{item.where}: m= on {item.name}, a project subcircuit (repeat the instance)")
            total.add(tally(item.model, netlist, kit, here + ".", stack + (name,)))
        elif item.model in MOS:
            sizes, times = geometry(item, "mos")
            width, height = kit.box(MOS[item.model], sizes)
            total.mos += times
            total.mos_um2 += times * width * height
        elif item.model in MIM:
            sizes, times = geometry(item, "mim")
            width, height = kit.box(MIM[item.model], sizes)
            total.mim += times
            total.mim_um2 += times * width * height
            total.passives.append(Passive(here, item.model, sizes["w"], sizes["l"], times,
                                          kit.capacitance(sizes["w"], sizes["l"])))
        elif item.model in RESISTORS:
            sizes, times = geometry(item, "res")
            sizes.setdefault("b", 0)
            sizes.setdefault("ps", 0.18)
            width, height = kit.box(RESISTORS[item.model], sizes)
            total.res += times
            total.res_um2 += times * width * height
            total.passives.append(Passive(here, item.model, sizes["w"], sizes["l"], times,
                                          kit.resistance(item.model, sizes["w"], sizes["l"], sizes["b"],
                                                         sizes["ps"])))
        elif item.model in kit.cells:
            unknown = set(item.params) - {"m"}
            if unknown:
                raise AreaError(f"{item.where}: kit cell {item.name} has parameters {sorted(unknown)}")
            times = int(value(item.params.get("m", "1"), item.where))
            width, height = kit.cells[item.model]
            total.cells += times
            total.cells_um2 += times * width * height
            total.cell_use[item.model] = total.cell_use.get(item.model, 0) + times
        else:
            raise AreaError(f"{item.where}: {item.name} instances {item.model}, which is neither a subcircuit "
                            "here nor a known kit device or cell")
    return total


# Drawn blocks, placement density and the logic

def drawn_area(gds, cell):
    """Bounding box area in um2 of one cell of a GDS file."""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"layout {gds} not found (make layout draws it)")
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.cell_by_name(cell) if layout.has_cell(cell) else None
    if index is None:
        raise AreaError(f"{gds} holds no cell {cell}")
    bbox = layout.cell(index).bbox()
    if bbox.empty():
        raise AreaError(f"cell {cell} of {gds} is empty")
    return bbox.width() * bbox.height() * layout.dbu ** 2


def drawn_blocks(config):
    """Layout path of each drawn block, from the [[cell]] tables of a sign-off configuration."""
    config = Path(config)
    if not config.is_file():
        raise AreaError(f"configuration {config} not found")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{config}: {error}") from error
    return {entry["name"].lower(): entry["layout"] for entry in data.get("cell", []) if "layout" in entry}


def utilization(config_mk):
    """Core utilization of the logic flow, as a fraction."""
    config_mk = Path(config_mk)
    if not config_mk.is_file():
        raise AreaError(f"flow configuration {config_mk} not found")
    found = re.findall(r"^\s*export\s+CORE_UTILIZATION\s*[:?]?=\s*(\S+)\s*$", config_mk.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise AreaError(f"{config_mk}: expected one CORE_UTILIZATION, found {len(found)}")
    percent = value(found[0], config_mk.name)
    if not 0 < percent <= 100:
        raise AreaError(f"{config_mk}: CORE_UTILIZATION {percent} is not a percentage")
    return percent / 100


def logic_area(report):
    """Cell area and count of the routed logic, from the flow's slow-corner timing report."""
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(run)
    report = Path(report)
    if not report.is_file():
        raise AreaError(f"flow report {report} not found")
    try:
        figures = run.read_timing(report.read_text(), "slow")
    except run.FlowError as error:
        raise AreaError(f"{report}: {error}") from error
    return figures["cell_area_um2"], figures["cells"]


# The estimate

@dataclass
class Row:
    block: str
    tally: Tally
    area: float
    source: str
    estimate: float = 0.0
    dense: float | None = None
    dense_estimate: float | None = None


def estimate(item, factor, density):
    return factor * item.mos_um2 + item.mim_um2 + item.res_um2 + item.cells_um2 / density


def blocks(top, netlist, kit):
    """The top's own devices and each subcircuit it instances, as (label, tally)."""
    if top not in netlist:
        raise AreaError(f"subcircuit {top} not found")
    own = Subckt(top, [item for item in netlist[top].elements if item.model not in netlist])
    parts = []
    for item in netlist[top].elements:
        if item.model in netlist:
            if "m" in item.params:
                raise AreaError(f"{item.where}: m= on {item.name}, a project subcircuit (repeat the instance)")
            parts.append((item.model, tally(item.model, netlist, kit, item.name + ".")))
    own_tally = tally(top, {top: own}, kit) if own.elements else None
    if own_tally is not None and (own_tally.mos or own_tally.mim or own_tally.res or own_tally.cells):
        parts.append((top, own_tally))
    return parts


def calibrate(parts, drawn, density):
    """Routing factor on MOS footprints: what the drawn blocks hold beyond their passives and cells."""
    mos = sum(item.mos_um2 for name, item in parts if name in drawn)
    rest = sum(item.mim_um2 + item.res_um2 + item.cells_um2 / density for name, item in parts if name in drawn)
    area = sum(drawn[name] for name, _ in parts if name in drawn)
    if mos <= 0:
        raise AreaError("no drawn block with MOS devices to calibrate the routing factor on")
    if area <= rest:
        raise AreaError("the drawn blocks are smaller than their passives and cells")
    return (area - rest) / mos


def cell_check(cell_use, kit, stdcell_spice):
    """MOS footprint of the kit cells used in the blocks, from their own transistors, and their LEF area."""
    netlist = read_netlist([stdcell_spice])
    devices = drawn = 0.0
    for name, count in cell_use.items():
        devices += count * tally(name, netlist, kit).mos_um2
        drawn += count * kit.cells[name][0] * kit.cells[name][1]
    if devices <= 0:
        raise AreaError("the kit cells hold no MOS devices")
    return devices, drawn


def build(top, paths, config, config_mk, logic_report=None, lef=None, stdcell_spice=None, kit=None):
    kit = kit or Kit(lef)
    netlist = read_netlist(paths)
    parts = blocks(top, netlist, kit)
    layouts = drawn_blocks(config)
    missing = sorted(set(layouts) - {name for name, _ in parts})
    if missing:
        raise AreaError(f"drawn blocks {missing} are not instanced in {top}")
    drawn = {name: drawn_area(ROOT / path if not Path(path).is_absolute() else path, name)
             for name, path in layouts.items()}
    density = utilization(config_mk)
    factor = calibrate(parts, drawn, density)

    # Kit cells as a densely packed reference
    cell_use = {}
    for _, item in parts:
        for name, count in item.cell_use.items():
            cell_use[name] = cell_use.get(name, 0) + count
    check = cell_check(cell_use, kit, stdcell_spice or kit_root() / STDCELL_SPICE) if cell_use else None
    dense_factor = check[1] / check[0] if check else None

    rows = []
    for name, item in parts:
        guess = estimate(item, factor, density)
        dense = estimate(item, dense_factor, density) if dense_factor else None
        if name in drawn:
            row = Row(name, item, drawn[name], f"drawn layout ({layouts[name]})", guess, drawn[name] if dense else None)
            row.dense_estimate = dense
            rows.append(row)
        elif name == top:
            rows.append(Row(name, item, guess, f"estimate, devices of {top} itself", guess, dense))
        else:
            rows.append(Row(name, item, guess, "estimate, schematic devices", guess, dense))
    logic = logic_area(logic_report) if logic_report else None
    return {"rows": rows, "factor": factor, "density": density, "drawn": drawn, "cells": check,
            "dense_factor": dense_factor, "logic": logic, "top": top}


# Report

def number(x, digits=1):
    return f"{x:,.{digits}f}"


def si(x, unit):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
                          (1e-15, "f")):
        if abs(x) >= scale:
            return f"{x / scale:.4g} {prefix}{unit}"
    return f"{x:.4g} {unit}"


def passive_groups(rows):
    """Passives grouped by block, device and size, in netlist order."""
    groups = {}
    for row in rows:
        for passive in row.tally.passives:
            key = (row.block, passive.model, passive.w, passive.l)
            names, count, each = groups.get(key, ([], 0, passive.value))
            groups[key] = (names + [passive.path], count + passive.count, each)
    return groups


def report(result):
    rows, factor, density, dense_factor = result["rows"], result["factor"], result["density"], result["dense_factor"]
    dense = (lambda x: number(x)) if dense_factor else (lambda x: "")
    lines = [
        f"# Area of {result['top']}",
        "",
        "| Block | MOS devices | MOS footprint (um2) | MIM (um2) | Resistors (um2) | Standard cells (um2) "
        "| Area (um2) | At cell density (um2) | Made from |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        item = row.tally
        lines.append(f"| {row.block} | {item.mos} | {number(item.mos_um2)} | {item.mim}: {number(item.mim_um2)} "
                     f"| {item.res}: {number(item.res_um2)} | {item.cells}: {number(item.cells_um2)} "
                     f"| {number(row.area)} | {dense(row.dense or 0)} | {row.source} |")
    total = sum(row.area for row in rows)
    total_dense = sum(row.dense or 0 for row in rows)
    lines.append(f"| analog total | {sum(r.tally.mos for r in rows)} | {number(sum(r.tally.mos_um2 for r in rows))} "
                 f"| {number(sum(r.tally.mim_um2 for r in rows))} | {number(sum(r.tally.res_um2 for r in rows))} "
                 f"| {number(sum(r.tally.cells_um2 for r in rows))} | {number(total)} | {dense(total_dense)} | |")
    if result["logic"]:
        area, cells = result["logic"]
        lines.append(f"| kr_ctrl | | | | | {cells}: {number(area)} | {number(area)} | {number(area)} "
                     "| cell area of the routed logic, OpenROAD flow report |")
        lines.append(f"| total | | | | | | {number(total + area)} | {dense(total_dense + area)} | |")
    else:
        lines.append("| kr_ctrl | | | | | | not included | | no flow report given |")

    lines += ["", "## Method", ""]
    lines.append(
        "Each MOS device, MIM capacitor and resistor is drawn with the kit's PCell (SG13_dev) at its netlist size, "
        "and its bounding box is its footprint. The MIM box is the plate with the kit's Metal5 enclosure, and a "
        "resistor's box holds its body and contact heads. Multipliers (m=) and fingers (ng=) are counted, and "
        "wire estimates (Cw_) are not devices. Kit standard cells take their LEF size.")
    lines.append("")
    lines.append(
        f"A block's area is its MOS footprint times a routing factor of {factor:.2f}, plus its MIM and resistor "
        f"footprints, plus its standard cells at the logic flow's placement density of {density * 100:.0f} % "
        "(CORE_UTILIZATION in flow/config.mk). The routing factor is calibrated on the drawn blocks, so their "
        "estimate equals their drawn area by construction:")
    lines.append("")
    lines.append("| Drawn block | MOS footprint (um2) | Estimate (um2) | At cell density (um2) | Drawn (um2) |")
    lines.append("|---|---|---|---|---|")
    for row in rows:
        if row.block in result["drawn"]:
            lines.append(f"| {row.block} | {number(row.tally.mos_um2, 2)} | {number(row.estimate, 2)} "
                         f"| {dense(row.dense_estimate or 0)} | {number(row.area, 2)} |")
    if result["cells"]:
        devices, lef = result["cells"]
        lines.append("")
        lines.append(
            f"The kit cells that the blocks instance are drawn layouts too. Their own transistors have "
            f"{number(devices)} um2 of footprint against {number(lef)} um2 of LEF area, a factor of "
            f"{dense_factor:.2f}, so the routing factor above would overstate them {factor / dense_factor:.1f} "
            "times. The NOR counter is one row of narrow devices beside a channel of nine tracks, and a dense "
            "layout needs little more than its footprints. The last column repeats every estimate at the cells' "
            "factor, so the two columns give the sparse and the dense end for each block. A drawn block takes its "
            "drawn area in both.")

    lines += ["", "## Capacitors and resistors", ""]
    lines.append("Values are the kit's nominal ones, from its PCell formulas (area and perimeter capacitance, sheet "
                 "and head resistance).")
    lines.append("")
    lines.append("| Block | Instances | Device | w x l (um) | Each | Total |")
    lines.append("|---|---|---|---|---|---|")
    totals = {}
    for (block, model, w, l), (names, count, each) in passive_groups(rows).items():
        unit = "F" if model in MIM else "Ohm"
        lines.append(f"| {block} | {', '.join(names)} | {model} | {w:g} x {l:g} | {si(each, unit)} "
                     f"| {si(count * each, unit)} |")
        totals[(block, unit)] = totals.get((block, unit), 0.0) + count * each
    lines.append("")
    for (block, unit), amount in totals.items():
        kind = "MIM capacitance" if unit == "F" else "resistance"
        lines.append(f"- {block}: total {kind} {si(amount, unit)}")
    return "\n".join(lines) + "\n"


def as_section(text):
    """The report without its title and with its headings a level down, to sit under a heading of its own."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise AreaError("the report has no title line")
    return "\n".join(f"#{line}" if line.startswith("## ") else line for line in lines[1:]).lstrip("\n") + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="kr_pll")
    parser.add_argument("--netlist", type=Path, nargs="+", default=sorted((ROOT / "spice").glob("*.spice")))
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "krinor.toml")
    parser.add_argument("--flow-config", type=Path, default=ROOT / "flow" / "config.mk")
    parser.add_argument("--logic", type=Path, help="the flow's slow-corner timing report")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--section", action="store_true",
                        help="leave out the title and put the headings a level down, for the datasheet")
    args = parser.parse_args()
    try:
        text = report(build(args.top.lower(), args.netlist, args.config, args.flow_config, args.logic))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    if args.section:
        text = as_section(text)
    print(text, end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
