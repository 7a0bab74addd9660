#!/usr/bin/env python3
"""Error amplifier layout"""

import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# Placement, bottom row first
# Every device of the subcircuit is named here, and a device named n times is drawn as n
# equal units. dummy:DEV is a unit like those of DEV with every terminal on its bulk.
ROWS = [
    ("res", "xrloadh xrloadp"),
    ("n", "xsr1n xsr2n xsr3n xsr4n xeqn xpren xsf1n xsf2n xsf3n xsf4n xnbdio xcndio xcpsnk xrepn xtailn"),
    ("n", "xpsel1 xpsel2 xpsel3 xpsel4 xprec xpgnd1 xpgnd2 xpgnd3 xpgnd4"),
    ("n", "dummy:xsink1 xsink1 xsink2 xsink1 xsink2 xsink1 xsink2 xsink1 xsink2 xsink1 xsink2 dummy:xsink1"),
    ("n", "dummy:xinnr xinnr xinnf xinnf xinnr dummy:xinnr xcasn1 xcasn2"),
    ("p", "xsr1p xsr2p xsr3p xsr4p xeqp xprep xsf1p xsf2p xsf3p xsf4p"
          " xbiasp xbiasn xnbsrc xcnsrc xcpdio xtailp xrepb"),
    ("p", "dummy:xtop1 xtop1 xtop2 dummy:xtop1 xcasp1 xcasp2 xrepa"),
    ("p", "dummy:xinpr xinpr xinpf xinpf xinpr xinpr xinpf xinpf xinpr dummy:xinpr"),
]

# Straight segments of each resistor, in series
SEGMENTS = {"xrloadh": 4, "xrloadp": 20}

# Wires and spacings (nm)
WIRE = 300
VIA = 190
PITCH = 600
UNIT_GAP = 600
UNIT_MIN = 2100
TAP_MARGIN = 1800
WELL_GAP = 4500
ROW_CLEAR = 3000
RES_GAP = 4000
STRIP_BELOW = -2200
STRIP_ABOVE = 1200
STRIP = 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
LABEL_TYPE = 25


def load_pcells():
    sys.path.insert(0, str(KIT / "python"))
    sys.path.insert(0, str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))
    # The kit's PCell library writes each preprocessed module as a fixed name in the
    # temporary folder and removes it, so two builds at once (the planted faults) race;
    # a private folder for the import keeps them apart.
    shared_tmp = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="modrail-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared_tmp
    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit("layout: the SG13_dev PCell library did not load")


def nanometres(text):
    match = re.fullmatch(r"([0-9.]+)([unpm]?)", text)
    if not match:
        sys.exit(f"layout: cannot read the size {text}")
    scale = {"u": 1e3, "n": 1.0, "p": 1e-3, "m": 1e6, "": 1e9}[match.group(2)]
    return round(float(match.group(1)) * scale)


def microns(length):
    return f"{length / 1000:.3f}u"


def read_subckt(path, name):
    """Ports and devices of one subcircuit."""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, devices, inside = None, {}, False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices[words[0]] = {"model": nodes[-1], "nodes": nodes[:-1], "params": params}
    if ports is None:
        sys.exit(f"layout: no subcircuit {name} in {path}")
    return ports, devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("erramp")
        self.target = self.top
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.target.shapes(self.index[layer]).insert(box)

    def via(self, layer, x, y):
        self.rect(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def landing(self, layer, x, y, width=WIRE, height=500):
        # 0.3 by 0.5 um keeps a lone landing above the minimum metal area
        self.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, layer, text, x, y):
        self.target.shapes(self.layout.layer(LAYERS[layer][0], LABEL_TYPE)).insert(db.Text(text, x, y))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"layout: the PCell {name} {params} was not made")
            self.pcells[key] = cell
        return self.pcells[key]

    def boxes(self, cell, layer):
        found, result = cell.begin_shapes_rec(self.index[layer]), []
        while not found.at_end():
            if not found.shape().is_text():
                result.append(found.shape().bbox().transformed(found.trans()))
            found.next()
        return sorted(result, key=lambda box: (box.left, box.bottom))

    def place(self, cell, x, y):
        self.target.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))


@dataclass
class Unit:
    """One drawn piece of a device; stubs are (net, x, y) where a terminal rises on M3."""
    kind: str
    nets: dict
    cell: object
    width: int
    height: int
    extent: int = 0
    x0: int = 0
    stubs: list = field(default_factory=list)
    segments: int = 1


@dataclass
class Row:
    cell: object
    stubs: list
    bottom: int
    top: int
    right: int


def mos_unit(drawing, name, device, units, dummy):
    params = device["params"]
    width, length = nanometres(params["w"]), nanometres(params["l"])
    fingers = int(params.get("ng", "1"))
    if fingers % units or width % fingers:
        sys.exit(f"layout: {name} (w={params['w']} ng={fingers}) does not split into {units} equal units")
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    cell = drawing.pcell(kind + "HV", {
        "w": microns(width // units), "l": microns(length), "ng": str(fingers // units)})
    drain, gate, source, bulk = device["nodes"]
    nets = {"a": source, "b": drain, "g": gate, "bulk": bulk}
    if dummy:
        nets = dict.fromkeys(nets, bulk)
    extent = max(box.right for box in drawing.boxes(cell, "Activ"))
    return Unit(kind, nets, cell, max(extent, UNIT_MIN), width // fingers, extent)


def draw_mos(drawing, unit):
    cell, height = unit.cell, unit.height
    offset = unit.x0 + (unit.width - unit.extent) // 2 // 10 * 10
    drawing.place(cell, offset, 0)
    x0, x1 = unit.x0, unit.x0 + unit.width
    bars = {"a": 300, "b": height - 300, "g": height + 330}

    # Strap alternate diffusion stripes to the a and b bars
    stripes = [box for box in drawing.boxes(cell, "Metal1") if box.height() >= height - 10]
    for number, stripe in enumerate(stripes):
        x, y = offset + stripe.center().x, bars["ab"[number % 2]]
        drawing.landing("Metal1", x, y, 290, 290)
        drawing.via("Via1", x, y)

    # Tie the gate fingers with a contacted poly bar above the active
    fingers = [box for box in drawing.boxes(cell, "GatPoly") if box.height() > height]
    left, right = offset + fingers[0].left, offset + fingers[-1].right
    drawing.rect("GatPoly", left, height + 100, right, height + 500)
    for finger in fingers:
        x = offset + finger.center().x
        drawing.rect("Cont", x - 80, height + 250, x + 80, height + 410)
    drawing.rect("Metal1", left, height + 200, right, height + 460)
    drawing.via("Via1", (left + right) // 2, bars["g"])

    # Run each terminal bar across the unit and raise it on its own M3 column
    for column, terminal in enumerate("abg"):
        drawing.rect("Metal2", x0, bars[terminal] - WIRE // 2, x1, bars[terminal] + WIRE // 2)
        unit.stubs.append((unit.nets[terminal], x0 + 300 + column * PITCH, bars[terminal]))


def res_unit(drawing, name, device):
    params = device["params"]
    count, length = SEGMENTS.get(name, 1), nanometres(params["l"])
    if length % count or int(params.get("b", "0")) != 0:
        sys.exit(f"layout: {name} (l={params['l']}) does not split into {count} straight segments")
    cell = drawing.pcell(device["model"], {
        "w": params["w"], "l": microns(length // count), "b": "0",
        "NumberOfSegments": count, "SegmentConnection": "Serial"})
    first, second, bulk = device["nodes"]
    bounds = cell.bbox()
    unit = Unit("res", {"p": first, "m": second, "bulk": bulk}, cell, bounds.width(), bounds.height())
    unit.segments = count
    return unit


def draw_res(drawing, unit):
    bounds = unit.cell.bbox()
    x, y = unit.x0 - bounds.left, -bounds.bottom
    drawing.place(unit.cell, x, y)

    # Take the chain's ends from the heads of the first and last segments
    # The serial PCell joins segments alternately at top and bottom, so with an even count
    # both ends are bottom heads.
    heads = [box for box in drawing.boxes(unit.cell, "Metal1") if box.width() < 600]
    first = [box for box in heads if box.left == heads[0].left]
    last = [box for box in heads if box.left == heads[-1].left]
    last_end = min if unit.segments % 2 == 0 else max
    ends = [min(first, key=lambda box: box.bottom), last_end(last, key=lambda box: box.bottom)]
    for terminal, box in zip("pm", ends):
        cx, cy = x + box.center().x, y + box.center().y
        drawing.via("Via1", cx, cy)
        drawing.landing("Metal2", cx, cy)
        unit.stubs.append((unit.nets[terminal], cx, cy))


def draw_resistor_row(drawing, units, cell):
    cursor = 0
    for unit in units:
        unit.x0 = cursor
        cursor += unit.width + RES_GAP
        draw_res(drawing, unit)
    stubs = [stub for unit in units for stub in unit.stubs]
    return Row(cell, stubs, 0, max(unit.height for unit in units), cursor - RES_GAP)


def draw_mos_row(drawing, kind, units, cell, number):
    # Group the units by bulk, one well to each group in a PMOS row
    height = max(unit.height for unit in units)
    groups, cursor = [], 0
    for unit in units:
        bulk = unit.nets["bulk"]
        if groups and groups[-1][0] != bulk:
            if kind == "n":
                sys.exit(f"layout: row {number} mixes NMOS bulks {groups[-1][0]} and {bulk}")
            cursor += TAP_MARGIN - UNIT_GAP
            groups[-1][2] = cursor
            cursor += WELL_GAP
        if not groups or groups[-1][0] != bulk:
            groups.append([bulk, cursor, None])
            cursor += TAP_MARGIN
        unit.x0 = cursor
        cursor += unit.width + UNIT_GAP
        draw_mos(drawing, unit)
    cursor += TAP_MARGIN - UNIT_GAP
    groups[-1][2] = cursor
    stubs = [stub for unit in units for stub in unit.stubs]

    # Tie each group with strips below and above its devices
    # M2 joins the two strips at both ends, so no diffusion lies farther than half a row
    # from a tie.
    strips = (STRIP_BELOW, height + STRIP_ABOVE)
    for bulk, left, right in groups:
        tap = drawing.pcell("ntap1" if kind == "p" else "ptap1", {
            "w": microns(right - left - 1400), "l": microns(STRIP)})
        for strip in strips:
            drawing.place(tap, left + 700, strip)
        for x in (left + 1100, right - 1100):
            for strip in strips:
                drawing.via("Via1", x, strip + STRIP // 2)
            drawing.rect("Metal2", x - WIRE // 2, strips[0] + 250, x + WIRE // 2, strips[1] + 750)
            stubs.append((bulk, x, strips[1] + STRIP // 2))
        if kind == "p":
            drawing.rect("NWell", left, strips[0] - 620, right, strips[1] + STRIP + 620)
            drawing.rect("pSD", left + TAP_MARGIN - 180, -400, right - TAP_MARGIN + 180, height + 600)
    margin = 620 if kind == "p" else 30
    return Row(cell, stubs, strips[0] - margin, strips[1] + STRIP + margin, cursor)


def place_trunks(rows):
    """An M5 column for every net that spans rows; no two trunks share a column and a channel."""
    spans = {}
    for number, row in enumerate(rows):
        for net, x, _ in row.stubs:
            low, high, xs = spans.get(net, (number, number, []))
            spans[net] = (min(low, number), max(high, number), xs + [x])
    trunks, taken = {}, []
    for net in sorted(spans, key=lambda name: spans[name][0] - spans[name][1]):
        low, high, xs = spans[net]
        if low == high:
            continue
        centre = sorted(xs)[len(xs) // 2] // PITCH * PITCH + PITCH // 2
        for step in range(1000):
            x = centre + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
            if x > 0 and not any(t == x and low <= h and high >= lo for t, lo, h in taken):
                break
        taken.append((x, low, high))
        trunks[net] = (x, low, high)
    return trunks


def pack_tracks(row, trunks):
    """Left-edge packing of the row's nets into M4 tracks; returns ({net: (x0, x1)}, {net: track}, count)."""
    extent = {}
    for net, x, _ in row.stubs:
        x0, x1 = extent.get(net, (x, x))
        extent[net] = (min(x0, x), max(x1, x))
    for net, (x, _, _) in trunks.items():
        if net in extent:
            extent[net] = (min(extent[net][0], x), max(extent[net][1], x))
    ends, tracks = [], {}
    for net, (x0, x1) in sorted(extent.items(), key=lambda item: item[1]):
        track = next((n for n, end in enumerate(ends) if x0 - end >= 900), len(ends))
        if track == len(ends):
            ends.append(x1)
        ends[track] = x1
        tracks[net] = track
    return extent, tracks, len(ends)


def build(netlist, gds):
    load_pcells()
    ports, devices = read_subckt(netlist, "erramp")
    drawing = Drawing()

    # Check the table against the netlist
    named = [token for _, text in ROWS for token in text.split() if not token.startswith("dummy:")]
    missing, unknown = sorted(set(devices) - set(named)), sorted(set(named) - set(devices))
    if missing or unknown:
        sys.exit(f"layout: the placement and the netlist differ (unplaced {missing}, unknown {unknown})")

    # Draw each row in a cell of its own, based at y = 0
    rows, drawn = [], 0
    for number, (kind, text) in enumerate(ROWS):
        cell = drawing.layout.create_cell(f"erramp_row{number}")
        drawing.target = cell
        units = []
        for token in text.split():
            name = token.split(":", 1)[-1]
            if kind == "res":
                units.append(res_unit(drawing, name, devices[name]))
            else:
                units.append(mos_unit(drawing, name, devices[name], named.count(name), token.startswith("dummy:")))
        drawn += len(units)
        if kind == "res":
            rows.append(draw_resistor_row(drawing, units, cell))
        else:
            rows.append(draw_mos_row(drawing, kind, units, cell, number))
        drawing.target = drawing.top
        print(f"layout: row {number} ({kind}) holds {len(units)} units")

    # Plan the trunks and each channel's tracks
    trunks = place_trunks(rows)
    channels = [pack_tracks(row, trunks) for row in rows]

    # Stack the rows, each above the channel of the one below
    bases, track_y, base = [], [], -rows[0].bottom
    for number, (row, (_, tracks, count)) in enumerate(zip(rows, channels)):
        bases.append(base)
        drawing.place(row.cell, 0, base)
        first = base + row.top + PITCH
        track_y.append({net: first + track * PITCH + PITCH // 2 for net, track in tracks.items()})
        if number + 1 < len(rows):
            ceiling = first + count * PITCH
            base = max(ceiling + 300, base + row.top + ROW_CLEAR) - rows[number + 1].bottom

    # Route every stub up to its track, and every track to its trunk
    for number, row in enumerate(rows):
        extent, _, _ = channels[number]
        for net, x, y in row.stubs:
            y, track = y + bases[number], track_y[number][net]
            drawing.via("Via2", x, y)
            drawing.rect("Metal3", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, track + WIRE // 2)
            drawing.via("Via3", x, track)
        for net, (x0, x1) in extent.items():
            track = track_y[number][net]
            drawing.rect("Metal4", x0 - 300, track - WIRE // 2, x1 + 300, track + WIRE // 2)
            if net in trunks:
                drawing.via("Via4", trunks[net][0], track)
    for net, (x, low, high) in trunks.items():
        drawing.rect("Metal5", x - WIRE // 2, track_y[low][net] - 200, x + WIRE // 2, track_y[high][net] + 200)

    # Cover the MOS rows with thick gate oxide
    mos = [number for number, (kind, _) in enumerate(ROWS) if kind != "res"]
    right = max(row.right for row in rows)
    drawing.rect("ThickGateOx", -1000, bases[mos[0]] + rows[mos[0]].bottom - 1000,
                 right + 1000, bases[mos[-1]] + rows[mos[-1]].top + 1000)

    # Label every port on its track
    for port in ports:
        number = next((n for n, channel in enumerate(channels) if port in channel[0]), None)
        if number is None:
            sys.exit(f"layout: the port {port} reaches no device")
        x0, x1 = channels[number][0][port]
        drawing.label("Metal4", port, (x0 + x1) // 2, track_y[number][port])

    gds.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(gds))
    box = drawing.top.dbbox()
    print(f"layout: {len(devices)} devices in {drawn} units, {box.width():.1f} x {box.height():.1f} um, "
          f"written to {gds}")


if __name__ == "__main__":
    build(ROOT / "spice" / "erramp.spice",
          Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "erramp.gds")
