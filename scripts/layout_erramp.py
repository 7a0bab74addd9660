#!/usr/bin/env python3
"""Error amplifier layout"""

import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# Placement, bottom row first
# Every device of the subcircuit appears here, and a device named n times is drawn as n
# equal units. dummy:DEV is one unit like those of DEV with every terminal on its bulk.
ROWS = [
    ("res", "xrloadh xrloadp"),
    ("n", "xsr1n xsr2n xsr3n xsr4n xeqn xpren xsf1n xsf2n xsf3n xsf4n xnbdio xcndio xcpsnk xrepn xtailn"),
    ("n", "dummy:xsink1 xsink1 xsink2 xsink1 xsink2 xsink1 xsink2 xsink1 xsink2 xsink1 xsink2 dummy:xsink1"),
    ("n", "dummy:xinnr xinnr xinnf xinnf xinnr dummy:xinnr xcasn1 xcasn2"),
    ("p", "xsr1p xsr2p xsr3p xsr4p xeqp xprep xsf1p xsf2p xsf3p xsf4p"
          " xbiasp xbiasn xnbsrc xcnsrc xcpdio xtailp xrepb"),
    ("p", "dummy:xtop1 xtop1 xtop2 dummy:xtop1 xcasp1 xcasp2 xrepa"),
    ("p", "dummy:xinpr xinpr xinpf xinpf xinpr xinpr xinpf xinpf xinpr dummy:xinpr"),
]

# Series segments of each resistor, equal in length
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
LABEL = 25

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}


def load_pcells():
    """Register the kit's SG13_dev PCell library."""
    sys.path.insert(0, str(KIT / "python"))
    sys.path.insert(0, str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit("layout: the SG13_dev PCell library did not load")


def value(text):
    """A SPICE number in metres, as nm."""
    scale = {"u": 1e3, "n": 1.0, "p": 1e-3, "m": 1e6}
    match = re.fullmatch(r"([0-9.]+)([unpm]?)", text)
    if not match:
        raise ValueError(f"layout: cannot read the size {text}")
    return round(float(match.group(1)) * scale.get(match.group(2), 1e9))


def read_subckt(path, name):
    """Ports and devices of one subcircuit."""
    lines, joined = path.read_text().splitlines(), []
    for line in lines:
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
        self.target.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.target.shapes(self.layout.layer(number, LABEL)).insert(db.Text(text, x, y))

    def via(self, layer, x, y):
        half = VIA // 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def pad(self, layer, x, y, size=WIRE, length=500):
        """A via landing, tall enough for the minimum metal area."""
        self.rect(layer, x - size // 2, y - length // 2, x + size // 2, y + length // 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"layout: the PCell {name} {params} was not made")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes(self, cell, layer):
        """Boxes of one layer inside a PCell, sorted by x."""
        boxes, found = [], cell.begin_shapes_rec(self.index[layer])
        while not found.at_end():
            if found.shape().is_box() or found.shape().is_polygon():
                boxes.append(found.shape().bbox().transformed(found.trans()))
            found.next()
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def place(self, cell, x, y):
        self.target.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))


def snap(x, grid=10):
    return int(round(x / grid)) * grid


class Unit:
    """One drawn piece of a device, with the M2 bars that carry its terminals."""

    def __init__(self, kind, device, nets, cell, width, height):
        self.kind, self.device, self.nets = kind, device, nets
        self.cell, self.width, self.height = cell, width, height
        self.x0 = 0
        self.stubs = []  # (net, x, y of the via to M3)


def mos_unit(drawing, name, device, units, dummy):
    """A unit of a MOS device: its fingers, gate bar and terminal bars."""
    params = device["params"]
    width, length, fingers = value(params["w"]), value(params["l"]), int(params.get("ng", "1"))
    if fingers % units:
        sys.exit(f"layout: {name} has {fingers} fingers, which do not split into {units} units")
    finger_width = width // fingers
    if finger_width * fingers != width:
        sys.exit(f"layout: {name} has w={params['w']}, which is no whole number of nm a finger")
    model = device["model"]
    pcell = drawing.pcell("pmosHV" if model.endswith("pmos") else "nmosHV", {
        "w": f"{finger_width * fingers // units / 1000:.3f}u",
        "l": f"{length / 1000:.3f}u", "ng": str(fingers // units)})
    drain, gate, source, bulk = device["nodes"]
    nets = {"a": source, "b": drain, "g": gate, "bulk": bulk}
    if dummy:
        nets = {"a": bulk, "b": bulk, "g": bulk, "bulk": bulk}
    active = drawing.shapes(pcell, "Activ")
    right = max(b.right for b in active)
    unit = Unit("pmos" if model.endswith("pmos") else "nmos", name, nets, pcell,
                max(right, UNIT_MIN), finger_width)
    unit.active_width = right
    return unit


def draw_mos(drawing, unit, y0):
    """Place a MOS unit with its active bottom at y0."""
    cell, height = unit.cell, unit.height
    offset = snap(unit.x0 + (unit.width - unit.active_width) / 2)
    drawing.place(cell, offset, y0)
    x0, x1 = unit.x0, unit.x0 + unit.width

    # Strap alternate diffusion stripes to the a and b bars
    stripes = [b for b in drawing.shapes(cell, "Metal1") if b.height() >= height - 10]
    bars = {"a": y0 + 300, "b": y0 + height - 300, "g": y0 + height + 330}
    for number, stripe in enumerate(stripes):
        x = offset + stripe.center().x
        y = bars["a" if number % 2 == 0 else "b"]
        drawing.pad("Metal1", x, y, 290, 290)
        drawing.via("Via1", x, y)
    for terminal in "ab":
        drawing.rect("Metal2", x0, bars[terminal] - WIRE // 2, x1, bars[terminal] + WIRE // 2)

    # Tie the gate fingers with a poly bar above the active
    fingers = [b for b in drawing.shapes(cell, "GatPoly") if b.height() > height]
    left, right = offset + fingers[0].left, offset + fingers[-1].right
    drawing.rect("GatPoly", left, y0 + height + 100, right, y0 + height + 500)
    for finger in fingers:
        x = offset + finger.center().x
        drawing.rect("Cont", x - 80, y0 + height + 250, x + 80, y0 + height + 410)
    drawing.rect("Metal1", left, y0 + height + 200, right, y0 + height + 460)
    drawing.via("Via1", (left + right) // 2, bars["g"])
    drawing.rect("Metal2", x0, bars["g"] - WIRE // 2, x1, bars["g"] + WIRE // 2)

    # Bring each bar up on its own M3 column
    for column, terminal in enumerate("abg"):
        unit.stubs.append((unit.nets[terminal], x0 + 300 + column * PITCH, bars[terminal]))


def res_unit(drawing, name, device):
    params = device["params"]
    count = SEGMENTS.get(name, 1)
    length = value(params["l"])
    if length % count or int(params.get("b", "0")) != 0:
        sys.exit(f"layout: {name} does not split into {count} straight segments")
    pcell = drawing.pcell(device["model"], {
        "w": params["w"], "l": f"{length // count / 1000:.3f}u", "b": "0",
        "NumberOfSegments": count, "SegmentConnection": "Serial"})
    first, second, bulk = device["nodes"]
    bounds = pcell.bbox()
    unit = Unit("res", name, {"p": first, "m": second, "bulk": bulk}, pcell, bounds.width(), bounds.height())
    unit.bounds = bounds
    unit.count = count
    return unit


def draw_res(drawing, unit, y0):
    """Place a resistor's segments and bring its two ends up."""
    cell, bounds = unit.cell, unit.bounds
    x, y = unit.x0 - bounds.left, y0 - bounds.bottom
    drawing.place(cell, x, y)
    pins = [b for b in drawing.shapes(cell, "Metal1") if b.width() < 600]
    lowest = min(b.bottom for b in pins)
    highest = max(b.top for b in pins)
    first = [b for b in pins if b.left == min(p.left for p in pins)]
    last = [b for b in pins if b.left == max(p.left for p in pins)]

    # The chain ends at the bottom of both end segments when the count is even
    ends = [min(first, key=lambda b: b.bottom), (min if unit.count % 2 == 0 else max)(last, key=lambda b: b.bottom)]
    for terminal, box in zip("pm", ends):
        cx, cy = x + box.center().x, y + box.center().y
        drawing.via("Via1", cx, cy)
        drawing.pad("Metal2", cx, cy)
        unit.stubs.append((unit.nets[terminal], cx, cy))
    unit.top = y + highest
    unit.bottom = y + lowest


def draw_row(drawing, kind, units, number):
    """Draw one row in its own cell, with its base at y = 0; returns (cell, stubs, bottom, top, right)."""
    cell = drawing.layout.create_cell(f"erramp_row{number}")
    drawing.target = cell
    stubs = []
    if kind == "res":
        cursor = 0
        for unit in units:
            unit.x0 = cursor
            cursor += unit.width + RES_GAP
            draw_res(drawing, unit, 0)
            stubs += unit.stubs
        drawing.target = drawing.top
        return cell, stubs, min(u.bottom for u in units), max(u.top for u in units), cursor - RES_GAP

    # Group units by bulk, one well each in a PMOS row
    height = max(unit.height for unit in units)
    groups, cursor = [], 0
    for unit in units:
        bulk = unit.nets["bulk"]
        if groups and groups[-1][0] != bulk and kind == "n":
            sys.exit(f"layout: row {number} mixes NMOS bulks {groups[-1][0]} and {bulk}")
        if not groups or groups[-1][0] != bulk:
            if groups:
                cursor += TAP_MARGIN - UNIT_GAP
                groups[-1][2] = cursor
                cursor += WELL_GAP
            groups.append([bulk, cursor, None])
            cursor += TAP_MARGIN
        unit.x0 = cursor
        cursor += unit.width + UNIT_GAP
        draw_mos(drawing, unit, 0)
        stubs += unit.stubs
    cursor += TAP_MARGIN - UNIT_GAP
    groups[-1][2] = cursor

    # Tie each well, or the substrate, with strips below and above the devices
    # The two strips meet through M2 at both ends of the group, so no P+ or N+ point
    # lies farther than half a row from a tie.
    strips = (-2200, height + 1200)
    for bulk, left, right in groups:
        tap = drawing.pcell("ntap1" if kind == "p" else "ptap1", {
            "w": f"{(right - left - 1400) / 1000:.3f}u", "l": "1.000u"})
        for strip in strips:
            drawing.place(tap, left + 700, strip)
        for x in (left + 1100, right - 1100):
            for strip in strips:
                drawing.via("Via1", x, strip + 500)
            drawing.rect("Metal2", x - WIRE // 2, strips[0] + 250, x + WIRE // 2, strips[1] + 750)
            stubs.append((bulk, x, strips[1] + 500))
        if kind == "p":
            drawing.rect("NWell", left, strips[0] - 620, right, strips[1] + 1000 + 620)
            drawing.rect("pSD", left + TAP_MARGIN - 180, -400, right - TAP_MARGIN + 180, height + 600)
    drawing.target = drawing.top
    if kind == "p":
        return cell, stubs, strips[0] - 620, strips[1] + 1000 + 620, cursor
    return cell, stubs, strips[0] - 30, strips[1] + 1000 + 30, cursor


def pack(segments):
    """Left-edge packing of (net, x0, x1) into tracks; returns {net: track}."""
    ends, tracks = [], {}
    for net, x0, x1 in sorted(segments, key=lambda s: (s[1], s[2])):
        for number, end in enumerate(ends):
            if x0 - end >= 2 * 300 + 300:
                ends[number] = x1
                tracks[net] = number
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks, len(ends)


def build(netlist, gds):
    load_pcells()
    ports, devices = read_subckt(netlist, "erramp")
    devices = {name: d for name, d in devices.items() if d["model"] != "cparasitic"}
    drawing = Drawing()

    # Check the table against the netlist
    named = [t for _, row in ROWS for t in row.split() if not t.startswith("dummy:")]
    missing = sorted(set(devices) - set(named))
    unknown = sorted(set(named) - set(devices))
    if missing or unknown:
        sys.exit(f"layout: placement table and netlist differ (unplaced {missing}, unknown {unknown})")
    counts = {name: named.count(name) for name in devices}

    # Draw each row in its own cell
    rows = []
    for number, (kind, text) in enumerate(ROWS):
        units = []
        for token in text.split():
            name = token.split(":", 1)[-1]
            if kind == "res":
                units.append(res_unit(drawing, name, devices[name]))
            else:
                units.append(mos_unit(drawing, name, devices[name], counts[name], token.startswith("dummy:")))
        rows.append(draw_row(drawing, kind, units, number))
        print(f"layout: row {number} ({kind}) holds {len(units)} units")

    # Give each net that spans rows a vertical M5 trunk of its own
    spans = {}
    for number, (_, stubs, _, _, _) in enumerate(rows):
        for net, x, _ in stubs:
            low, high, xs = spans.get(net, (number, number, []))
            spans[net] = (min(low, number), max(high, number), xs + [x])
    trunks, taken = {}, []
    for net in sorted(spans, key=lambda n: -(spans[n][1] - spans[n][0])):
        low, high, xs = spans[net]
        if low == high:
            continue
        xs = sorted(xs)
        centre = (xs[len(xs) // 2] // PITCH) * PITCH + PITCH // 2
        for step in range(400):
            x = centre + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
            if x > 0 and not any(t == x and not (high < l or low > h) for t, l, h in taken):
                break
        taken.append((x, low, high))
        trunks[net] = x

    # Pack each channel's nets into M4 tracks
    channels = []
    for number, (_, stubs, _, _, _) in enumerate(rows):
        extent = {}
        for net, x, _ in stubs:
            x0, x1 = extent.get(net, (x, x))
            extent[net] = (min(x0, x), max(x1, x))
        for net in extent:
            if net in trunks:
                x0, x1 = extent[net]
                extent[net] = (min(x0, trunks[net]), max(x1, trunks[net]))
        tracks, count = pack([(net, x0, x1) for net, (x0, x1) in extent.items()])
        channels.append((extent, tracks, count))

    # Stack the rows, each above the channel of the one below
    bases, track_y, base = [], [], -rows[0][2]
    for number, ((cell, _, bottom, top, _), (_, tracks, count)) in enumerate(zip(rows, channels)):
        bases.append(base)
        drawing.place(cell, 0, base)
        first = base + top + PITCH
        track_y.append({net: first + track * PITCH + PITCH // 2 for net, track in tracks.items()})
        ceiling = first + count * PITCH
        if number + 1 < len(rows):
            base = max(ceiling + 300, base + top + ROW_CLEAR) - rows[number + 1][2]

    # Route stubs up to their tracks, and tracks to trunks
    for number, (_, stubs, _, _, _) in enumerate(rows):
        extent, _, _ = channels[number]
        for net, x, y in stubs:
            y += bases[number]
            ty = track_y[number][net]
            drawing.via("Via2", x, y)
            drawing.rect("Metal3", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, ty + WIRE // 2)
            drawing.via("Via3", x, ty)
        for net, (x0, x1) in extent.items():
            ty = track_y[number][net]
            drawing.rect("Metal4", x0 - 300, ty - WIRE // 2, x1 + 300, ty + WIRE // 2)
            if net in trunks:
                drawing.via("Via4", trunks[net], ty)
    for net, x in trunks.items():
        low, high, _ = spans[net]
        y0, y1 = track_y[low][net], track_y[high][net]
        drawing.rect("Metal5", x - WIRE // 2, y0 - 200, x + WIRE // 2, y1 + 200)

    # Cover every MOS row with thick gate oxide
    mos = [n for n, (kind, _) in enumerate(ROWS) if kind != "res"]
    right = max(r[4] for r in rows)
    drawing.rect("ThickGateOx", -1000, bases[mos[0]] + rows[mos[0]][2] - 1000,
                 right + 1000, bases[mos[-1]] + rows[mos[-1]][3] + 1000)

    # Label every port on its track
    for port in ports:
        number = next((n for n, c in enumerate(channels) if port in c[0]), None)
        if number is None:
            sys.exit(f"layout: the port {port} reaches no device")
        x0, x1 = channels[number][0][port]
        drawing.label("Metal4", port, (x0 + x1) // 2, track_y[number][port])

    gds.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(gds))
    box = drawing.top.dbbox()
    devices_drawn = sum(1 for _ in devices)
    print(f"layout: {devices_drawn} devices, {box.width():.1f} x {box.height():.1f} um, written to {gds}")


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "erramp.gds"
    build(ROOT / "spice" / "erramp.spice", out)
