import re
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
}
TEXTS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut size, cut space, (x, y) enclosure by the layer below, (x, y) enclosure by the layer above
CUTS = {
    "licon": (0.17, 0.17, (0.06, 0.06), (0.0, 0.08)),
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via1": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.2, 0.2, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.2, 0.2, (0.06, 0.09), (0.065, 0.065)),
    "via4": (0.8, 0.8, (0.19, 0.19), (0.31, 0.31)),
}
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]
BETWEEN = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4"}
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return 0.5 * (self.x0 + self.x1)

    @property
    def cy(self):
        return 0.5 * (self.y0 + self.y1)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


class Canvas:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.mirror = False

    def rect(self, layer, x0, y0, x1, y1):
        """Draw a rectangle; with mirror set it lands at -x. Returns the box as given (snapped)."""
        box = Box(snap(x0), snap(y0), snap(x1), snap(y1))
        if box.x1 - box.x0 > 0 and box.y1 - box.y0 > 0:
            xa, xb = (-box.x1, -box.x0) if self.mirror else (box.x0, box.x1)
            self.cell.add(gdstk.rectangle((xa, box.y0), (xb, box.y1), *LAYERS[layer]))
        return box

    def box(self, layer, box):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def label(self, layer, text, x, y):
        number, kind = TEXTS[layer]
        self.cell.add(gdstk.Label(text, (-snap(x) if self.mirror else snap(x), snap(y)), layer=number, texttype=kind))

    def cuts(self, cut, box, size=None, space=None):
        """An array of square cuts centred in box."""
        size = size or CUTS[cut][0]
        space = space or CUTS[cut][1]
        count_x = max(1, int((box.x1 - box.x0 + space + 1e-6) // (size + space)))
        count_y = max(1, int((box.y1 - box.y0 + space + 1e-6) // (size + space)))
        span_x, span_y = count_x * size + (count_x - 1) * space, count_y * size + (count_y - 1) * space
        x = snap(box.cx - span_x / 2)
        y = snap(box.cy - span_y / 2)
        for i in range(count_x):
            for j in range(count_y):
                self.rect(cut, x + i * (size + space), y + j * (size + space), x + i * (size + space) + size, y + j * (size + space) + size)
        return count_x * count_y

    def wire(self, layer, points, width):
        """Manhattan path through points, with square ends that reach width/2 past the first and last point."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, low, high, x, y, width=0.0, height=0.0, turn=False):
        """Cuts from layer low up to layer high, centred on (x, y), as many as fit in width by height, with their pads.

        Each pad meets its larger enclosure on the y sides, or on the x sides when turn is set.
        """
        start, stop = STACK.index(low), STACK.index(high)
        for lower, upper in zip(STACK[start:stop], STACK[start + 1:stop + 1]):
            cut = BETWEEN[lower, upper]
            size, space, below, above = CUTS[cut]
            if turn:
                below, above = below[::-1], above[::-1]
            ex, ey = max(below[0], above[0]), max(below[1], above[1])
            nx = max(1, int((width - 2 * ex + space + 1e-6) // (size + space)))
            ny = max(1, int((height - 2 * ey + space + 1e-6) // (size + space)))
            span_x, span_y = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
            x0, y0 = snap(x - span_x / 2), snap(y - span_y / 2)
            for i in range(nx):
                for j in range(ny):
                    self.rect(cut, x0 + i * (size + space), y0 + j * (size + space),
                              x0 + i * (size + space) + size, y0 + j * (size + space) + size)
            for layer, (px, py) in ((lower, below), (upper, above)):
                w, h = pad_size(layer, span_x + 2 * px, span_y + 2 * py)
                self.rect(layer, snap(x - w / 2), snap(y - h / 2), snap(x - w / 2) + w, snap(y - h / 2) + h)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))


AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24, "m5": 4.0}


def pad_size(layer, w, h):
    """The pad grows along its longer side to the layer's minimum area."""
    w, h = max(w, WIDTH[layer]), max(h, WIDTH[layer])
    if w * h < AREA[layer]:
        if h >= w:
            h = AREA[layer] / w
        else:
            w = AREA[layer] / h
    return snap(w + 0.0049), snap(h + 0.0049)


def read_sizes(paths):
    """{(subcircuit, instance): (model, w, l)} for every kit device in the SPICE files."""
    sizes, inside = {}, None
    for path in paths:
        text = Path(path).read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1]
            elif words[0].lower() == ".ends":
                inside = None
            elif inside and words[0][0].lower() == "x":
                values = dict(re.findall(r"(\w+)=(\S+)", line))
                model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
                if model:
                    sizes[inside, words[0].lower()] = (model, float(values["w"]), float(values["l"]))
    return sizes


SD = 0.29
GATE_ROOM = 0.16


class Mos:
    """A drawn multi-finger transistor row: column centres and nets, gate straps, tap strips, outline."""

    def __init__(self, diff, columns, straps, taps, outline):
        self.diff, self.columns, self.straps, self.taps, self.outline = diff, columns, straps, taps, outline

    def xs(self, net):
        return [x for name, x in self.columns if name == net]


def column(canvas, x, y0, y1, inset=0.06):
    """Contacts, li and a met1 strip on a diffusion column of height y1 - y0 centred on x."""
    canvas.cuts("licon", Box(x - 0.085, y0 + inset, x + 0.085, y1 - inset))
    canvas.rect("li", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    canvas.cuts("mcon", Box(x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06))
    return canvas.rect("m1", x - 0.13, y0, x + 0.13, y1)


def mos(canvas, x, y, kind, w, l, columns, gates, lvt=False, taps=(True, True), strap="top"):
    """A row of fingers on one diffusion from (x, y), columns[i] left of gates[i], with a gate strap above or below.

    Fingers next to each other with the same gate net share a strap segment of poly, li and met1.
    """
    nf = len(gates)
    assert len(columns) == nf + 1
    pitch = l + SD
    width = nf * l + (nf + 1) * SD
    diff = canvas.rect("diff", x, y, x + width, y + w)
    up = strap == "top"

    def band(near, far):
        """y range from near to far past the strapped edge of the diffusion."""
        if up:
            return y + w + near, y + w + far
        return y - far, y - near

    for i in range(nf):
        reach = band(GATE_ROOM, GATE_ROOM)[0]
        y0, y1 = (y - 0.13, reach) if up else (reach, y + w + 0.13)
        canvas.rect("poly", x + SD + i * pitch, y0, x + SD + i * pitch + l, y1)
    placed = []
    for i, net in enumerate(columns):
        cx = snap(x + SD / 2 + i * pitch)
        column(canvas, cx, y, y + w)
        placed.append((net, cx))

    # gate straps
    straps, start = [], 0
    for i in range(1, nf + 1):
        if i == nf or gates[i] != gates[start]:
            x0, x1 = x + SD + start * pitch, x + SD + (i - 1) * pitch + l
            assert x1 - x0 >= 0.27, "a strap segment needs room for a contact"
            y0, y1 = band(GATE_ROOM, GATE_ROOM + 0.33)
            canvas.rect("poly", x0, y0, x1, y1)
            cut = band(GATE_ROOM + 0.08, GATE_ROOM + 0.25)
            inner = Box(x0 + 0.05, cut[0], x1 - 0.05, cut[1])
            count = int((inner.x1 - inner.x0 + 0.17 + 1e-6) // 0.34)
            span = count * 0.34 - 0.17
            canvas.cuts("licon", inner)
            li = canvas.rect("li", inner.cx - span / 2 - 0.08, cut[0], inner.cx + span / 2 + 0.08, cut[1])
            count = int((li.x1 - li.x0 + 0.19 + 1e-6) // 0.36)
            span = count * 0.36 - 0.19
            canvas.cuts("mcon", Box(li.cx - span / 2, li.y0, li.cx + span / 2, li.y1))
            half = max(span / 2 + 0.06, 0.19)
            y0, y1 = band(GATE_ROOM + 0.05, GATE_ROOM + 0.28)
            m1 = canvas.rect("m1", li.cx - half, y0, li.cx + half, y1)
            straps.append((gates[start], m1))
            start = i
    y0, y1 = band(GATE_ROOM - 0.02, GATE_ROOM + 0.35)
    canvas.rect("npc", x + SD - 0.05, y0, x + width - SD + 0.05, y1)

    # implants, taps and well
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    canvas.box(implant, diff.grown(0.125))
    if lvt:
        canvas.rect("lvtn", x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + w + 0.18)
    tap_strips = []
    for side, wanted in zip((-1, 1), taps):
        if not wanted:
            continue
        tx0 = x - 0.3 - 0.29 if side < 0 else x + width + 0.3
        canvas.rect("tap", tx0, y, tx0 + 0.29, y + w)
        canvas.rect(tap_implant, tx0 - 0.125, y - 0.125, tx0 + 0.29 + 0.125, y + w + 0.125)
        tap_strips.append(column(canvas, tx0 + 0.145, y, y + w, inset=0.12))
    left = x - (0.59 if taps[0] else 0.0)
    right = x + width + (0.59 if taps[1] else 0.0)
    if kind == "p":
        canvas.rect("nwell", left - 0.2, y - 0.2, right + 0.2, y + w + 0.2)
    far = band(0, GATE_ROOM + 0.35)
    outline = Box(left, min(y - 0.2, far[0]), right, max(y + w + 0.2, far[1]))
    device = Mos(diff, placed, straps, tap_strips, outline)
    device.strap = strap
    return device


def comb(canvas, device, net, side, layer, y_bus, width=0.4, reach=None):
    """Join the columns of net to a horizontal bus at y_bus below or above the diffusion.

    met1 columns run straight down to a met1 bus. On met2, each column gets a via near its end and a stub.
    """
    xs = device.xs(net) if isinstance(net, str) else net
    diff = device.diff
    for x in xs:
        if layer == "m1":
            assert side != device.strap
            canvas.rect("m1", x - 0.13, min(y_bus, diff.y1 - 0.1), x + 0.13, max(y_bus, diff.y0 + 0.1))
        else:
            y_via = diff.y0 + 0.16 if side == "bottom" else diff.y1 - 0.16
            canvas.via("m1", "m2", x, y_via)
            canvas.rect("m2", x - 0.13, min(y_via, y_bus), x + 0.13, max(y_via, y_bus))
    x0, x1 = min(xs) - 0.13, max(xs) + 0.13
    if reach:
        x0, x1 = min(x0, reach[0]), max(x1, reach[1])
    return canvas.rect(layer, x0, y_bus - width / 2, x1, y_bus + width / 2)


HEAD = 2.08
RES_W = 0.35


def resistors(canvas, x, y, length, nets, pitch=0.6):
    """Straight res_high_po segments of 0.35 um side by side from (x, y), bodies from y up.

    nets[i] is (net at the bottom end, net at the top end[, body length]) of segment i; the body is length
    long unless given. Segments next to each other whose ends share a net are joined on li; the others
    get a met1 pad on that end. Returns ({(segment, "bottom" or "top"): met1 pad}, outline).
    """
    count = len(nets)
    ends = [(item[0], item[1], item[2] if len(item) > 2 else length) for item in nets]
    pads = {}
    for i, (low, high, size) in enumerate(ends):
        cx = x + i * pitch
        canvas.rect("poly", cx - RES_W / 2, y - HEAD, cx + RES_W / 2, y + size + HEAD)
        canvas.rect("polyres", cx - RES_W / 2, y, cx + RES_W / 2, y + size)
        for end, (y0, y1) in (("bottom", (y - HEAD, y)), ("top", (y + size, y + size + HEAD))):
            slot = (y0 + 0.08, y0 + 2.08) if end == "bottom" else (y1 - 2.08, y1 - 0.08)
            canvas.rect("licon", cx - 0.095, slot[0], cx + 0.095, slot[1])
            canvas.rect("li", cx - RES_W / 2, slot[0] - 0.08, cx + RES_W / 2, slot[1] + 0.08)
            net = low if end == "bottom" else high

            def same(j):
                return 0 <= j < count and (ends[j][0] if end == "bottom" else ends[j][1]) == net and \
                    (end == "bottom" or ends[j][2] == size)

            if same(i + 1):
                canvas.rect("li", cx - RES_W / 2, slot[0] - 0.08, cx + pitch + RES_W / 2, slot[1] + 0.08)
            if not (same(i - 1) or same(i + 1)):
                canvas.cuts("mcon", Box(cx - 0.085, slot[0], cx + 0.085, slot[1]))
                pads[i, end] = canvas.rect("m1", cx - 0.125, slot[0] - 0.055, cx + 0.125, slot[1] + 0.05)
    tallest = max(size for _, _, size in ends)
    span = Box(x - RES_W / 2, y - HEAD, x + (count - 1) * pitch + RES_W / 2, y + tallest + HEAD)
    rpm = span.grown(0.2)
    if rpm.x1 - rpm.x0 < 1.27:
        rpm = rpm.grown((1.27 - (rpm.x1 - rpm.x0)) / 2, 0)
    canvas.box("rpm", rpm)
    canvas.box("psdm", span.grown(0.125))
    canvas.box("npc", span.grown(0.095))
    return pads, span


def chain(prefix, start, end, segments):
    """(bottom, top) nets of a string of segments from start to end, each joined to the next on alternate ends."""
    nodes = [start] + [f"{prefix}.{k}" for k in range(1, segments)] + [end]
    return [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]) for k in range(segments)]


def mim(canvas, x, y, w, l):
    """A cap_mim_m3_1 of w by l um from (x, y): met3 bottom plate, capm, via3 and met4 top plate.

    Returns (met3 plate, met4 plate).
    """
    cap = canvas.rect("capm", x, y, x + w, y + l)
    bottom = canvas.box("m3", cap.grown(0.14))
    canvas.cuts("via3", cap.grown(-0.2))
    top = canvas.box("m4", cap.grown(-0.1))
    return bottom, top


def tap(canvas, x0, y0, x1, y1, kind="p"):
    """A substrate (p) or well (n) tap strip with contacts up to met1. Returns the met1 strip."""
    canvas.rect("tap", x0, y0, x1, y1)
    canvas.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    inner = Box(x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12) if y1 - y0 >= x1 - x0 else Box(x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
    canvas.cuts("licon", inner)
    canvas.rect("li", x0, y0, x1, y1)
    canvas.cuts("mcon", Box(x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03))
    return canvas.rect("m1", x0, y0, x1, y1)


def dummy_mim(canvas, x, y, w, l, side):
    """A cap_mim_m3_1 whose plates are joined through a tab on side ("left", "right", "top", "bottom")
    and tied to a substrate tap under it, so that the extraction sees a shorted device on VSS.

    A dummy left floating gives ngspice a node with no DC path, and its operating point then fails
    over to the transient fallback, which leaves the capacitively coupled top plates wherever the
    source ramp put them.
    """
    bottom, top = mim(canvas, x, y, w, l)
    cap = Box(x, y, x + w, y + l)
    if side in ("left", "right"):
        edge = cap.x0 - 0.8 if side == "left" else cap.x1 + 0.8
        tab = Box(min(edge, cap.cx), cap.cy - 0.4, max(edge, cap.cx), cap.cy + 0.4)
        cx, cy = (cap.x0 - 0.6 if side == "left" else cap.x1 + 0.6), cap.cy
    else:
        edge = cap.y0 - 0.8 if side == "bottom" else cap.y1 + 0.8
        tab = Box(cap.cx - 0.4, min(edge, cap.cy), cap.cx + 0.4, max(edge, cap.cy))
        cx, cy = cap.cx, (cap.y0 - 0.6 if side == "bottom" else cap.y1 + 0.6)
    canvas.box("m3", tab)
    canvas.box("m4", tab)
    canvas.via("m3", "m4", cx, cy)
    tap(canvas, cx - 0.15, cy - 0.25, cx + 0.15, cy + 0.25, "p")
    canvas.via("m1", "m3", cx, cy)
    return bottom
