"""Layout of vouqa_core on IHP SG13G2, drawn with klayout.db and the kit's PCells."""

import os
import sys


def chain(count, taps):
    """Nets along a chain of count bars in series, None inside."""
    return [taps.get(index) for index in range(count + 1)]


# Sizes and unit counts, as in the core's schematic (w and l in um)

# MOS (w, l, fingers); a pair's two devices are alike
OTA = {
    "ota1": {
        "input": (256, 1, 64), "ncasc": (320, 0.5, 64), "pcasc": (640, 0.3, 128),
        "psource": (2560, 2, 320), "tail": (384, 2, 48), "triode": (20.64, 6.2, 24), "feed": None,
    },
    "ota2": {
        "input": (128, 1, 32), "ncasc": (160, 0.5, 32), "pcasc": (320, 0.3, 64),
        "psource": (1280, 2, 160), "tail": (192, 2, 24), "triode": (10.32, 6.2, 12), "feed": (48, 4, 4),
    },
}

# bias devices: kind, drain, gate, source, w, l, fingers
BIAS = {
    "XMB0": ("n", "IBIAS", "IBIAS", "VSS", 64, 2, 8),
    "XMB2": ("p", "PCD", "PCD", "VDD", 12, 0.3, 3),
    "XMB3": ("n", "VBPC", "IBIAS", "VSS", 32, 2, 4),
    "XMR1": ("n", "RD", "VCMIN", "RT", 32, 1, 8),
    "XMR3": ("n", "VBP", "VBNC", "RD", 40, 0.5, 8),
    "XMR5": ("p", "VBP", "VBPC", "RPS", 80, 0.3, 16),
    "XMR7": ("p", "RPS", "VBP", "VDD", 320, 2, 40),
    "XMR9": ("n", "RT", "IBIAS", "VSS", 24, 2, 3),
    "XMR10": ("n", "RT", "VCMREF", "VSS", 2.58, 6.2, 3),
    "XML7": ("p", "ZR", "VBL", "VDD", 12, 4, 1),
    "XMLA1": ("n", "LA", "ZR", "LT", 8, 1, 2),
    "XMLA2": ("n", "VBL", "VCMREF", "LT", 8, 1, 2),
    "XMLA3": ("p", "LA", "LA", "VDD", 4, 1, 1),
    "XMLA4": ("p", "VBL", "LA", "VDD", 4, 1, 1),
    "XMLA5": ("n", "LT", "IBIAS", "VSS", 32, 2, 4),
    "XMB4": ("n", "BG4", "IBIAS", "VSS", 64, 2, 8),
    "XMB7": ("n", "VBG", "VBC", "BG4", 64, 4, 8),
    "XMB8": ("n", "VBC", "VBC", "BGR", 8, 4, 1),
    "XMB9": ("p", "VBC", "PCD", "VDD", 4, 1, 1),
    "XMB10": ("n", "BGR", "BGR", "VSS", 8, 2, 1),
    "XMB5": ("p", "VBG", "VBG", "VDD", 24, 4, 16),
    "XMB6": ("p", "IBGMC", "VBG", "VDD", 24, 4, 16),
    "XMS1": ("p", "VBPS", "VBP", "VDD", 48, 2, 6),
    "XMS2": ("n", "VBPS", "IBIAS", "VSS", 8, 2, 1),
    "XMS3": ("p", "VSS", "VBPS", "VBP", 10, 0.5, 2),
}

# resistors of both paths from one unit bar: P and N nets, stages in series, bars in parallel a stage
UNIT_BAR = (2, 19.07)
RESISTORS = [
    ("in1", ("INP", "MIP"), ("INN", "MIN"), 2, 1),
    ("in2", ("MIP", "S1P"), ("MIN", "S1N"), 2, 1),
    ("fb", ("DACN", "S1P"), ("DACP", "S1N"), 4, 1),
    ("lp", ("X1P", "YP"), ("X1N", "YN"), 3, 1),
    ("fbc", ("DACN", "S2P"), ("DACP", "S2N"), 8, 1),
    ("leak", ("S2P", "ZN"), ("S2N", "ZP"), 5, 1),
    ("dummyin", ("S2P", "VSS"), ("S2N", "VSS"), 10, 1),
    ("dummyout", ("ZP", "DOPY"), ("ZN", "DONY"), 10, 1),
]

# long bars, not from the unit: (w, l) and the nets along each folded chain
RESONATOR = [
    ((0.5, 95.5), chain(16, {0: "X2P", 16: "S1N"})),
    ((0.5, 95.5), chain(16, {0: "X2N", 16: "S1P"})),
]
LADDERS = [
    ((1, 38.9), chain(16, {0: "VREFP", 8: "VCMIN", 16: "VREFN"})),
    ((1, 38.9), chain(26, {0: "VREFP", 6: "VBNC2", 7: "VBNC", 26: "VREFN"})),
    ((1, 155.5), chain(2, {0: "VDD", 2: "VCMREF"})),
    ((1, 155.5), chain(6, {0: "VREFP", 6: "VCMREF"})),
    ((1, 155.5), chain(3, {0: "VCMREF", 3: "VSS"})),
    ((1, 40), chain(2, {0: "PCD", 2: "VBPC"})),
    ((2, 96.5), chain(4, {0: "ZR", 4: "SR"})),
    ((2, 96.5), chain(8, {0: "SR", 8: "VSS"})),
    ((2, 247.4), chain(5, {0: "SR", 5: "VREFP"})),
    ((2, 247.4), chain(5, {0: "SR", 5: "VREFN"})),
]

# capacitors from one unit: matched pairs a half turn apart, as P (top, bottom), N (top, bottom),
# pairs and side in um; then the bias capacitors, also two a half turn apart, at the array's edge
UNIT_CAP = 38
CAPS = [
    ("c1", ("S1P", "X1N"), ("S1N", "X1P"), 6, UNIT_CAP),
    ("lp", ("YP", "VSS"), ("YN", "VSS"), 5, UNIT_CAP),
    ("cc", ("S2P", "ZN"), ("S2N", "ZP"), 3, UNIT_CAP),
    ("dummyout", ("DOPY", "VSS"), ("DONY", "VSS"), 2, UNIT_CAP),
    ("in", ("MIP", "MIN"), ("MIN", "MIP"), 4, UNIT_CAP),
    ("vbp", ("VBP", "VDD"), ("VBP", "VDD"), 2, UNIT_CAP),
]
SINGLE_CAPS = [("VBP", "VDD", UNIT_CAP), ("VDD", "VBL", UNIT_CAP), ("VBNC", "VSS", UNIT_CAP),
               ("VBNC2", "VSS", UNIT_CAP), ("VCMIN", "VSS", UNIT_CAP), ("VCMREF", "VSS", UNIT_CAP)]
ARRAY_COLUMNS = 10

# floorplan
PIECE_LENGTH = 36.0
OTA_GAP = 3.0
CHANNEL = 10.0
OVERHANG = 25.0
STACK_GAP = 1.5
BIAS_WIDTH = 70.0
BIAS_GAP = 4.0

KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")
for folder in ("python", "python/pycell4klayout-api/source/python"):
    sys.path.append(os.path.join(KIT, folder))
import klayout.db as db  # noqa: E402

if "SG13_dev" not in db.Library.library_names():
    try:
        import sg13g2_pycell_lib  # noqa: E402,F401
    except ImportError as error:
        # KLayout exits with 0 on sys.exit(text), so the message and the code go separately
        print(f"core.py: the kit's PCell library did not load from {KIT}: {error}", file=sys.stderr)
        sys.exit(1)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
GRID = 0.005


def snap(value):
    return int(round(value / GRID)) * 5


class Drawing:
    """One flat cell with PCell instances and wires."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pcells = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer[layer]).insert(box)

    def label(self, metal, net, x, y, half=0.3):
        number = LAYERS[metal][0]
        pin = self.layout.layer(number, 2)
        text = self.layout.layer(number, 25)
        self.top.shapes(pin).insert(db.Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))
        self.top.shapes(text).insert(db.Text(net, db.Trans(db.Point(snap(x), snap(y)))))
        self.top.shapes(pin).insert(db.Text(net, db.Trans(db.Point(snap(x), snap(y)))))

    def pcell(self, kind, x, y, rotation=0, **parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", dict(parameters))
            if cell is None:
                raise RuntimeError(f"PCell {kind} did not load")
            self.pcells[key] = cell
        cell = self.pcells[key]
        trans = db.Trans(rotation, False, snap(x), snap(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def cut(self, layer, x, y, size):
        half = int(round(size * 500))
        cx, cy = snap(x), snap(y)
        self.top.shapes(self.layer[layer]).insert(db.Box(cx - half, cy - half, cx + half, cy + half))

    def via(self, x, y, bottom, top):
        """Via stack between two metals, with 0.1 um pads on every metal."""
        low, high = sorted((METALS.index(bottom), METALS.index(top)))
        for level in range(low, high + 1):
            self.rect(METALS[level], x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        for level in range(low, high):
            self.cut(CUTS[level], x, y, 0.19)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


class Mos:
    """A kit MOS with its gate strap below, a drain strap over the channel and a source bar above,
    each on Metal2 along the whole device (and reach beyond it)."""

    def __init__(self, drawing, kind, x, y, w, l, fingers, gate, drain, source, reach=0.0):
        self.nets = {"g": gate, "d": drain, "s": source}
        drawing.pcell("nmos" if kind == "n" else "pmos", x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers))
        ws = w / fingers
        pitch = l + 0.38
        stripes = [x + i * pitch + 0.15 for i in range(fingers + 1)]
        gates = [x + i * pitch + 0.34 + l / 2 for i in range(fingers)]

        # gate strap
        drawing.rect("GatPoly", gates[0] - l / 2, y - 0.48, gates[-1] + l / 2, y - 0.18)
        for center in gates:
            drawing.cut("Cont", center, y - 0.33, 0.16)
        left, right = x + 0.05, x + fingers * pitch + 0.25
        drawing.rect("Metal1", left, y - 0.46, right, y - 0.20)
        for position in self.along(left, right):
            drawing.cut("Via1", position, y - 0.33, 0.19)
        drawing.rect("Metal2", left - reach, y - 0.52, right + reach, y - 0.23)
        self.gate_y = y - 0.33

        # drain strap over the channel
        half = max(0.145, min(0.5, ws / 2 - 0.2))
        rows = max(1, int((2 * half - 0.1 + 0.22) / 0.41))
        middle = y + ws / 2
        drains = stripes[1::2]
        for center in drains:
            extent = (rows - 1) * 0.205 + 0.145
            drawing.rect("Metal1", center - 0.145, middle - extent, center + 0.145, middle + extent)
            for row in range(rows):
                drawing.cut("Via1", center, middle - (rows - 1) * 0.205 + row * 0.41, 0.19)
        half = max(half, (rows - 1) * 0.205 + 0.145)
        drawing.rect("Metal2", left - reach, middle - half, right + reach, middle + half)
        self.drain_y = middle

        # source bar above
        sources = stripes[0::2]
        for center in sources:
            drawing.rect("Metal1", center - 0.08, y + ws - 0.01, center + 0.08, y + ws + 0.3)
        drawing.rect("Metal1", left, y + ws + 0.3, right, y + ws + 0.7)
        for position in self.along(left, right):
            drawing.cut("Via1", position, y + ws + 0.5, 0.19)
        drawing.rect("Metal2", left - reach, y + ws + 0.3, right + reach, y + ws + 0.7)
        self.span = (left - reach + 0.25, right + reach - 0.25)
        self.source_y = y + ws + 0.5

    @staticmethod
    def along(left, right):
        count = max(1, int((right - left - 0.3) / 0.6) + 1)
        start = (left + right) / 2 - (count - 1) * 0.3
        return [start + index * 0.6 for index in range(count)]

    def pin(self, terminal):
        """Span of the terminal's strap in x, and its y."""
        return self.span, {"g": self.gate_y, "d": self.drain_y, "s": self.source_y}[terminal]


class Router:
    """Vertical Metal3 drops from pins to a horizontal Metal4 track, one track for each group of pins.
    Entries owned by ("reserved", net) keep room for that net's own later drops."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.verticals = []
        self.tracks = []

    def free_vertical(self, x, y1, y2, net, width, extra=()):
        low, high = min(y1, y2) - 0.32, max(y1, y2) + 0.32
        for other_x, other_low, other_high, other_net, other_width in list(self.verticals) + list(extra):
            if other_net == ("reserved", net):
                continue
            if other_net == net and abs(other_x - x) < 0.001 and other_low <= max(y1, y2) and min(y1, y2) <= other_high:
                continue
            other_low, other_high = other_low - 0.32, other_high + 0.32
            if other_low < high and low < other_high and abs(other_x - x) < (width + other_width) / 2 + 0.45:
                return False
        return True

    def free_track(self, y, x1, x2, net, width):
        for other_y, other_x1, other_x2, other_net, other_width in self.tracks:
            if other_net == ("reserved", net):
                continue
            if other_x1 < x2 + 0.5 and x1 - 0.5 < other_x2 and abs(other_y - y) < (width + other_width) / 2 + 0.45:
                return False
        return True

    def connect(self, net, pins, band, width=0.39, start=None, track_width=None, extend=0.0):
        """Pins are (x1, x2, y, metal), a span to drop from and its metal. The track goes in band (y1, y2),
        tried outwards from start."""
        if start is None:
            start = band[0]
        start = round(start / GRID) * GRID
        offsets = [0]
        for count in range(1, int((band[1] - band[0]) / 0.7) + 2):
            offsets += [count * 0.7, -count * 0.7]
        for offset in offsets:
            y = start + offset
            if band[0] - 1e-6 <= y <= band[1] + 1e-6 and self.try_track(net, pins, y, width, track_width or width,
                                                                         extend):
                return y, self.tracks[-1][1], self.tracks[-1][2]
        raise RuntimeError(f"no room for net {net} in band {band}")

    def try_track(self, net, pins, y, width, track_width, extend=0.0):
        places = []
        for pin in pins:
            x1, x2, pin_y, metal = pin[:4]
            if pin_y is None:
                pin_y = y
            anchor = pin[4] if len(pin) > 4 else None
            x = round(x1 / GRID) * GRID
            found = None
            while x <= x2 + 1e-6:
                taken = [(other, min(other_y, y), max(other_y, y), net, width) for other, other_y, *_ in places]
                if self.free_vertical(x, pin_y, y, net, width, taken) and (
                        anchor is None or self.free_track(pin_y, min(x, anchor), max(x, anchor), net, 0.39)):
                    found = x
                    break
                x += 0.35
            if found is None:
                return False
            places.append((found, pin_y, metal, anchor))
        xs = [place[0] for place in places]
        xs += [min(xs) - extend, max(xs) + extend]
        if not self.free_track(y, min(xs), max(xs), net, track_width):
            return False
        drawing = self.drawing
        for x, pin_y, metal, anchor in places:
            if anchor is not None:
                drawing.rect("Metal4", min(x, anchor) - 0.195, pin_y - 0.195, max(x, anchor) + 0.195, pin_y + 0.195)
                self.tracks.append((pin_y, min(x, anchor), max(x, anchor), net, 0.39))
            if metal != "Metal3":
                drawing.via(x, pin_y, metal, "Metal3")
            drawing.rect("Metal3", x - width / 2, min(pin_y, y) - 0.195, x + width / 2, max(pin_y, y) + 0.195)
            drawing.via(x, y, "Metal3", "Metal4")
            self.verticals.append((x, min(pin_y, y), max(pin_y, y), net, width))
        drawing.rect("Metal4", min(xs) - 0.195, y - track_width / 2, max(xs) + 0.195, y + track_width / 2)
        self.tracks.append((y, min(xs), max(xs), net, track_width))
        return True


def pieces(fingers, count):
    base = fingers // count
    return [base + (1 if index < fingers % count else 0) for index in range(count)]


def mos_length(size):
    w, l, fingers = size
    return fingers * (l + 0.38) + 0.3


def split(size, count):
    w, l, fingers = size
    return [(w * part / fingers, l, part) for part in pieces(fingers, count)]


def piece_count(size):
    return int(max(1, -(-mos_length(size) // PIECE_LENGTH)))


def pair_rows(size, first, second):
    """Pieces of a matched pair, ABBA in each row and BAAB in the next."""
    parts = split(size, max(min(2, size[2]), piece_count(size)))
    rows = []
    for index in range(0, len(parts), 2):
        a, b = (first, second) if (index // 2) % 2 == 0 else (second, first)
        chunk = parts[index:index + 2]
        if len(chunk) == 2:
            rows.append([(chunk[0],) + a, (chunk[0],) + b, (chunk[1],) + b, (chunk[1],) + a])
        else:
            rows.append([(chunk[0],) + a, (chunk[0],) + b])
    return rows


def single_rows(size, nets):
    parts = [(part,) + nets for part in split(size, piece_count(size))]
    return [parts[index:index + 4] for index in range(0, len(parts), 4)]


def tap_strip(drawing, kind, x1, x2, y, net, pins):
    """Substrate or well tie along a row, 1 um tall."""
    length = x2 - x1
    drawing.pcell("ptap1" if kind == "p" else "ntap1", x1, y, w=f"{length:g}u", l="1u")
    pins.setdefault(net, []).append((x1 + 0.5, x2 - 0.5, y + 0.5, "Metal1"))


def draw_rows(drawing, x0, y0, width, kind, rows, pins, nets=None, gap=1.5, reach=0.0):
    """MOS rows from the bottom, centred, with a tie strip below, above and after every second row."""
    tie = "p" if kind == "n" else "n"
    supply = "VSS" if kind == "n" else "VDD"
    y = y0
    tap_strip(drawing, tie, x0 + 0.5, x0 + width - 0.5, y, supply, pins)
    y += 2.2
    for index, row in enumerate(rows):
        total = sum(mos_length(size) for size, *_ in row) + gap * (len(row) - 1)
        x = x0 + (width - total) / 2
        for size, gate, drain, source in row:
            w, l, fingers = size
            names = [(nets or {}).get(net, net) for net in (gate, drain, source)]
            device = Mos(drawing, kind, x, y, w, l, fingers, *names, reach=reach)
            for terminal in "gds":
                span, pin_y = device.pin(terminal)
                pins.setdefault(device.nets[terminal], []).append((span[0], span[1], pin_y, "Metal2"))
            x += mos_length(size) + gap
        y += max(size[0] / size[2] for size, *_ in row)
        if index % 2 == 1 or index == len(rows) - 1:
            y += 1.2
            tap_strip(drawing, tie, x0 + 0.5, x0 + width - 0.5, y, supply, pins)
            y += 3.2
        else:
            y += 2.0
    return y - 2.2


def row_width(rows, gap=1.5):
    return max(sum(mos_length(size) for size, *_ in row) + gap * (len(row) - 1) for row in rows)


def draw_ota(drawing, sizes, x0, y0, nets):
    """Telescopic OTA, NMOS rows at the bottom and PMOS rows in one well above.
    nets maps the OTA's own names to the core's."""
    pins = {}
    nmos = (pair_rows(sizes["triode"], ("CMSP", "TAIL", "VSS"), ("CMSN", "TAIL", "VSS"))
            + single_rows(sizes["tail"], ("VBN", "TAIL", "VSS"))
            + pair_rows(sizes["input"], ("INP", "DN", "TAIL"), ("INN", "DP", "TAIL"))
            + pair_rows(sizes["ncasc"], ("VBNC", "OUTN", "DN"), ("VBNC", "OUTP", "DP")))
    pmos = (pair_rows(sizes["pcasc"], ("VBPC", "OUTN", "PN"), ("VBPC", "OUTP", "PP"))
            + pair_rows(sizes["psource"], ("VBP", "PN", "VDD"), ("VBP", "PP", "VDD")))
    if sizes.get("feed"):
        pmos += pair_rows(sizes["feed"], ("VBL", "OUTN", "VDD"), ("VBL", "OUTP", "VDD"))
    width = max(row_width(nmos, OTA_GAP), row_width(pmos, OTA_GAP)) + 4
    y = draw_rows(drawing, x0, y0, width, "n", nmos, pins, nets, OTA_GAP, 1.1)
    well_bottom = y + 0.7
    y = draw_rows(drawing, x0, y + 1.7, width, "p", pmos, pins, nets, OTA_GAP, 1.1)
    drawing.rect("NWell", x0, well_bottom, x0 + width, y + 0.5)
    return pins, (x0, y0, x0 + width, y + 0.5)


def draw_bias(drawing, x0, y0):
    """Bias devices in NMOS rows and PMOS rows, in the order of the table."""
    pins = {}
    rows = {"n": [[]], "p": [[]]}
    for kind, drain, gate, source, w, l, fingers in BIAS.values():
        for part in split((w, l, fingers), piece_count((w, l, fingers))):
            items = rows[kind]
            if row_width([items[-1] + [(part, gate, drain, source)]], BIAS_GAP) > BIAS_WIDTH - 4:
                items.append([])
            items[-1].append((part, gate, drain, source))
    width = max(row_width(rows["n"], BIAS_GAP), row_width(rows["p"], BIAS_GAP)) + 4
    y = draw_rows(drawing, x0, y0, width, "n", rows["n"], pins, gap=BIAS_GAP, reach=1.6)
    well_bottom = y + 0.7
    y = draw_rows(drawing, x0, y + 1.7, width, "p", rows["p"], pins, gap=BIAS_GAP, reach=1.6)
    drawing.rect("NWell", x0, well_bottom, x0 + width, y + 0.5)
    return pins, (x0, y0, x0 + width, y + 0.5)


class UnitBars:
    """One row of unit rppd bars; each bar's ends are pins, the bottom one left of centre."""

    pitch = 3.0

    @classmethod
    def size(cls, count):
        w, l = UNIT_BAR
        return (count - 1) * cls.pitch + w + 0.4, l + 1.8

    def __init__(self, drawing, x0, y0, bars):
        w, l = UNIT_BAR
        self.pins = {}
        for index, (bottom, top) in enumerate(bars):
            x = x0 + index * self.pitch
            drawing.pcell("rppd", x, y0, w=f"{w:g}u", l=f"{l:g}u", b="0")
            center = x + w / 2
            for net, pin_x, pin_y, head in ((bottom, center - 0.55, y0 - 0.65, y0 - 0.13),
                                            (top, center + 0.55, y0 + l + 0.65, y0 + l + 0.13)):
                drawing.rect("Metal1", pin_x - 0.195, min(pin_y - 0.195, head), pin_x + 0.195,
                             max(pin_y + 0.195, head))
                self.pins.setdefault(net, []).append((pin_x, pin_x, pin_y, "Metal1"))
        self.box = (x0 - 0.2, y0 - 0.9, x0 + (len(bars) - 1) * self.pitch + w + 0.2, y0 + l + 0.9)


class LongChain:
    """One chain of long rppd bars lying along x, stacked upwards and folded with Metal1 links."""

    @staticmethod
    def stubs(nets):
        """Room for the drops of a chain's named nodes at its left and right ends."""
        left = sum(1 for index, net in enumerate(nets) if net is not None and index % 2 == 0)
        right = sum(1 for index, net in enumerate(nets) if net is not None and index % 2 == 1)
        return (1.2 + 0.9 * left if left else 0.5), (1.2 + 0.9 * right if right else 0.5)

    @classmethod
    def size(cls, chain):
        (w, l), nets = chain
        left, right = cls.stubs(nets)
        return left + l + right, (len(nets) - 1) * max(2.5, w + 1.5) + 1.0

    def __init__(self, drawing, x0, y0, chain):
        (w, l), nets = chain
        self.pins = {}
        self.corridors = []
        left = x0 + self.stubs(nets)[0]
        y = y0 + 0.5
        pitch = max(2.5, w + 1.5)
        taken = {"left": 0, "right": 0}
        heads = []
        for index in range(len(nets) - 1):
            drawing.pcell("rppd", left + l, y, rotation=1, w=f"{w:g}u", l=f"{l:g}u", b="0")
            heads.append((y, y + w))
            y += pitch
        for index, net in enumerate(nets):
            # even nodes sit at the left end, odd ones at the right
            side = "left" if index % 2 == 0 else "right"
            if index == 0:
                low, high = heads[0]
            elif index == len(nets) - 1:
                low, high = heads[-1]
            else:
                low, high = heads[index - 1][0], heads[index][1]
            head_x = (left - 0.43, left - 0.13) if side == "left" else (left + l + 0.13, left + l + 0.43)
            drawing.rect("Metal1", head_x[0], low, head_x[1], high)
            if net is None:
                continue

            # every named node drops at an x of its own, kept free over the whole block
            middle = (low + high) / 2
            taken[side] += 1
            if side == "left":
                x = left - 0.8 - (taken[side] - 1) * 0.9
                drawing.rect("Metal1", x - 0.2, middle - 0.195, left - 0.13, middle + 0.195)
            else:
                x = left + l + 0.8 + (taken[side] - 1) * 0.9
                drawing.rect("Metal1", left + l + 0.13, middle - 0.195, x + 0.2, middle + 0.195)
            self.pins.setdefault(net, []).append((x, x, middle, "Metal1"))
            self.corridors.append((x, net))
        width, height = self.size(chain)
        self.box = (x0, y0, x0 + width, y0 + height)


class CapArray:
    """MIM slots in rows and columns inside a ring of narrow dummies tied to VSS.

    Each slot brings its top plate out through a TopMetal1 tab and a Metal5 island, and its bottom plate
    through a Metal5 tab, both to Metal4 in the gap right of the slot. The router then jogs on Metal4
    into the next column's body, where nothing else uses Metal3 or Metal4.
    """

    pitch_x = UNIT_CAP + 4.5
    pitch_y = UNIT_CAP + 2.0
    ring = 8.0

    @classmethod
    def size(cls, rows, columns):
        return (cls.ring + 8.5 + columns * cls.pitch_x + 0.8 + cls.ring + 4.5,
                cls.ring + 6.0 + rows * cls.pitch_y + 0.9 + cls.ring + 4.5)

    def __init__(self, drawing, x0, y0, slots):
        self.pins = {}
        rows, columns = len(slots), len(slots[0])
        inner_x = x0 + self.ring + 4.5 + 4.0
        inner_y = y0 + self.ring + 2.0 + 4.0
        for row in range(rows):
            for column in range(columns):
                top_net, bottom_net, size = slots[row][column]
                self.slot(drawing, inner_x + column * self.pitch_x, inner_y + row * self.pitch_y,
                          top_net, bottom_net, size, column, columns)
        width = columns * self.pitch_x
        height = rows * self.pitch_y
        self.strip(drawing, inner_x + 0.8 - 4.5 - self.ring, inner_y + 0.9 - 2.0 - self.ring,
                   width + 2 * self.ring + 4.5, self.ring, "down")
        self.strip(drawing, inner_x + 0.8 - 4.5 - self.ring, inner_y + height + 0.9,
                   width + 2 * self.ring + 4.5, self.ring, "up")
        self.strip(drawing, inner_x + 0.8 - 4.5 - self.ring, inner_y + 0.9,
                   self.ring, height - 2.0, "left")
        self.strip(drawing, inner_x + width + 0.8, inner_y + 0.9, self.ring, height - 2.0, "right")
        self.box = (x0, y0, inner_x + width + 0.8 + self.ring + 4.5, inner_y + height + 0.9 + self.ring + 4.5)

    def slot(self, drawing, sx, sy, top_net, bottom_net, size, column, columns):
        ox, oy = sx + 0.8, sy + 0.9
        drawing.pcell("cmim", ox, oy, w=f"{size:g}u", l=f"{size:g}u")
        center = oy + size / 2
        edge = sx + UNIT_CAP
        pin_x = edge + 2.6
        drawing.rect("Metal5", edge + 1.8, center - 0.8, edge + 3.4, center + 0.8)
        drawing.rect("TopMetal1", ox + size / 2, center - 1.0, edge + 3.5, center + 1.0)
        drawing.cut("TopVia1", pin_x, center, 0.42)
        drawing.rect("Metal5", ox + size, sy + 1.5, edge + 3.4, sy + 3.1)
        half = UNIT_CAP / 2
        if column == columns - 1:
            span = (sx + half + 0.5, sx + UNIT_CAP - 1.5)
        elif column == columns - 2:
            span = (sx + self.pitch_x + 0.6, sx + self.pitch_x + half - 2.5)
        else:
            span = (sx + self.pitch_x + 0.6, sx + self.pitch_x + UNIT_CAP - 1.5)
        for net, pin_y in ((top_net, center), (bottom_net, sy + 2.3)):
            drawing.cut("Via4", pin_x, pin_y, 0.19)
            drawing.rect("Metal4", pin_x - 0.195, pin_y - 0.195, pin_x + 0.195, pin_y + 0.195)
            self.pins.setdefault(net, []).append((span[0], span[1], pin_y, "Metal4", pin_x))

    def strip(self, drawing, x, y, w, l, side):
        """Dummy strip, both plates tied to VSS through a Metal5 and TopMetal1 ledge on its outer side."""
        drawing.pcell("cmim", x, y, w=f"{w:g}u", l=f"{l:g}u")
        ledge = {"down": (x - 0.6, y - 4.5, x + w + 0.6, y - 0.6),
                 "up": (x - 0.6, y + l + 0.6, x + w + 0.6, y + l + 4.5),
                 "left": (x - 4.5, y - 0.6, x - 0.6, y + l + 0.6),
                 "right": (x + w + 0.6, y - 0.6, x + w + 4.5, y + l + 0.6)}[side]
        x1, y1, x2, y2 = ledge
        if side in ("left", "right"):
            y1, y2 = y + 2.0, y + l - 2.0
        drawing.rect("Metal5", x1, y1, x2, y2)
        drawing.rect("TopMetal1", *{"down": (x1, y1, x2, y + 0.3), "up": (x1, y + l - 0.3, x2, y2),
                                    "left": (x1, y1, x + 0.3, y2), "right": (x + w - 0.3, y1, x2, y2)}[side])
        along = side in ("down", "up")
        length = (x2 - x1) if along else (y2 - y1)
        count = max(1, int(length // 20))
        for index in range(count):
            t = (index + 0.5) * length / count
            px, py = (x1 + t, (y1 + y2) / 2) if along else ((x1 + x2) / 2, y1 + t)
            drawing.cut("TopVia1", px, py, 0.42)
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        via_x, via_y = (x1 + 2.0, middle_y) if along else (middle_x, y1 + 2.0)
        drawing.cut("Via4", via_x, via_y, 0.19)
        drawing.rect("Metal4", via_x - 0.195, via_y - 0.195, via_x + 0.195, via_y + 0.195)
        self.pins.setdefault("VSS", []).append((via_x, via_x, via_y, "Metal4"))


SPINES = {"VSS": 1.0, "VDD": 2.4}
CENTRED = {"S2P", "S2N", "ZP", "ZN"}
PORTS = ["VDD", "VSS", "INP", "INN", "DACP", "DACN", "X2P", "X2N", "YP", "YN", "ZP", "ZN",
         "VREFP", "VREFN", "IBIAS", "IBGMC"]


def spread(counts):
    """Order of units so that every kind is spread evenly over the sequence."""
    placed = {key: 0 for key in counts}
    order = []
    for _ in range(sum(counts.values())):
        key = min((key for key in counts if placed[key] < counts[key]),
                  key=lambda key: ((placed[key] + 0.5) / counts[key], str(key)))
        placed[key] += 1
        order.append(key)
    return order


def bar_order():
    """Bars of every resistor, mirrored about the array's centre, with two dummies at each end."""
    bars = {}
    for name, p_nets, n_nets, series, parallel in RESISTORS:
        for side, (start, end) in (("p", p_nets), ("n", n_nets)):
            nodes = [start] + [f"{name}_{side}_{index}" for index in range(1, series)] + [end]
            bars[(name, side)] = [stage for stage in zip(nodes[:-1], nodes[1:]) for _ in range(parallel)]
    halves = {key: len(units) // 2 for key, units in bars.items()}
    left = spread({key: count for key, count in halves.items() if count})
    middle = [key for key, units in bars.items() if len(units) % 2 and key[1] == "p"]
    mirror = {"p": "n", "n": "p"}
    keys = (left + middle + [(name, mirror[side]) for name, side in reversed(middle)]
            + [(name, mirror[side]) for name, side in reversed(left)])
    # OTA2's nodes take the bars nearest the centre, where their drops are short: z and S2 must
    # carry half the wiring of x1 and S1 for the path sum
    slots = {key: [index for index, other in enumerate(keys) if other == key] for key in bars}
    sequence = [None] * len(keys)
    for key, stages in bars.items():
        centred = sorted(slots[key], key=lambda index: abs(index - (len(keys) - 1) / 2))
        near = [stage for stage in stages if set(stage) & CENTRED]
        rest = [stage for stage in stages if not set(stage) & CENTRED]
        for index, stage in zip(centred[:len(near)], near):
            sequence[index] = stage
        for index, stage in zip(sorted(centred[len(near):]), rest):
            sequence[index] = stage
    return [("VSS", "VSS")] * 2 + sequence + [("VSS", "VSS")] * 2


def cap_slots():
    """Capacitor slots in a grid. Each pair's P and N units sit a half turn apart about the centre,
    and the two halves take turns, so that every kind's P and N units share a centroid."""
    p_items = {name: p_nets + (size,) for name, p_nets, n_nets, count, size in CAPS}
    n_items = {name: n_nets + (size,) for name, p_nets, n_nets, count, size in CAPS}
    order = spread({name: count for name, p_nets, n_nets, count, size in CAPS})
    singles = [tuple(SINGLE_CAPS[index:index + 2]) for index in range(0, len(SINGLE_CAPS), 2)]
    half = len(order) + len(singles)
    columns = ARRAY_COLUMNS
    rows = -(-2 * half // columns)
    rows += rows % 2
    slots = [[None] * columns for _ in range(rows)]
    cells = [(row, column) for row in range(rows // 2) for column in range(columns)]
    center = ((rows - 1) / 2, (columns - 1) / 2)
    cells.sort(key=lambda cell: ((cell[0] - center[0]) ** 2 + (cell[1] - center[1]) ** 2, cell))
    spare = ("VSS", "VSS", UNIT_CAP)
    for index, (row, column) in enumerate(cells):
        if index < len(order):
            p_item, n_item = p_items[order[index]], n_items[order[index]]
            if index % 2:
                p_item, n_item = n_item, p_item
        elif index < half:
            p_item, n_item = (singles[index - len(order)] + (spare,))[:2]
        else:
            p_item, n_item = spare, spare
        slots[row][column] = p_item
        slots[rows - 1 - row][columns - 1 - column] = n_item
    return slots


def build(path):
    drawing = Drawing("vouqa_core")
    router = Router(drawing)
    groups = []

    def merge(pins):
        groups.append(pins)

    # transistors above the supply rails
    bottom = 4.5
    shared = {"VDD": "VDD", "VSS": "VSS", "VBN": "IBIAS", "VBP": "VBP", "VBPC": "VBPC", "VBNC": "VBNC"}
    ota1_nets = dict(shared, INP="S1P", INN="S1N", OUTP="X1P", OUTN="X1N", CMSP="X1P", CMSN="X1N",
                     TAIL="TAIL1", DN="DN1", DP="DP1", PN="PN1", PP="PP1")
    ota2_nets = dict(shared, INP="S2P", INN="S2N", OUTP="ZP", OUTN="ZN", CMSP="ZP", CMSN="ZN",
                     TAIL="TAIL2", DN="DN2", DP="DP2", PN="PN2", PP="PP2", VBNC="VBNC2")
    pins, ota1 = draw_ota(drawing, OTA["ota1"], 6.0, bottom, ota1_nets)
    merge(pins)
    pins, ota2 = draw_ota(drawing, OTA["ota2"], ota1[2] + 4.0, bottom, ota2_nets)
    merge(pins)
    pins, bias = draw_bias(drawing, ota2[2] + 4.0, bottom)
    merge(pins)

    # resistors on shelves: beside the bias while they fit, then in rows about the array's width,
    # narrower blocks stacked in a column where the shelf is tall enough
    slots = cap_slots()
    limit = 4.0 + CapArray.size(len(slots), len(slots[0]))[0] + OVERHANG
    order = bar_order()
    chains = RESONATOR + LADDERS
    blocks = [("bars", UnitBars.size(len(order)))]
    blocks += [(index, LongChain.size(item)) for index, item in enumerate(chains)]
    blocks.sort(key=lambda block: -block[1][0])
    band = max(ota1[3], ota2[3], bias[3])
    shelves = [{"y": bottom, "height": band - bottom, "x": bias[2] + 4.0, "columns": [], "fixed": True}]
    places = {}
    for name, (w, h) in blocks:
        spot = None
        # a column with room left, then a new column, then a taller last shelf, then a new shelf
        for shelf in shelves:
            for column in shelf["columns"]:
                if spot is None and w <= column["width"] and column["used"] + h <= shelf["height"]:
                    spot = (shelf, column)
        for shelf in shelves:
            if spot is None and shelf["x"] + w <= limit and (h <= shelf["height"] or not shelf["fixed"]):
                column = {"x": shelf["x"], "width": w, "used": 0.0}
                shelf["columns"].append(column)
                shelf["x"] += w + 6.0
                spot = (shelf, column)
        if spot is None and not shelves[-1]["fixed"]:
            for column in shelves[-1]["columns"]:
                if spot is None and w <= column["width"]:
                    spot = (shelves[-1], column)
        if spot is None:
            if shelves[-1]["columns"]:
                shelves[-1]["fixed"] = True
            top = shelves[-1]["y"] + shelves[-1]["height"]
            shelf = {"y": top + CHANNEL, "height": 0.0, "x": 8.0 + w + 6.0, "columns": [], "fixed": False}
            column = {"x": 8.0, "width": w, "used": 0.0}
            shelf["columns"].append(column)
            shelves.append(shelf)
            spot = (shelf, column)
        shelf, column = spot
        places[name] = (column["x"], shelf["y"] + column["used"])
        column["used"] += h + STACK_GAP
        shelf["height"] = max(shelf["height"], column["used"] - STACK_GAP)
    x, y = places["bars"]
    bars = UnitBars(drawing, x + 0.2, y + 0.9, order)
    merge(bars.pins)
    for index, item in enumerate(chains):
        block = LongChain(drawing, *places[index], item)
        merge(block.pins)
        for x, net in block.corridors:
            router.verticals.append((x, block.box[1], block.box[3], ("reserved", net), 0.39))

    # corridors over the bar row at every bar pin, kept for that pin's own net
    for net, items in bars.pins.items():
        for x, _, _, _ in items:
            router.verticals.append((x, bars.box[1], bars.box[3], ("reserved", net), 0.39))

    # capacitor array on top
    array_y = max(shelf["y"] + shelf["height"] for shelf in shelves) + CHANNEL
    caps = CapArray(drawing, 4.0, array_y, slots)
    merge(caps.pins)
    for net, items in caps.pins.items():
        for pin in items:
            if len(pin) > 4:
                router.tracks.append((pin[2], min(pin[0], pin[4]), max(pin[1], pin[4]), ("reserved", net), 0.39))

    # every block's own part of a net on a track of its own, the clusters with most pins at fixed
    # places first; the supplies' clusters also reach a spine at the left edge
    nets = {}
    for group in groups:
        for net, items in group.items():
            nets.setdefault(net, []).append(items)
    for net in nets:
        if sum(len(items) for items in nets[net]) < 2 and net not in PORTS:
            raise RuntimeError(f"net {net} has a single pin")
    height = caps.box[3]
    for net, spine in SPINES.items():
        drawing.rect("Metal3", spine - 0.5, 0.5, spine + 0.5, height - 0.5)
        router.verticals.append((spine, 0.5, height - 0.5, ("reserved", net), 1.0))

    def fixed(items):
        return sum(1 for pin in items if pin[0] == pin[1])

    tracks = {}
    joins = {net: [] for net in nets}
    clusters = [(net, items) for net in nets for items in nets[net]]
    clusters.sort(key=lambda cluster: (-fixed(cluster[1]), cluster[0]))
    for net, items in clusters:
        middle = sum(pin[2] for pin in items) / len(items)
        if net in SPINES:
            tracks[net] = router.connect(net, items + [(SPINES[net], SPINES[net], None, "Metal3")], (bottom, height),
                                         start=middle, track_width=0.6)
        elif len(items) == 1 and items[0][0] != items[0][1]:
            joins[net].append(items[0])
        else:
            # every track runs 3 um past its last drop, so that the join between blocks has room to
            # drop beside the other nets' drops (a lone pin's track would otherwise be a point)
            y, x1, x2 = router.connect(net, items, (bottom, height), start=middle, extend=3.0)
            joins[net].append((x1, x2, y, "Metal4"))
            tracks[net] = (y, x1, x2)

    # last the joins between blocks
    for net in sorted(nets, key=lambda net: (-sum(fixed(items) for items in nets[net]), net)):
        if len(joins[net]) > 1:
            middle = sum(pin[2] for pin in joins[net]) / len(joins[net])
            tracks[net] = router.connect(net, joins[net], (bottom, height), start=middle)

    for net in PORTS:
        if net not in tracks:
            tracks[net] = router.connect(net, joins[net], (bottom, height), start=joins[net][0][2])
        y, x1, x2 = tracks[net]
        drawing.label("Metal4", net, x1, y, 0.15)

    drawing.write(path)
    return drawing.top.dbbox()


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    target = os.path.join(root, "build", "layout", "vouqa_core.gds")
    try:
        box = build(target)
    except RuntimeError as error:
        print(f"core.py: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"vouqa_core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2,"
          f" written to {target}")
