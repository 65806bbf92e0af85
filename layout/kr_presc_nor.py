"""kr_presc_nor drawn from the kit's device PCells, written to build/layout/kr_presc_nor.gds."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = Path("build/layout/kr_presc_nor.gds")

# Layers of sg13g2.map
GATPOLY, CONT, NWELL, PSD = (5, 0), (6, 0), (31, 0), (14, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
METALS = {3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIAS = {3: (29, 0), 4: (49, 0), 5: (66, 0)}  # the via below each metal
TEXT = 25

# Grid in nm
SLOT = 1370                      # one device column
STRIP = {"L": 150, "R": 660}     # centres of the PCell's source and drain Metal1
GATE = 1090                      # gate contact column, one M2 pitch right of the drain
TRACK_PITCH = 420                # Metal3 in the channel
N_BAND, P_BAND = 3000, 4000      # the clock gate's 3 um NMOS and 4 um PMOS
RAIL = 1000

# Slots of each group, left to right: (PMOS, NMOS), each (name, w, drain, gate, source, drain on the left).
# A PMOS and an NMOS share a slot only where their gates share a net, since both gate contacts land on the
# slot's one gate column.
NOR_FF = [
    # the three pull-downs of x side by side, then its load and the stack it drives
    (None, ("MN1", 1.0, "x", "a", "VSS", False)),
    (None, ("MN2", 1.0, "x", "b", "VSS", True)),
    (None, ("MN3", 0.3, "x", "rst", "VSS", False)),
    (("MP1", 0.5, "x", "clk", "VDD", True), ("MN5", 0.8, "n1", "clk", "VSS", False)),
    (None, ("MN4", 0.8, "y", "x", "n1", False)),
    (("MP2", 0.6, "y", "clk", "VDD", True), None),
    (("MP3", 0.3, "y", "rstn", "VDD", True), None),
    (("MP4", 1.0, "q", "y", "VDD", True), ("MN7", 0.8, "n2", "y", "VSS", False)),
    (None, ("MN6", 0.8, "q", "clk", "n2", False)),
]
D_FF = [
    # b between its pull-down, its load and the gate it drives
    (None, ("MN1", 1.0, "b", "d", "VSS", False)),
    (("MP1", 0.5, "b", "clk", "VDD", True), ("MN3", 0.8, "n1", "clk", "VSS", False)),
    (None, ("MN2", 0.8, "c", "b", "n1", False)),
    (("MP2", 0.6, "c", "clk", "VDD", True), None),
    (None, ("MN4", 0.3, "c", "rst", "VSS", True)),
    (("MP3", 1.5, "qb", "c", "VDD", True), ("MN6", 1.0, "n2", "c", "VSS", False)),
    (None, ("MN5", 1.0, "qb", "clk", "n2", False)),
    (("MP4", 1.0, "q", "qb", "VDD", True), ("MN7", 0.5, "q", "qb", "VSS", True)),
]
OUTPUT = [
    (("MP5", 1.6, "out", "qb2", "VDD", True), ("MN5", 0.8, "out", "qb2", "VSS", True)),
]
CLOCK_GATE = [
    (("MP1", 2.0, "ckb", "ck", "VDD", True), ("MN1", 1.0, "ckb", "ck", "VSS", True)),
    (("MP2", 4.0, "cki", "ckb", "VDD", True), ("MN2", 3.0, "cki", "ckb", "n1", True)),
    (("MP3", 0.5, "cki", "en", "VDD", False), ("MN3", 3.0, "n1", "en", "VSS", True)),
    (("MP4", 0.5, "enb", "en", "VDD", True), ("MN4", 0.3, "enb", "en", "VSS", True)),
]

# Placement, left to right
PLACEMENT = [
    # D1 and D2 side by side, so the q1 and q2 loop stays short
    ("xd1", NOR_FF, {"a": "q2", "b": "q3", "clk": "cki", "rst": "enb", "rstn": "en", "q": "q1"}),
    ("xd2", D_FF, {"d": "q1", "clk": "cki", "rst": "enb", "q": "q2", "qb": "qb2"}),
    # output inverter right after D2, because qb2 sets f_max and should carry little wire
    ("", OUTPUT, {}),
    # clock gate in slots 19 to 22 of 31, near the middle of the cki trunk
    ("", CLOCK_GATE, {}),
    # D3 last, with its qb2 input at its near end
    ("xd3", NOR_FF, {"a": "qb2", "b": "sel4", "clk": "cki", "rst": "enb", "rstn": "en", "q": "q3"}),
]

# Track of each net, counted up from the NMOS side, and its metal (Metal3 unless listed). Nets that never
# overlap share a track. Two Metal3 tracks side by side across the block couple several fF at 0.22 um,
# so the long switching nets run on Metal4 and Metal5 over tracks that Metal3 leaves free, and cki has
# Metal5 to itself. qb2 sets f_max and gets no clock beside it.
TRACKS = {
    "xd1_x": 0, "xd1_n2": 0, "xd2_b": 0, "xd2_n2": 0, "n1": 0, "xd3_x": 0, "xd3_n2": 0,
    "xd1_n1": 1, "q1": 1, "xd2_n1": 1, "xd3_n1": 1,
    "q3": 2,
    "enb": 3,
    "qb2": 4,
    "en": 5,
    "cki": 6,
    "xd1_y": 7, "xd2_c": 7, "out": 7, "ck": 7, "sel4": 7, "xd3_y": 7,
    "q2": 8, "ckb": 8,
}
UPPER = {"q3": 4, "qb2": 4, "q2": 4, "ckb": 4, "cki": 5}
SUPPLIES = ("VDD", "VSS")
PORTS = ("ck", "sel4", "en", "out")


def net_name(instance, mapping, local):
    if local in SUPPLIES:
        return local
    if local in mapping:
        return mapping[local]
    return f"{instance}_{local}" if instance else local


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(layer[0], TEXT)).insert(db.Text(text, x, y))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kr_presc_nor")

    # Vertical plan
    y_n = 0
    tracks = max(TRACKS.values()) + 1
    track_y = [y_n + 350 + TRACK_PITCH * k for k in range(tracks)]
    y_p = track_y[-1] + 350
    vss_top = y_n - N_BAND - 600
    vdd_bottom = y_p + P_BAND + 700

    # Devices, gate pads and strip pads
    columns = {}  # x of each Metal2 drop: [(net, y of a via)]
    slot = 0
    for instance, slots, mapping in PLACEMENT:
        for pmos, nmos in slots:
            x0 = slot * SLOT
            for device, is_p in ((pmos, True), (nmos, False)):
                if device is None:
                    continue
                name, width, drain, gate, source, drain_left = device
                nets = {"G": gate, "L": drain if drain_left else source, "R": source if drain_left else drain}
                nets = {key: net_name(instance, mapping, local) for key, local in nets.items()}
                pcell = layout.create_cell("pmos" if is_p else "nmos", "SG13_dev",
                                           {"w": f"{width}u", "l": "0.13u", "ng": "1"})
                if is_p:
                    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x0, y_p)))
                else:
                    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Trans.M0, x0, y_n)))
                side = 1 if is_p else -1        # away from the channel
                edge = y_p if is_p else y_n     # Activ edge on the channel side

                # gate: poly out to a contact one column right of the drain
                pad_y = edge - side * 450
                box(top, GATPOLY, x0 + 340, edge - side * 180, x0 + 470, pad_y)
                box(top, GATPOLY, x0 + 340, pad_y - 150, x0 + GATE + 150, pad_y + 150)
                square(top, CONT, x0 + GATE, pad_y, 160)
                box(top, METAL1, x0 + GATE - 145, pad_y - 160, x0 + GATE + 145, pad_y + 160)
                square(top, VIA1, x0 + GATE, pad_y, 190)
                columns.setdefault(x0 + GATE, []).append((nets["G"], pad_y))

                # source and drain: supplies run out to the rail, signals get a via at the channel end
                for key in ("L", "R"):
                    x = x0 + STRIP[key]
                    if nets[key] in SUPPLIES:
                        if nets[key] != ("VDD" if is_p else "VSS"):
                            raise ValueError(f"{instance} {name} has {nets[key]} on the wrong side")
                        box(top, METAL1, x - 80, edge, x + 80, vdd_bottom if is_p else vss_top)
                        continue
                    box(top, METAL1, x - 105, edge, x + 105, edge + side * 450)
                    via_y = edge + side * 145
                    square(top, VIA1, x, via_y, 190)
                    columns.setdefault(x, []).append((nets[key], via_y))
            slot += 1
    width = slot * SLOT

    # Metal2 drops to the tracks, one net a column
    spans = {}
    for x, vias in sorted(columns.items()):
        nets = {net for net, _ in vias}
        if len(nets) != 1:
            raise ValueError(f"column at {x} nm carries {sorted(nets)}")
        net = nets.pop()
        if net not in TRACKS:
            raise KeyError(f"{net} has no track")
        t = track_y[TRACKS[net]]
        ys = [y for _, y in vias] + [t]
        low, high = min(ys) - 145, max(ys) + 145
        if high - low < 750:
            high = low + 750
        box(top, METAL2, x - 100, low, x + 100, high)
        for level in range(3, UPPER.get(net, 3) + 1):
            square(top, VIAS[level], x, t, 190)
            if level < UPPER.get(net, 3):
                box(top, METALS[level], x - 375, t - 100, x + 375, t + 100)
        spans.setdefault(net, []).append(x)

    # Tracks, checked for overlaps where nets share one
    taken = {}
    for net, xs in spans.items():
        k, metal = TRACKS[net], METALS[UPPER.get(net, 3)]
        left, right = min(xs) - 145, max(xs) + 145
        if len(xs) == 1:
            right = left + 750
        for other, (a, b) in taken.get(k, {}).items():
            if left < b + 220 and a < right + 220 or UPPER.get(net, 3) != UPPER.get(other, 3):
                raise ValueError(f"{net} and {other} clash on track {k}")
        taken.setdefault(k, {})[net] = (left, right)
        box(top, metal, left, track_y[k] - 100, right, track_y[k] + 100)
        if net in PORTS:
            label(top, metal, net, left + 100, track_y[k])

    # Wells, implant and rails
    box(top, NWELL, -310, y_p - 310, width, vdd_bottom + RAIL + 1200)
    box(top, PSD, -180, y_p - 300, width - SLOT + 990, y_p + P_BAND + 300)
    box(top, METAL1, -300, vdd_bottom, width, vdd_bottom + RAIL)
    box(top, METAL1, -300, vss_top - RAIL, width, vss_top)
    label(top, METAL1, "VDD", width // 2, vdd_bottom + RAIL // 2)
    label(top, METAL1, "VSS", width // 2, vss_top - RAIL // 2)

    # Well and substrate ties under the rails, every four slots. The deck grows a buried layer 1 um inside
    # a wide NWell, and the nBuLay that each ntap1 brings must lie within it (NBL.a). The NWell therefore
    # reaches 1.2 um over the rail and the ties keep 1 um from its ends.
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "0.78u"})
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
    for x in range(1000, width - 2240, 4 * SLOT):
        top.insert(db.CellInstArray(ntap.cell_index(), db.Trans(x, vdd_bottom + 110)))
        top.insert(db.CellInstArray(ptap.cell_index(), db.Trans(x, vss_top - RAIL + 110)))

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    size = top.dbbox()
    print(f"{OUT}: {slot} slots, {size.width():.2f} x {size.height():.2f} um")


if __name__ == "__main__":
    main()
