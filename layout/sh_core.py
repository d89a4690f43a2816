from pathlib import Path

from draw import SD, Canvas, chain, comb, dummy_mim, mim, mos, read_sizes, resistors, snap, tap

ROOT = Path(__file__).resolve().parent.parent
SIZES = read_sizes(ROOT / "spice" / name for name in ("ota.spice", "cmfb.spice", "tg.spice", "flip.spice", "sh_core.spice"))

# fingers of each device; the finger width is the schematic's w over this count
FINGERS = {
    ("ota", "xinp1"): 4, ("ota", "xinp2"): 4, ("ota", "xinn1"): 4, ("ota", "xinn2"): 4, ("ota", "xtail"): 8,
    ("ota", "xfoldp"): 12, ("ota", "xfoldn"): 12, ("ota", "xpcasp"): 6, ("ota", "xpcasn"): 6,
    ("ota", "xncasp"): 4, ("ota", "xncasn"): 4, ("ota", "xsinkp"): 4, ("ota", "xsinkn"): 4,
    ("ota", "xfoldref"): 2, ("ota", "xbncp"): 2, ("cmfb", "xeas"): 2, ("cmfb", "xear"): 2,
    ("cmfb", "xlift"): 2, ("cmfb", "xrlift"): 2,
    ("tg_s1n", "xn"): 6, ("tg_s1n", "xp"): 16, ("tg_s1t", "xn"): 2, ("tg_s1t", "xp"): 4,
    ("tg_s2", "xn"): 2, ("tg_s2", "xp"): 2, ("tg_s3", "xn"): 2, ("tg_s3", "xp"): 8,
    ("tg_s4", "xn"): 2, ("tg_s4", "xp"): 2,
}

LINE = 0.3
LINE_PITCH = 0.6


def finger(subckt, name):
    """(model, finger width, l, fingers) of a schematic device."""
    model, w, l = SIZES[subckt, name]
    count = FINGERS.get((subckt, name), 1)
    width = snap(w / count)
    if abs(width * count / w - 1) > 0.002:
        raise SystemExit(f"{subckt}.{name}: w = {w} does not split into {count} fingers on the grid")
    return model, width, l, count


def alternate(a, b, count):
    return [a if i % 2 == 0 else b for i in range(count + 1)]


# switches

def tg(canvas, cx, n_top, p_bottom, subckt, a, b, ctrl, ctrlb):
    """The nfet of a transmission gate below its pfet, both centred on cx. Column nets alternate a, b, a."""
    drawn = []
    for name, kind in (("xn", "n"), ("xp", "p")):
        _, w, l, count = finger(subckt, name)
        x = cx - (count * l + (count + 1) * SD) / 2
        columns, gates = alternate(a, b, count), [ctrl if kind == "n" else ctrlb] * count
        if kind == "n":
            drawn.append(mos(canvas, x, n_top - w, "n", w, l, columns, gates, lvt=True, taps=(False, False)))
        else:
            drawn.append(mos(canvas, x, p_bottom, "p", w, l, columns, gates, lvt=True, taps=(False, False), strap="bottom"))
    return drawn


def tg_width(subckt):
    return max(count * l + (count + 1) * SD for _, _, l, count in (finger(subckt, "xn"), finger(subckt, "xp")))


class Band:
    """Heights of the switch band from its foot y0."""

    def __init__(self, y0):
        n_tallest = max(finger(s, "xn")[1] for s in ("tg_s1n", "tg_s1t", "tg_s2", "tg_s3", "tg_s4"))
        p_tallest = max(finger(s, "xp")[1] for s in ("tg_s1n", "tg_s1t", "tg_s2", "tg_s3", "tg_s4"))
        self.y0 = y0
        self.ptap = y0 + 0.145
        self.n_b = y0 + 0.8
        self.n_a = y0 + 1.45
        self.n_top = y0 + 2.0 + n_tallest
        self.lines = [self.n_top + 1.0 + LINE_PITCH * i + 0.3 * (i >= 5) for i in range(10)]
        self.p_bottom = self.lines[-1] + 1.0
        self.p_top = self.p_bottom + p_tallest
        self.p_a = self.p_top + 0.55
        self.p_b = self.p_top + 1.2
        self.ntap = self.p_top + 1.945
        self.top = self.ntap + 0.145


# gate lines, bottom to top: nfet gates, then pfet gates in the same order
N_LINES = ["P1N", "P1T", "P2", "P1E", "P1"]
P_LINES = ["P1NB", "P1TB", "P2B", "P1EB", "P1B"]


def gate_drop(canvas, band, strap, net):
    """Take a gate strap up to its line through a met3 stub."""
    line = band.lines[(N_LINES + P_LINES).index(net)]
    canvas.via("m1", "m3", strap.cx, strap.cy)
    canvas.rect("m3", strap.cx - 0.2, min(strap.cy, line), strap.cx + 0.2, max(strap.cy, line))
    canvas.via("m2", "m3", strap.cx, line, turn=True)


def connector(canvas, band, x, levels):
    """A met3 riser at x joining the band's a (met1) and b (met2) buses on the levels given."""
    for level in levels:
        for y in ((band.n_a, band.p_a) if level == "a" else (band.n_b, band.p_b)):
            if level == "a":
                canvas.via("m1", "m3", x, y, turn=True)
            else:
                canvas.via("m2", "m3", x, y, turn=True)
    return canvas.rect("m3", x - 0.2, band.n_b, x + 0.2, band.p_b)


def bus(canvas, devices, net, level, band, reach=()):
    """The a or b bus of net over the columns of devices, out to the x positions in reach."""
    layer = "m1" if level == "a" else "m2"
    for device in devices:
        xs = device.xs(net)
        if not xs:
            continue
        if device.strap == "top":
            y = band.n_a if level == "a" else band.n_b
            comb(canvas, device, net, "bottom", layer, y, width=LINE)
        else:
            y = band.p_a if level == "a" else band.p_b
            comb(canvas, device, net, "top", layer, y, width=LINE)
    for y in ((band.n_a, band.p_a) if level == "a" else (band.n_b, band.p_b)):
        xs = [x for device in devices for x in device.xs(net)] + list(reach)
        canvas.rect(layer, min(xs) - 0.13, y - LINE / 2, max(xs) + 0.13, y + LINE / 2)


def switch_half(canvas, band, side):
    """One side's switches, drawn at negative x (the n side is the same drawing mirrored)."""
    p = side == "p"
    net = {"in": "INP" if p else "INN", "b": "BP" if p else "BN", "x": "XP" if p else "XN", "out": "OUTP" if p else "OUTN"}
    gap = 0.9
    x = -1.5
    exits = {"out": x}
    x -= gap

    def place(subckt):
        nonlocal x
        width = tg_width(subckt)
        centre = x - width / 2
        x -= width + gap
        return centre

    s3 = tg(canvas, place("tg_s3"), band.n_top, band.p_bottom, "tg_s3", net["out"], net["b"], "P2", "P2B")
    exits["b"] = x
    x -= gap
    s1t = tg(canvas, place("tg_s1t"), band.n_top, band.p_bottom, "tg_s1t", "VTCM", net["b"], "P1T", "P1TB")
    exits["vtcm"] = x
    x -= gap
    s1n = tg(canvas, place("tg_s1n"), band.n_top, band.p_bottom, "tg_s1n", net["in"], net["b"], "P1N", "P1NB")
    exits["in"] = x
    x -= 2 * gap
    exits["x"] = x
    x -= gap
    s2 = tg(canvas, place("tg_s2"), band.n_top, band.p_bottom, "tg_s2", "VCMI", net["x"], "P1E", "P1EB")
    exits["vcmi"] = x
    left = x - gap

    for devices, ctrl, ctrlb in ((s3, "P2", "P2B"), (s1t, "P1T", "P1TB"), (s1n, "P1N", "P1NB"), (s2, "P1E", "P1EB")):
        gate_drop(canvas, band, devices[0].straps[0][1], ctrl)
        gate_drop(canvas, band, devices[1].straps[0][1], ctrlb)
    bus(canvas, s3, net["out"], "a", band, [exits["out"]])
    bus(canvas, s3 + s1t + s1n, net["b"], "b", band, [exits["b"]])
    bus(canvas, s1t, "VTCM", "a", band, [exits["vtcm"]])
    bus(canvas, s1n, net["in"], "a", band, [exits["in"]])
    bus(canvas, s2, "VCMI", "a", band, [exits["vcmi"]])
    bus(canvas, s2, net["x"], "b", band, [exits["x"]])
    risers = {
        "out": connector(canvas, band, exits["out"], "ab"),
        "b": connector(canvas, band, exits["b"], "b"),
        "vtcm": connector(canvas, band, exits["vtcm"], "a"),
        "in": connector(canvas, band, exits["in"], "a"),
        "x": connector(canvas, band, exits["x"], "b"),
        "vcmi": connector(canvas, band, exits["vcmi"], "a"),
    }
    return left, risers


def switch_band(canvas, y0):
    band = Band(y0)
    s4 = tg(canvas, 0.0, band.n_top, band.p_bottom, "tg_s4", "OUTP", "OUTN", "P1", "P1B")
    gate_drop(canvas, band, s4[0].straps[0][1], "P1")
    gate_drop(canvas, band, s4[1].straps[0][1], "P1B")
    bus(canvas, s4, "OUTP", "a", band, [-1.5])
    bus(canvas, s4, "OUTN", "b", band, [1.5])
    left, risers = switch_half(canvas, band, "p")
    canvas.mirror = True
    switch_half(canvas, band, "n")
    canvas.mirror = False

    # lines, taps and well across the band
    for y, name in zip(band.lines, N_LINES + P_LINES):
        canvas.rect("m2", left, y - LINE / 2, -left, y + LINE / 2)
        canvas.label("m2", name, left + 0.2, y)
    vss = tap(canvas, left, band.y0, -left, band.y0 + 0.29, "p")
    vdd = tap(canvas, left, band.ntap - 0.145, -left, band.ntap + 0.145, "n")
    canvas.rect("nwell", left - 0.2, band.p_bottom - 0.2, -left + 0.2, band.top + 0.2)
    return band, left, risers, vss, vdd


# hold capacitors

class Array:
    """The hold capacitor array: two rows of four units, p units top left and bottom right, in a ring of dummies."""

    def __init__(self, top):
        _, w, l = SIZES["flip", "xcp1"]
        self.w, self.l = w, l
        self.centre_gap = 1.9
        self.gap = 1.6
        self.ring = 2.0
        self.channel = 3.7
        self.top = top
        self.row1 = top - self.ring - self.gap - l
        self.row2 = self.row1 - self.channel - l
        self.bottom = self.row2 - self.gap - self.ring
        self.col2 = -self.centre_gap - w
        self.col1 = self.col2 - self.gap - w
        self.ring_x = self.col1 - self.gap - self.ring
        self.y1 = self.row1 - 0.14 - 0.65
        self.y2 = self.row2 + l + 0.14 + 0.65
        self.corner = self.col1 - self.gap / 2


def array_half(canvas, array):
    """Units, dummies and side tracks of one half (drawn at negative x)."""
    w, l = array.w, array.l
    for col in (array.col1, array.col2):
        for row in (array.row1, array.row2):
            mim(canvas, col, row, w, l)
        dummy_mim(canvas, col, array.top - array.ring, w, array.ring, "top")
        dummy_mim(canvas, col, array.bottom, w, array.ring, "bottom")
    for row in (array.row1, array.row2):
        dummy_mim(canvas, array.ring_x, row, array.ring, l, "left")
    # top plates of a row join their track across both columns
    canvas.rect("m4", array.col1 + 0.1, array.y1, array.col2 + w - 0.1, array.row1 + 0.3)
    canvas.rect("m4", array.col1 + 0.1, array.row2 + l - 0.3, array.col2 + w - 0.1, array.y2)

    # tracks: row 1 plates meet level 1, row 2 plates meet level 2
    left = array.col1 - 0.14
    for layer, start in (("m3", left), ("m4", array.corner - 0.2)):
        canvas.rect(layer, start, array.y1 - 0.65, -0.6, array.y1 + 0.65)
        canvas.rect(layer, left, array.y2 - 0.65, -0.6, array.y2 + 0.65)
    # bottom plates of row 1 are joined in the gap between the columns too
    canvas.rect("m3", array.col1 + w, array.y1, array.col2, array.row1 + l)


def hold_array(canvas, top):
    array = Array(top)
    array_half(canvas, array)
    canvas.mirror = True
    array_half(canvas, array)
    canvas.mirror = False

    # the crossing at the centre: XP and BP straight down on met4 and met3, XN over met5, BN under met2
    for layer in ("m3", "m4"):
        canvas.rect(layer, -0.6, array.y1 - 0.65, 0.2, array.y1 + 0.65)
        canvas.rect(layer, -0.2, array.y2 - 0.65, 0.6, array.y2 + 0.65)
        canvas.rect(layer, -0.2, array.y2, 0.2, array.y1)
    canvas.via("m4", "m5", 1.2, array.y1)
    canvas.via("m4", "m5", -1.2, array.y2)
    canvas.rect("m5", -2.0, array.y2 - 0.8, 2.0, array.y1 + 0.8)
    canvas.via("m2", "m3", 1.2, array.y1, 1.0, 1.0)
    canvas.via("m2", "m3", -1.2, array.y2, 1.0, 1.0)
    canvas.rect("m2", -1.6, array.y2 - 0.4, 1.6, array.y1 + 0.4)
    return array


# amplifier

def device(canvas, x, y, subckt, name, columns, gates, strap="top", taps=(True, True)):
    """A schematic device drawn as a row of fingers from (x, y); dummies may be added at the ends."""
    model, w, l, _ = finger(subckt, name)
    kind = "p" if "pfet" in model else "n"
    return mos(canvas, x, y, kind, w, l, columns, gates, lvt="lvt" in model, taps=taps, strap=strap)


def row_width(subckt, name, fingers):
    _, _, l, _ = finger(subckt, name)
    return fingers * l + (fingers + 1) * SD


def tie_dummies(canvas, device):
    """Join the gate strap of an end finger to the outer column, so that the dummy is shorted."""
    first, last = device.straps[0][1], device.straps[-1][1]
    (_, x0), (_, x1) = device.columns[0], device.columns[-1]
    y = first.cy
    edge = device.diff.y1 if device.strap == "top" else device.diff.y0
    canvas.rect("m1", x0 - 0.13, min(y, edge) - 0.115, first.x0 + 0.1, max(y, edge) + 0.115)
    canvas.rect("m1", last.x1 - 0.1, min(y, edge) - 0.115, x1 + 0.13, max(y, edge) + 0.115)


def land(canvas, top_layer, x, strap):
    """Bring a route on top_layer down onto a met1 gate strap."""
    canvas.via("m1", top_layer, x, strap.cy, turn=True)


def route(canvas, points, width=0.4):
    """A path of (layer, x, y) points; a change of layer at one point places a via stack there."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    for (la, xa, ya), (lb, xb, yb) in zip(points, points[1:]):
        if la == lb:
            canvas.wire(la, [(xa, ya), (xb, yb)], width)
        else:
            low, high = sorted((la, lb), key=order.index)
            canvas.via(low, high, xa, ya, turn=abs(xb - xa) > abs(yb - ya))


def diode(canvas, device, net):
    """Join the columns of net to the device's gate strap."""
    strap = device.straps[0][1]
    for x in device.xs(net):
        y = device.diff.y0 + 0.16 if device.strap == "bottom" else device.diff.y1 - 0.16
        near = min(max(x, strap.x0 + 0.2), strap.x1 - 0.2)
        canvas.via("m1", "m2", x, y)
        canvas.wire("m2", [(x, y), (x, strap.cy), (near, strap.cy)], 0.26)
        canvas.via("m1", "m2", near, strap.cy, turn=True)


class Ota:
    pass


def ota(canvas, top):
    o = Ota()
    l_in = finger("ota", "xinp1")[2]
    pitch = l_in + SD

    # input quad: row a has its strap on top, row b below, and they share the TAIL and FP buses between them
    width = row_width("ota", "xinp1", 10)
    x0 = -width / 2
    ya = top - 6.2
    yb = ya - 1.85 - finger("ota", "xinn2")[1]
    quad_a = device(canvas, x0, ya, "ota", "xinp1", ["TAIL", "TAIL", "FN", "TAIL", "FN", "TAIL", "FP", "TAIL", "FP", "TAIL", "TAIL"],
                    ["TAIL"] + ["XN"] * 4 + ["XP"] * 4 + ["TAIL"])
    quad_b = device(canvas, x0, yb, "ota", "xinn2", ["TAIL", "TAIL", "FP", "TAIL", "FP", "TAIL", "FN", "TAIL", "FN", "TAIL", "TAIL"],
                    ["TAIL"] + ["XP"] * 4 + ["XN"] * 4 + ["TAIL"], strap="bottom")
    for row in (quad_a, quad_b):
        tie_dummies(canvas, row)
    o.fn_a = quad_a.diff.y1 + 1.0
    o.fn_b = quad_b.diff.y0 - 1.0
    o.tail_a, o.fp_a = ya - 0.6, ya - 1.25
    o.x_near, o.x_far, o.x_tail = 10.4, 11.2, 12.0
    comb(canvas, quad_a, "FN", "top", "m2", o.fn_a, 0.3, (-o.x_far, o.x_near))
    comb(canvas, quad_b, "FN", "bottom", "m2", o.fn_b, 0.3, (-o.x_far, o.x_near))
    comb(canvas, quad_a, "FP", "bottom", "m2", o.fp_a, 0.3, (-o.x_near, o.x_far))
    comb(canvas, quad_b, "FP", "top", "m2", o.fp_a, 0.3)
    comb(canvas, quad_a, "TAIL", "bottom", "m1", o.tail_a, 0.3)
    comb(canvas, quad_b, "TAIL", "top", "m1", o.tail_a, 0.3)

    # gates of the quad: XN on met4 and XP on met3 cross between the rows
    finger_x = [x0 + SD + i * pitch + l_in / 2 for i in range(10)]
    strap_a = {net: box for net, box in quad_a.straps}
    strap_b = {net: box for net, box in quad_b.straps}
    cross_n, cross_p = ya - 0.9, ya - 1.6
    xn_a, xp_a, xp_b, xn_b = finger_x[4], finger_x[5], finger_x[2], finger_x[7]
    land(canvas, "m4", xn_a, strap_a["XN"])
    land(canvas, "m4", xp_a, strap_a["XP"])
    canvas.wire("m4", [(xn_a, strap_a["XN"].cy), (xn_a, cross_n), (xn_b, cross_n), (xn_b, strap_b["XN"].cy)], 0.4)
    canvas.wire("m3", [(xp_a, strap_a["XP"].cy), (xp_a, cross_p), (xp_b, cross_p), (xp_b, strap_b["XP"].cy)], 0.4)
    land(canvas, "m4", xn_b, strap_b["XN"])
    land(canvas, "m3", xp_b, strap_b["XP"])
    o.xn, o.xp = (xn_a, strap_a["XN"].cy), (xp_a, strap_a["XP"].cy)

    # tail below the quad, strap at the bottom
    yt = yb - 2.3 - finger("ota", "xtail")[1]
    tail = device(canvas, x0, yt, "ota", "xtail", ["VSS", "VSS"] + ["TAIL", "VSS"] * 4 + ["VSS"],
                  ["VSS"] + ["VBN"] * 8 + ["VSS"], strap="bottom")
    tie_dummies(canvas, tail)
    o.tail_t = yb - 1.7
    comb(canvas, tail, "TAIL", "top", "m1", o.tail_t, 0.3)
    o.vss_t = yt - 1.0
    tail_taps = [t.cx for t in tail.taps]
    comb(canvas, tail, "VSS", "bottom", "m2", o.vss_t, 0.3, (-o.x_tail - 1.0, o.x_tail + 1.0))
    comb(canvas, tail, tail_taps, "bottom", "m2", o.vss_t, 0.3)
    for t in tail.taps:
        canvas.rect("m1", t.x0, t.y0, t.x1, quad_a.taps[0].y1)
    o.vbn = tail.straps[1][1]
    # TAIL reaches its risers on met2
    for sign in (-1, 1):
        for y, row in ((o.tail_a, quad_a), (o.tail_t, tail)):
            x = sign * max(abs(x) for x in row.xs("TAIL"))
            canvas.via("m1", "m2", x, y, turn=True)
            canvas.wire("m2", [(x, y), (sign * o.x_tail, y)], 0.3)

    # folding sources, interdigitated A B B A B A A B A B B A around the centre
    fold_w = finger("ota", "xfoldp")[1]
    pattern = ["FP", "FN", "FN", "FP", "FN", "FP", "FP", "FN", "FP", "FN", "FN", "FP"]
    columns = ["VDD", "VDD"]
    for drain in pattern:
        columns += [drain, "VDD"]
    columns += ["VDD"]
    fold_width = row_width("ota", "xfoldp", 26)
    yf = o.vss_t - 3.2 - fold_w
    fold = device(canvas, -fold_width / 2, yf, "ota", "xfoldp", columns, ["VDD"] + ["PFB"] * 24 + ["VDD"])
    tie_dummies(canvas, fold)
    o.fp_f = fold.diff.y1 + 1.0
    o.vdd_f, o.fn_f = yf - 0.6, yf - 1.25
    comb(canvas, fold, "FP", "top", "m2", o.fp_f, 0.3)
    comb(canvas, fold, "VDD", "bottom", "m1", o.vdd_f, 0.3)
    comb(canvas, fold, [t.cx for t in fold.taps], "bottom", "m1", o.vdd_f, 0.3)
    comb(canvas, fold, "FN", "bottom", "m2", o.fn_f, 0.3)
    # a well tap along the row keeps every finger within the latch-up distance
    o.ntap_f = yf - 1.9
    strip = tap(canvas, fold.diff.x0, o.ntap_f - 0.145, fold.diff.x1, o.ntap_f + 0.145, "n")
    for x in fold.xs("VDD")[::4]:
        canvas.rect("m1", x - 0.13, strip.y0, x + 0.13, o.vdd_f)
    above = tap(canvas, fold.diff.x0, fold.diff.y1 + 1.455, fold.diff.x1, fold.diff.y1 + 1.745, "n")
    for t in fold.taps:
        canvas.rect("m1", t.x0, t.y1 - 0.1, t.x1, above.y1)
        canvas.rect("m1", min(t.x0, above.x0), above.y0, max(t.x1, above.x1), above.y1)
    canvas.rect("nwell", fold.outline.x0 - 0.2, strip.y0 - 0.3, fold.outline.x1 + 0.2, above.y1 + 0.3)
    o.pfb = fold.straps[1][1]
    o.fold = fold

    # cascodes and bias: a pmos row (straps below) over an nmos row (straps above), gate lines between them
    cas_w = finger("ota", "xpcasp")[1]
    o.pmos_top = o.ntap_f - 0.145 - 0.35 - 0.75
    o.pmos_y = o.pmos_top - cas_w
    ncas_w = finger("ota", "xncasp")[1]
    o.vbpc_line = o.pmos_y - 1.0
    o.vbnc_line = o.vbpc_line - 0.6
    o.nmos_top = o.vbnc_line - 1.0
    o.nmos_y = o.nmos_top - ncas_w
    o.cas_x = -15.5
    half_cascodes(canvas, o)
    canvas.mirror = True
    half_cascodes(canvas, o, mirrored=True)
    canvas.mirror = False
    bias_devices(canvas, o)
    nwell_bottom = o.vbpc_line + 0.3
    canvas.rect("nwell", fold.outline.x0 - 0.2, nwell_bottom, fold.outline.x1 + 0.2, o.ntap_f)
    sinks(canvas, o)
    miller(canvas, o)
    canvas.mirror = True
    miller(canvas, o)
    canvas.mirror = False

    # sources of the bias NMOS reach the sink supply on met3
    y = o.nmos_top - max(finger("ota", name)[1] for name in o.nmos_bias) - 0.6
    xs = [one.columns[0][1] for one in o.nmos_bias.values()]
    for one in o.nmos_bias.values():
        x = one.columns[0][1]
        canvas.rect("m1", x - 0.13, y, x + 0.13, one.diff.y0 + 0.1)
    canvas.rect("m1", min(xs) - 0.13, y - 0.15, max(xs) + 0.13, y + 0.15)
    route(canvas, [("m1", -3.0, y), ("m3", -3.0, y), ("m3", -3.0, o.vss_sink), ("m2", -3.0, o.vss_sink)])
    return o


def miller(canvas, o):
    """Miller capacitor from CMC to ZP and its nulling resistor from ZP to the OTA output, p side."""
    _, cw, cl = SIZES["ota", "xccp"]
    _, rw, rl = SIZES["ota", "xrzp"]
    cap_top = o.oa_line - 2.2
    x1 = -14.2 - 1.6
    plate, top = mim(canvas, x1 - cw, cap_top - cl, cw, cl)
    x_res = -14.7
    res_top = o.oa_line - 0.8 - 2.08
    pads, _ = resistors(canvas, x_res, res_top - rl, rl, [("ZP", "OAP")])
    # nulling resistor to the output bus and to the bottom plate
    pad = pads[0, "top"]
    route(canvas, [("m1", x_res, pad.cy), ("m1", x_res, o.oa_line), ("m2", x_res, o.oa_line)], 0.26)
    pad = pads[0, "bottom"]
    canvas.via("m1", "m3", x_res, pad.cy, 0.26, 1.0)
    canvas.rect("m3", plate.x1 - 0.5, plate.y0, x_res + 0.3, plate.y1)
    # top plate to the sink gate strap
    strap = o.cmc
    x_land = o.sink_row.columns[2][1] + SD / 2 + finger("ota", "xsinkp")[2] / 2
    canvas.rect("m4", top.x0, strap.cy - 0.2, top.x1, top.y0 + 0.5)
    canvas.wire("m4", [(top.x1, strap.cy), (x_land, strap.cy)], 0.4)
    canvas.via("m1", "m4", x_land, strap.cy, turn=True)
    o.cmc_label = (top.x0 + 2.0, strap.cy)
    o.miller_plate = plate


def half_cascodes(canvas, o, mirrored=False):
    """The p-side PMOS and NMOS cascodes (the n side is the mirror image)."""
    fp, oa, sp = ("FN", "OAN", "SN") if mirrored else ("FP", "OAP", "SP")
    width = row_width("ota", "xpcasp", 6)
    pcas = device(canvas, o.cas_x - width / 2, o.pmos_y, "ota", "xpcasp", alternate(fp, oa, 6), ["VBPC"] * 6,
                  strap="bottom", taps=(True, False))
    comb(canvas, pcas, fp, "top", "m1", o.pmos_top + 0.6, 0.3, (o.cas_x, -o.x_near))
    comb(canvas, pcas, oa, "top", "m2", o.pmos_top + 1.25, 0.3, (o.cas_x - 4.5, o.cas_x))
    tap_strip = pcas.taps[0]
    canvas.rect("m1", tap_strip.x0, tap_strip.y0, tap_strip.x1, o.ntap_f)
    width = row_width("ota", "xncasp", 4)
    ncas = device(canvas, o.cas_x - width / 2, o.nmos_y, "ota", "xncasp", alternate(sp, oa, 4), ["VBNC"] * 4,
                  taps=(True, False))
    o.sp_line, o.oa_line = o.nmos_y - 0.6, o.nmos_y - 1.25
    comb(canvas, ncas, sp, "bottom", "m1", o.sp_line, 0.3, (o.cas_x, -12.6))
    comb(canvas, ncas, oa, "bottom", "m2", o.oa_line, 0.3, (o.cas_x - 4.5, o.cas_x))
    # gate lines reach the straps
    canvas.rect("m1", pcas.straps[0][1].x0, o.vbpc_line - 0.15, pcas.straps[0][1].x1, pcas.straps[0][1].y1)
    canvas.rect("m1", ncas.straps[0][1].x0, ncas.straps[0][1].y0, ncas.straps[0][1].x1, o.vbnc_line + 0.15)

    # the folding node comes down its riser onto the cascode source
    x = -o.x_near
    route(canvas, [("m2", x, o.fp_a if not mirrored else o.fn_a), ("m3", x, o.fp_a if not mirrored else o.fn_a),
                   ("m3", x, o.pmos_top + 0.6), ("m1", x, o.pmos_top + 0.6)])
    for y in ((o.fp_f,) if not mirrored else (o.fn_b, o.fn_f)):
        canvas.via("m2", "m3", x, y, turn=True)
    x = -o.x_far
    route(canvas, [("m2", x, o.fn_a if not mirrored else o.fp_a), ("m3", x, o.fn_a if not mirrored else o.fp_a),
                   ("m3", x, o.fn_f if not mirrored else o.fp_f), ("m2", x, o.fn_f if not mirrored else o.fp_f)])
    if not mirrored:
        canvas.via("m2", "m3", x, o.fn_b, turn=True)
    # tail risers
    x = -o.x_tail
    route(canvas, [("m2", x, o.tail_a), ("m3", x, o.tail_a), ("m3", x, o.tail_t), ("m2", x, o.tail_t)])

    # output node riser from the PMOS cascode to the NMOS cascode
    x = o.cas_x - 4.5
    route(canvas, [("m2", x, o.pmos_top + 1.25), ("m3", x, o.pmos_top + 1.25), ("m3", x, o.oa_line), ("m2", x, o.oa_line)])
    o.oa_x = x
    o.pcas_taps = pcas.taps
    o.ncas_taps = ncas.taps


def placed(canvas, subckt, name, column, x_column, y, columns, gates, strap):
    """A small device placed so that its column number column sits at x_column."""
    _, w, l, _ = finger(subckt, name)
    x0 = x_column - SD / 2 - column * (l + SD)
    return device(canvas, x0, y, subckt, name, columns, gates, strap=strap, taps=(False, False))


def bias_devices(canvas, o):
    """Cascode gate generators and the folding diode, between the two cascodes.

    Each PMOS drain column sits straight above the NMOS drain column of its net.
    """
    x_vbnc, x_pfb, x_vbpc = -6.0, 0.0, 7.8
    w = {name: finger("ota", name)[1] for name in ("xbncn", "xfoldbias", "xbpcn", "xbncp", "xfoldref", "xbpcp")}
    # the PMOS devices hang from the well tap, since their far edge must stay within the latch-up distance of it
    pmos = {
        "xbncp": placed(canvas, "ota", "xbncp", 1, x_vbnc, o.pmos_top - w["xbncp"], ["VDD", "VBNC", "VDD"], ["VBP"] * 2, "bottom"),
        "xfoldref": placed(canvas, "ota", "xfoldref", 1, x_pfb, o.pmos_top - w["xfoldref"], ["VDD", "PFB", "VDD"], ["PFB"] * 2, "bottom"),
        "xbpcp": placed(canvas, "ota", "xbpcp", 1, x_vbpc, o.pmos_top - w["xbpcp"], ["VDD", "VBPC"], ["VBPC"], "bottom"),
    }
    nmos = {
        "xbncn": placed(canvas, "ota", "xbncn", 1, x_vbnc, o.nmos_top - w["xbncn"], ["VSS", "VBNC"], ["VBNC"], "top"),
        "xfoldbias": placed(canvas, "ota", "xfoldbias", 1, x_pfb, o.nmos_top - w["xfoldbias"], ["VSS", "PFB"], ["VBN"], "top"),
        "xbpcn": placed(canvas, "ota", "xbpcn", 1, x_vbpc, o.nmos_top - w["xbpcn"], ["VSS", "VBPC"], ["VBN"], "top"),
    }
    # supply of the PMOS side to the well tap above
    vdd = o.pmos_top + 0.6
    for name in pmos:
        comb(canvas, pmos[name], "VDD", "top", "m1", vdd, 0.3)
    left = min(x for device in pmos.values() for x in device.xs("VDD"))
    right = max(x for device in pmos.values() for x in device.xs("VDD"))
    canvas.rect("m1", left - 0.13, vdd - 0.15, right + 0.13, vdd + 0.15)
    for x in (left, x_pfb, right):
        canvas.rect("m1", x - 0.13, vdd, x + 0.13, o.ntap_f)

    diode(canvas, pmos["xfoldref"], "PFB")
    diode(canvas, pmos["xbpcp"], "VBPC")
    diode(canvas, nmos["xbncn"], "VBNC")
    strap = pmos["xbpcp"].straps[0][1]
    canvas.rect("m1", strap.x0, o.vbpc_line - 0.15, strap.x1, strap.y1)
    strap = nmos["xbncn"].straps[0][1]
    canvas.rect("m1", strap.x0, strap.y0, strap.x1, o.vbnc_line + 0.15)

    # drains joined straight down on met2
    for net, x, top, bottom in (("VBNC", x_vbnc, pmos["xbncp"], nmos["xbncn"]), ("VBPC", x_vbpc, pmos["xbpcp"], nmos["xbpcn"])):
        y0, y1 = bottom.diff.y1 - 0.16, top.diff.y0 + 0.16
        canvas.via("m1", "m2", x, y0)
        canvas.via("m1", "m2", x, y1)
        canvas.rect("m2", x - 0.13, y0, x + 0.13, y1)
        line = o.vbnc_line if net == "VBNC" else o.vbpc_line
        canvas.via("m1", "m2", x, line, turn=True)

    # PFB down the centre from the folding strap to both devices
    y0, y1 = nmos["xfoldbias"].diff.y1 - 0.3, o.pfb.cy
    canvas.via("m1", "m3", x_pfb, y0)
    canvas.via("m1", "m3", x_pfb, y1)
    strap = pmos["xfoldref"].straps[0][1]
    canvas.via("m1", "m3", strap.cx, strap.cy, turn=True)
    canvas.rect("m3", x_pfb - 0.2, y0, x_pfb + 0.2, y1)

    # VBN joins the two NMOS gates and rises to the tail strap
    a, b = nmos["xfoldbias"].straps[0][1], nmos["xbpcn"].straps[0][1]
    o.vbn_x = 3.225
    canvas.via("m1", "m2", a.cx, a.cy, turn=True)
    canvas.via("m1", "m2", b.cx, b.cy, turn=True)
    canvas.rect("m2", a.cx, a.cy - 0.15, b.cx, a.cy + 0.15)
    route(canvas, [("m2", o.vbn_x, a.cy), ("m3", o.vbn_x, a.cy), ("m3", o.vbn_x, o.vbn.cy), ("m1", o.vbn_x, o.vbn.cy)])
    o.vbp = pmos["xbncp"].straps[0][1]
    o.nmos_bias = nmos

    # gate lines across the whole row
    canvas.rect("m1", o.cas_x - 2, o.vbpc_line - 0.15, -o.cas_x + 2, o.vbpc_line + 0.15)
    canvas.rect("m1", o.cas_x - 2, o.vbnc_line - 0.15, -o.cas_x + 2, o.vbnc_line + 0.15)


def sinks(canvas, o):
    """The CM sinks, interdigitated A B B A with end dummies, below the NMOS cascodes."""
    w = finger("ota", "xsinkp")[1]
    width = row_width("ota", "xsinkp", 10)
    o.sink_top = o.oa_line - 0.15 - 1.6 - 1.25 - 0.5
    y = o.sink_top - w
    columns = ["VSS", "VSS", "SP", "VSS", "SN", "VSS", "SN", "VSS", "SP", "VSS", "VSS"]
    row = device(canvas, -width / 2, y, "ota", "xsinkp", columns, ["VSS"] + ["CMC"] * 8 + ["VSS"], strap="bottom")
    tie_dummies(canvas, row)
    o.sp_sink, o.sn_sink = o.sink_top + 0.6, o.sink_top + 1.25
    comb(canvas, row, "SP", "top", "m1", o.sp_sink, 0.3, (-12.6, 0))
    comb(canvas, row, "SN", "top", "m2", o.sn_sink, 0.3, (0, 12.6))
    o.vss_sink = y - 1.0
    comb(canvas, row, "VSS", "bottom", "m2", o.vss_sink, 0.3)
    comb(canvas, row, [t.cx for t in row.taps], "bottom", "m2", o.vss_sink, 0.3)
    o.cmc = row.straps[1][1]
    o.sink_row = row
    # SP and SN meet the cascode sources
    canvas.rect("m1", -12.6 - 0.15, o.sp_sink - 0.15, -12.6 + 0.15, o.sp_line + 0.15)
    route(canvas, [("m1", 12.6, o.sp_line), ("m1", 12.6, o.sn_sink), ("m2", 12.6, o.sn_sink)], 0.3)


# common-mode feedback

SEGMENTS = 5


def resistor_plan():
    """Segments of the CMFB resistors, left to right, as (bottom net, top net, body length).

    Every 250 um unit is SEGMENTS straight segments. The sense strings sit outside the reference strings,
    and the lift unit is split around the reference lift, so that each group's centre is the array's.
    """
    _, _, unit = SIZES["cmfb", "xrsp1"]
    _, _, shift = SIZES["cmfb", "xshifta"]
    seg, half = unit / SEGMENTS, shift / 2

    def cut(prefix, start, end, segments, size):
        return [(a, b, size) for a, b in chain(prefix, start, end, segments)]

    left = [("VSS", "VSS", seg)] + cut("SA", "DA", "NDA", 2, half)
    left += cut("SP", "OUTP", "S", 4 * SEGMENTS, seg) + cut("RP", "VCM", "R", 4 * SEGMENTS, seg)
    # an odd count per unit leaves the lift's middle node at the top of the array
    middle = cut("LA", "S", "LM", SEGMENTS, seg) + cut("RL", "RL2", "R", 2 * SEGMENTS, seg) + cut("LB", "L2", "LM", SEGMENTS, seg)
    right = cut("RN", "R", "VCM", 4 * SEGMENTS, seg) + cut("SN", "S", "OUTN", 4 * SEGMENTS, seg)
    right += cut("SB", "CMO", "DB", 2, half) + [("VSS", "VSS", seg)]
    return left + middle + right


class Cmfb:
    pass


def cmfb(canvas, top):
    c = Cmfb()
    plan = resistor_plan()
    pitch = 0.6
    x0 = -(len(plan) - 1) * pitch / 2
    body = top - 2.08 - max(size for _, _, size in plan)
    pads, span = resistors(canvas, x0, body, 0, plan, pitch)
    c.span, c.body, c.plan = span, body, plan
    points = {}
    for (i, end), pad in pads.items():
        net = plan[i][0] if end == "bottom" else plan[i][1]
        points.setdefault(net, []).append((pad.cx, pad))
    c.points = points
    # the lift's middle node joins over the top heads
    (xa, a), (xb, b) = points["LM"]
    canvas.rect("m1", min(xa, xb) - 0.125, a.y1 - 0.3, max(xa, xb) + 0.125, a.y1)
    # each pad of S, R and VCM drops on met1 to its net's track below the array
    c.cap_x = {"sense": 24.6, "reference": 12.07}
    reach = {"S": c.cap_x["sense"], "R": c.cap_x["reference"], "VCM": 10.9}
    tracks = {"S": body - 2.8, "R": body - 3.4, "VCM": body - 4.0}
    c.tracks = tracks
    for net, y in tracks.items():
        xs = [x for x, _ in points[net]] + [-reach[net], reach[net]]
        for x, pad in points[net]:
            canvas.rect("m1", x - 0.125, y - 0.15, x + 0.125, pad.y0 + 0.1)
            canvas.via("m1", "m2", x, y, turn=True)
        canvas.rect("m2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
    amplifier_cm(canvas, c, body + 0.6)
    cm_capacitors(canvas, c)
    return c


def amplifier_cm(canvas, c, body):
    """Error amplifier, lifts and output pull-downs below the resistor array.

    The NMOS row has its straps below and the PMOS row its straps above, so every gate meets the channel
    between the two rows. Drains of the NMOS row rise to lines of the channel under the array.
    """
    lines_a = {"DA": body - 5.3, "DB": body - 5.9, "NDA": body - 6.5, "CMO": body - 7.1}
    c.lines_a = lines_a
    n_top = body - 8.4
    l_pair = finger("cmfb", "xeas")[2]
    pair_w = finger("cmfb", "xeas")[1]
    # NMOS row
    nmos = {}
    width = row_width("cmfb", "xeas", 4)
    nmos["pair"] = device(canvas, -width / 2, n_top - pair_w, "cmfb", "xeas", ["DA", "ET", "DB", "ET", "DA"], ["S", "R", "R", "S"],
                          strap="bottom", taps=(False, False))
    w = finger("cmfb", "xeatail")[1]
    nmos["tail"] = placed(canvas, "cmfb", "xeatail", 0, 7.5, n_top - w, ["ET", "VSS"], ["VBN"], "bottom")
    w = finger("cmfb", "xdiode")[1]
    nmos["mirror"] = placed(canvas, "cmfb", "xdiode", 0, -13.0, n_top - w, ["NDA", "VSS", "CMO"], ["NDA", "NDA"], "bottom")
    w = finger("sh_core", "xpdp")[1]
    nmos["pdp"] = placed(canvas, "sh_core", "xpdp", 0, -21.0, n_top - w, ["OUTP", "VSS"], ["PD"], "bottom")
    canvas.mirror = True
    nmos["pdn"] = placed(canvas, "sh_core", "xpdn", 0, -21.0, n_top - w, ["OUTN", "VSS"], ["PD"], "bottom")
    canvas.mirror = False
    for name, net in (("mirror", "NDA"), ("mirror", "CMO")):
        comb(canvas, nmos[name], net, "top", "m2", lines_a[net], 0.3)
    # the pair's drains cross the nearer lines on met3
    pair = nmos["pair"]
    for net in ("DA", "DB"):
        for x in pair.xs(net):
            y = pair.diff.y1 - 0.16
            canvas.via("m1", "m3", x, y)
            canvas.rect("m3", x - 0.2, y, x + 0.2, lines_a[net])
            canvas.via("m2", "m3", x, lines_a[net], turn=True)
    et = n_top + 0.6
    comb(canvas, nmos["pair"], "ET", "top", "m1", et, 0.3, (0, 7.5))
    comb(canvas, nmos["tail"], "ET", "top", "m1", et, 0.3)
    diode(canvas, nmos["mirror"], "NDA")

    # substrate tap along the row, which is also its VSS bus
    c.ptap = n_top - 5.2
    strip = tap(canvas, -23.5, c.ptap - 0.145, 23.5, c.ptap + 0.145, "p")
    for name in ("tail", "mirror", "pdp", "pdn"):
        canvas.mirror = name == "pdn"
        for x in nmos[name].xs("VSS"):
            y = nmos[name].diff.y0 + 0.16
            canvas.via("m1", "m2", x, y)
            canvas.rect("m2", x - 0.13, c.ptap, x + 0.13, y)
            canvas.via("m1", "m2", x, c.ptap, turn=True)
        canvas.mirror = False
    # the dummy resistors at both ends of the array are tied to this tap
    for (x, pad), (_, other) in zip(c.points["VSS"][0::2], c.points["VSS"][1::2]):
        canvas.rect("m1", x - 0.125, c.ptap, x + 0.125, max(pad.y1, other.y1))
        canvas.rect("m1", min(x, 0) - 0.125, c.ptap - 0.145, max(x, 0) + 0.125, c.ptap + 0.145)
    c.nmos = nmos

    # PMOS row: sources of the pair and the lifts, straps on top
    p_top = c.ptap - 6.4
    w = finger("cmfb", "xeasrca")[1]
    pmos = {}
    pmos["source"] = placed(canvas, "cmfb", "xeasrca", 0, -10.0, p_top - w, ["DA", "VDD", "DB"], ["VBP", "VBP"], "top")
    w = finger("cmfb", "xlift")[1]
    pmos["lift"] = placed(canvas, "cmfb", "xlift", 1, c.points["L2"][0][0], p_top - w, ["VDD", "L2", "VDD"], ["PD", "PD"], "top")
    pmos["rlift"] = placed(canvas, "cmfb", "xrlift", 1, c.points["RL2"][0][0], p_top - w, ["VDD", "RL2", "VDD"], ["PD", "PD"], "top")
    c.p_bottom = p_top - max(finger("cmfb", name)[1] for name in ("xeasrca", "xlift"))
    c.vdd = c.p_bottom - 0.7
    strip = tap(canvas, -12.0, c.vdd - 0.145, 12.0, c.vdd + 0.145, "n")
    for one in pmos.values():
        for x in one.xs("VDD"):
            canvas.rect("m1", x - 0.13, c.vdd, x + 0.13, one.diff.y0 + 0.1)
    canvas.rect("nwell", -12.5, c.vdd - 0.5, 12.5, p_top + 0.7)
    c.pmos = pmos
    cm_routes(canvas, c, nmos, pmos)
    return nmos


def cm_routes(canvas, c, nmos, pmos):
    """Gates, drains and the lines between the amplifier rows."""
    lines_b = {"PD": c.ptap - 0.8, "VBN": c.ptap - 1.4, "VBP": c.ptap - 2.0}
    c.lines_b = lines_b
    pair = nmos["pair"]
    straps = pair.straps
    # S and R come straight down from their tracks onto the pair's straps
    for (net, strap), x in zip(straps, (-3.435, -1.0, 3.435)):
        route(canvas, [("m2", x, c.tracks[net]), ("m3", x, c.tracks[net]), ("m3", x, strap.cy), ("m1", x, strap.cy)])
    # gates to the lines of the channel below the NMOS row, on met3
    strap = nmos["tail"].straps[0][1]
    route(canvas, [("m1", strap.cx, strap.cy), ("m3", strap.cx, strap.cy), ("m3", strap.cx, lines_b["VBN"]), ("m2", strap.cx, lines_b["VBN"])])
    # the pull-down straps reach out past the output column, away from the source
    strap = nmos["pdp"].straps[0][1]
    for sign in (-1, 1):
        canvas.mirror = sign > 0
        canvas.rect("m1", -21.9, strap.y0, strap.x1, strap.y1)
        route(canvas, [("m1", -21.7, strap.cy), ("m3", -21.7, strap.cy), ("m3", -21.7, lines_b["PD"]), ("m2", -21.7, lines_b["PD"])])
    canvas.mirror = False
    strap = pmos["source"].straps[0][1]
    route(canvas, [("m1", strap.cx, strap.cy), ("m3", strap.cx, strap.cy), ("m3", strap.cx, lines_b["VBP"]), ("m2", strap.cx, lines_b["VBP"])])
    for name in ("lift", "rlift"):
        strap = pmos[name].straps[0][1]
        x = strap.x1 + 0.7
        canvas.rect("m1", min(x - 0.2, strap.x0), strap.y0, max(x + 0.2, strap.x1), strap.y1)
        route(canvas, [("m1", x, strap.cy), ("m3", x, strap.cy), ("m3", x, lines_b["PD"]), ("m2", x, lines_b["PD"])])
    canvas.rect("m2", -21.9, lines_b["PD"] - 0.15, 21.9, lines_b["PD"] + 0.15)
    canvas.rect("m2", pmos["source"].straps[0][1].cx - 0.2, lines_b["VBP"] - 0.15, -4.6, lines_b["VBP"] + 0.15)
    canvas.rect("m2", 0.4, lines_b["VBN"] - 0.15, nmos["tail"].straps[0][1].cx + 0.2, lines_b["VBN"] + 0.15)
    c.vbn_x, c.vbp_x = 0.6, -5.0

    # drains of the PMOS row rise on met3 to the lines above the NMOS row
    source = pmos["source"]
    for net in ("DA", "DB"):
        x = source.xs(net)[0]
        top = source.diff.y1 - 0.16
        canvas.via("m1", "m3", x, top)
        canvas.via("m2", "m3", x, c.lines_a[net], turn=True)
        canvas.rect("m3", x - 0.2, top, x + 0.2, c.lines_a[net])
        canvas.rect("m2", x - 0.2, c.lines_a[net] - 0.15, 0.2, c.lines_a[net] + 0.15)
    # lift drains come straight down from their array pads on met4
    for name, net in (("lift", "L2"), ("rlift", "RL2")):
        x, pad = c.points[net][0]
        route(canvas, [("m1", x, pad.cy), ("m4", x, pad.cy), ("m4", x, pmos[name].diff.y1 - 0.16), ("m1", x, pmos[name].diff.y1 - 0.16)])
    # shift resistor ends and the array's outer pads drop to their lines
    for net in ("DA", "NDA", "DB", "CMO"):
        x_pad, pad = c.points[net][0]
        y = c.lines_a[net]
        canvas.rect("m1", x_pad - 0.125, y - 0.15, x_pad + 0.125, pad.y0 + 0.1)
        canvas.via("m1", "m2", x_pad, y, turn=True)
    for net in ("DA", "DB", "NDA", "CMO"):
        xs = [x for x, _ in c.points[net]]
        device = nmos["pair"] if net in ("DA", "DB") else nmos["mirror"]
        xs += device.xs(net)
        canvas.rect("m2", min(xs) - 0.2, c.lines_a[net] - 0.15, max(xs) + 0.2, c.lines_a[net] + 0.15)


def cm_capacitors(canvas, c):
    """Sense and reference capacitors over their own resistor strings, bypass capacitors beside the PMOS row."""
    _, w, l = SIZES["cmfb", "xcsp"]
    y = c.body + 25.0 - l / 2
    c.caps = []
    for mirrored in (False, True):
        canvas.mirror = mirrored
        sense, _ = mim(canvas, -c.cap_x["sense"] - w / 2, y, w, l)
        reference, _ = mim(canvas, -c.cap_x["reference"] - w / 2, y, w, l)
        # bottom plates widen: OUTP to a full-height strip at the side, VCM to a full-width strip below
        canvas.rect("m3", -31.7, sense.y0, sense.x0 + 0.1, sense.y1)
        canvas.rect("m3", reference.x0, reference.y0 - 1.4, reference.x1, reference.y0 + 0.1)
        route(canvas, [("m2", -10.9, c.tracks["VCM"]), ("m3", -10.9, c.tracks["VCM"]), ("m3", -10.9, reference.y0 - 1.0)])
        # top plates rise from their tracks on met4
        for x, net in ((-c.cap_x["sense"], "S"), (-c.cap_x["reference"], "R")):
            route(canvas, [("m2", x, c.tracks[net]), ("m4", x, c.tracks[net]), ("m4", x, y + 1.0)])
        # bypass capacitor beside the PMOS row: top plate DA, bottom plate NDA
        _, bw, bl = SIZES["cmfb", "xbypa"]
        top = c.ptap - 3.2
        plate, _ = mim(canvas, -19.5, top - bl, bw, bl)
        canvas.rect("m3", plate.x0, plate.y1 - 0.1, plate.x1, c.lines_a["NDA" if not mirrored else "CMO"] + 0.15)
        canvas.via("m2", "m3", -17.0, c.lines_a["NDA" if not mirrored else "CMO"], 1.0, 0.3)
        route(canvas, [("m2", -17.0 + 1.6, c.lines_a["DA" if not mirrored else "DB"]),
                       ("m4", -17.0 + 1.6, c.lines_a["DA" if not mirrored else "DB"]), ("m4", -17.0 + 1.6, top - 1.0)])
        c.bypass_bottom = plate.y0
        c.caps.append(sense)
    canvas.mirror = False
    c.caps_bottom = min(c.bypass_bottom, c.vdd - 0.5)


# joining the blocks

SPINE = 33.0


def join_blocks(canvas, band, risers, array, o, c):
    """Wires between the switch band, the array, the amplifier and the CMFB; supplies and labels."""
    below_band = band.y0 - 0.5
    outer = 31.5
    for mirrored in (False, True):
        canvas.mirror = mirrored
        p = not mirrored
        # output: band riser, then met4 across and down the side to the CMFB
        x = risers["out"].cx
        canvas.rect("m3", x - 0.2, below_band, x + 0.2, band.n_b)
        y = c.nmos["pdp"].diff.y1 + 0.6
        route(canvas, [("m3", x, below_band), ("m4", x, below_band), ("m4", -outer, below_band), ("m4", -outer, y)])
        canvas.via("m3", "m4", -outer, c.caps[0].cy, 0.4, 2.0)
        # OUTP meets the CMFB sense string and the pull-down on met3
        pad_x, pad = c.points["OUTP"][0]
        route(canvas, [("m4", -outer, y), ("m3", -outer, y), ("m3", -21.0, y), ("m1", -21.0, y)])
        canvas.rect("m1", -21.13, c.nmos["pdp"].diff.y1 - 0.1, -20.87, y)
        canvas.rect("m1", pad_x - 0.125, y, pad_x + 0.125, pad.y0 + 0.1)
        canvas.via("m1", "m3", pad_x, y, turn=True)
        # bottom plates: band riser down, then met2 under the top dummy to the level 1 track
        x = risers["b"].cx
        canvas.rect("m3", x - 0.2, below_band - 1.0, x + 0.2, band.n_b)
        route(canvas, [("m3", x, below_band - 1.0), ("m2", x, below_band - 1.0), ("m2", x, array.y1), ("m3", x, array.y1)], 0.4)
        # top plates: band riser down to met4 and into the level 1 track at the corner
        x = risers["x"].cx
        canvas.rect("m3", x - 0.2, below_band - 1.0, x + 0.2, band.n_b)
        route(canvas, [("m3", x, below_band - 1.0), ("m4", x, below_band - 1.0), ("m4", array.corner, below_band - 1.0),
                       ("m4", array.corner, array.y1)])
        # the top plates of the p units drop from level 2 to the input quad
        x_in = -(o.xp[0])
        x_drop = -1.2
        route(canvas, [("m4", x_drop, array.y2), ("m4", x_drop, array.bottom - 1.0), ("m4", x_in, array.bottom - 1.0),
                       ("m4", x_in, o.xn[1])])
    canvas.mirror = False

    # stimulus and sampling levels on met4 above the band
    for key, y in (("vtcm", band.top + 0.8), ("vcmi", band.top + 2.0)):
        x = risers[key].cx
        canvas.rect("m3", x - 0.2, band.p_b, x + 0.2, y)
        canvas.rect("m3", -x - 0.2, band.p_b, -x + 0.2, y)
        canvas.via("m3", "m4", x, y)
        canvas.via("m3", "m4", -x, y)
        canvas.wire("m4", [(x, y), (-x, y)], 0.4)
        canvas.label("m4", key.upper(), 0.0, y)

    # bias lines from the amplifier down to the CMFB
    y = o.nmos_bias["xbpcn"].straps[0][1].cy
    route(canvas, [("m3", o.vbn_x, y), ("m4", o.vbn_x, y), ("m4", c.vbn_x, y), ("m4", c.vbn_x, c.lines_b["VBN"]), ("m2", c.vbn_x, c.lines_b["VBN"])])
    route(canvas, [("m1", c.vbp_x, o.vbp.cy), ("m4", c.vbp_x, o.vbp.cy), ("m4", c.vbp_x, c.lines_b["VBP"]), ("m2", c.vbp_x, c.lines_b["VBP"])])

    # supplies: VSS spine on the left, VDD spine on the right
    top, bottom = band.top + 2.8, c.caps_bottom - 2.0
    canvas.rect("m3", -SPINE - 0.6, bottom, -SPINE + 0.6, top)
    canvas.rect("m3", SPINE - 0.6, bottom, SPINE + 0.6, top)
    vss = [(band.ptap, "m1"), (o.vss_t, "m2"), (o.vss_sink, "m2"), (c.ptap, "m1")]
    for y, layer in vss:
        canvas.rect(layer, -SPINE, y - 0.15, -10.0, y + 0.15)
        canvas.via(layer, "m3", -SPINE, y, 1.0, 0.3, turn=True)
    vdd = [(band.ntap, "m1"), (o.fold.diff.y1 + 1.6, "m1"), (o.ntap_f, "m1"), (c.vdd, "m1")]
    for y, layer in vdd:
        canvas.rect(layer, 10.0, y - 0.15, SPINE, y + 0.15)
        canvas.via(layer, "m3", SPINE, y, 1.0, 0.3, turn=True)
    # the substrate taps of the NMOS cascodes
    for t in o.ncas_taps:
        canvas.rect("m1", -SPINE, t.cy - 0.15, t.x1, t.cy + 0.15)
        canvas.via("m1", "m3", -SPINE, t.cy, 1.0, 0.3, turn=True)

    # ports
    canvas.label("m3", "VSS", -SPINE, (top + bottom) / 2)
    canvas.label("m3", "VDD", SPINE, (top + bottom) / 2)
    canvas.label("m3", "INP", risers["in"].cx, risers["in"].cy)
    canvas.label("m3", "INN", -risers["in"].cx, risers["in"].cy)
    canvas.label("m4", "OUTP", -outer, (c.body + below_band) / 2)
    canvas.label("m4", "OUTN", outer, (c.body + below_band) / 2)
    canvas.label("m3", "OAP", o.oa_x, (o.pmos_top + o.oa_line) / 2)
    canvas.label("m3", "OAN", -o.oa_x, (o.pmos_top + o.oa_line) / 2)
    canvas.label("m4", "CMC", *o.cmc_label)
    canvas.label("m2", "CMO", 20.0, c.lines_a["CMO"])
    canvas.label("m2", "VCM", 0.0, c.tracks["VCM"])
    canvas.label("m3", "VBN", o.vbn_x, (o.vbn.cy + o.nmos_top) / 2)
    canvas.label("m4", "VBP", c.vbp_x, (o.sink_top + c.body) / 2)
    canvas.label("m2", "PD", 0.0, c.lines_b["PD"])


def main():
    canvas = Canvas("sh_core")
    band, left, risers, vss, vdd = switch_band(canvas, 0.0)
    array = hold_array(canvas, band.y0 - 3.8)
    amplifier = ota(canvas, array.bottom - 2.0)
    feedback = cmfb(canvas, amplifier.vss_sink - 3.0)
    join_blocks(canvas, band, risers, array, amplifier, feedback)
    out = ROOT / "build" / "gds" / "sh_core.gds"
    canvas.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
