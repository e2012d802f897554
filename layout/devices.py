import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "hvi": (75, 20), "hvntm": (125, 20), "lvid": (81, 60),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
SPACING = {"poly": 0.21, "li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}

# implant, threshold implant over the gates, native marker, thick-oxide tip implant
FLAVOURS = {
    "nfet_01v8": ("nsdm", False, False, False),
    "nfet_01v8_lvt": ("nsdm", True, False, False),
    "pfet_01v8": ("psdm", False, False, False),
    "pfet_01v8_lvt": ("psdm", True, False, False),
    "nfet_03v3_nvt": ("nsdm", True, True, True),
}

SD = 0.29
CUT = 0.17
PITCH = 0.36
STUB = 0.26
TRACK = 0.3
TRUNK = 0.4


def snap(value):
    return round(value / 0.005) * 0.005


def cuts(low, high, size=CUT, pitch=PITCH, margin=0.0):
    """Lower edges of the cuts that fit between low and high, less margin at each end, centred."""
    room = high - low - 2 * margin
    count = max(1, math.floor((room - size) / pitch + 1e-9) + 1)
    start = (low + high - size - (count - 1) * pitch) / 2
    return [snap(start + n * pitch) for n in range(count)]


class Drawing:
    """One top cell. Shapes drawn with a net are checked against other nets' before writing."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.nets = {}

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        if net is not None and layer in SPACING:
            self.nets.setdefault((layer, net), db.Region()).insert(box.to_itype(self.layout.dbu))
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, snap(x), snap(y)))

    def shorts(self):
        """Pairs of nets whose shapes on one layer touch or lie closer than its spacing."""
        found = []
        for layer, space in SPACING.items():
            grown = [(net, region.merged().sized(round(space * 500) - 1))
                     for (named, net), region in self.nets.items() if named == layer]
            for n, (net, region) in enumerate(grown):
                for other, near in grown[n + 1:]:
                    overlap = region & near
                    if not overlap.is_empty():
                        centre = overlap.bbox().to_dtype(self.layout.dbu).center()
                        found.append(f"{layer}: {net} and {other} at ({centre.x:.3f}, {centre.y:.3f})")
        return found

    def write(self, path):
        if problems := self.shorts():
            raise SystemExit("nets too close:\n  " + "\n  ".join(problems))
        self.cell.shapes(self.layout.layer(*LAYERS["boundary"])).insert(self.cell.dbbox())
        self.layout.write(str(path))


class Terminal:
    """A vertical met1 strip of one net. local: already joined inside its device."""

    def __init__(self, drawing, net, x, y1, y2):
        self.drawing, self.net, self.x, self.y1, self.y2 = drawing, net, x, y1, y2
        self.local = False

    def to(self, y):
        """Run the strip to a met2 track at y and drop a via there."""
        low, high = min(self.y1, y - 0.16), max(self.y2, y + 0.16)
        self.drawing.rect("m1", self.x - STUB / 2, low, self.x + STUB / 2, high, self.net)
        via(self.drawing, self.x, y)


def via(drawing, x, y):
    drawing.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(drawing, x, y):
    drawing.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(drawing, x, y):
    drawing.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def track(drawing, net, y, x1, x2):
    """A horizontal met2 line from x1 to x2, long enough to enclose a via2 at either end."""
    drawing.rect("m2", x1 - 0.22, y - TRACK / 2, x2 + 0.22, y + TRACK / 2, net)


def trunk(drawing, net, x, ys):
    """A vertical met3 line with a via2 onto the met2 track at each of ys."""
    drawing.rect("m3", x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2, net)
    for y in ys:
        via2(drawing, x, y)


class Mos:
    """One gate of a kit MOSFET: source left, drain right, W along y.

    x, y is the lower left corner of the diffusion and nets are (drain, gate, source). The
    gate contact is on the side given ("top" or "bottom"), and the source and drain strips
    run out on the other. diode joins the gate to the drain in met1.
    """

    def __init__(self, drawing, flavour, x, y, w, l, nets, gate="top", diode=False):
        d = drawing
        self.flavour, self.x, self.y, self.w, self.l = flavour, x, y, w, l
        drain, gate_net, source = nets
        up = gate == "top"
        d.rect("diff", x, y, x + 2 * SD + l, y + w)

        # gate
        x1, x2 = x + SD, x + SD + l
        centre = (x1 + x2) / 2
        self.gate_box = db.DBox(x1, y, x2, y + w)
        # Poly contacts sit 0.25 from the diffusion: a PMOS needs 0.235 (licon.9 with psdm.5a).
        near, far = (y + w + 0.25, y + w + 0.42) if up else (y - 0.42, y - 0.25)
        end, head = (y - 0.13, far + 0.08) if up else (y + w + 0.13, near - 0.08)
        d.rect("poly", x1, end, x2, head, gate_net)
        if l < 0.27:
            d.rect("poly", centre - 0.165, near - 0.08, centre + 0.165, far + 0.08, gate_net)
            columns = [snap(centre - CUT / 2)]
        else:
            columns = cuts(x1, x2, margin=0.05)
        for cx in columns:
            d.rect("licon", cx, near, cx + CUT, far)
            d.rect("mcon", cx, near, cx + CUT, far)
        left, right = columns[0], columns[-1] + CUT
        d.rect("npc", left - 0.1, near - 0.1, right + 0.1, far + 0.1)
        d.rect("li", left - 0.1, near, right + 0.1, far, gate_net)
        pad = (left - 0.06, near - 0.03, right + 0.06, far + 0.03)
        d.rect("m1", *pad, gate_net)
        self.gate = Terminal(d, gate_net, centre, pad[1], pad[3])

        # source and drain
        rows = cuts(y, y + w, margin=0.06)
        strips = []
        for sx, net in ((x + 0.06, source), (x2 + 0.06, drain)):
            for cy in rows:
                d.rect("licon", sx, cy, sx + CUT, cy + CUT)
                d.rect("mcon", sx, cy, sx + CUT, cy + CUT)
            d.rect("li", sx, rows[0] - 0.08, sx + CUT, rows[-1] + CUT + 0.08, net)
            xc, low, high = sx + CUT / 2, rows[0] - 0.06, rows[-1] + CUT + 0.06
            d.rect("m1", xc - STUB / 2, low, xc + STUB / 2, high, net)
            strips.append(Terminal(d, net, xc, low, high))
        self.source, self.drain = strips

        if diode:
            self.drain.local = self.gate.local = True
            xd = self.drain.x
            d.rect("m1", pad[0], pad[1], xd + STUB / 2, pad[3], drain)
            if up:
                d.rect("m1", xd - STUB / 2, self.drain.y2, xd + STUB / 2, pad[3], drain)
                self.drain.y2 = pad[3]
            else:
                d.rect("m1", xd - STUB / 2, pad[1], xd + STUB / 2, self.drain.y1, drain)
                self.drain.y1 = pad[1]

    @property
    def diff_box(self):
        return db.DBox(self.x, self.y, self.x + 2 * SD + self.l, self.y + self.w)


def row(drawing, flavour, x, edge, specs, gate, gap=0.6):
    """Devices side by side from x, their gate-side edges on one line: specs are (w, l, nets, diode).
    gap is one spacing, or a list of them, one after each device."""
    gaps = list(gap) if isinstance(gap, (list, tuple)) else [gap] * len(specs)
    placed = []
    for (w, l, nets, diode), space in zip(specs, gaps):
        placed.append(Mos(drawing, flavour, x, edge - w if gate == "top" else edge, w, l, nets, gate, diode))
        x += 2 * SD + l + space
    return placed


def tap(drawing, net, kind, x1, y1, x2, y2):
    """A contacted tap strip on li without metal, in its own implant: kind "p" or "n"."""
    d = drawing
    d.rect("tap", x1, y1, x2, y2)
    d.rect("li", x1, y1, x2, y2, net)
    if x2 - x1 > y2 - y1:
        for cx in cuts(x1, x2, margin=0.15):
            d.rect("licon", cx, (y1 + y2 - CUT) / 2, cx + CUT, (y1 + y2 + CUT) / 2)
    else:
        for cy in cuts(y1, y2, margin=0.15):
            d.rect("licon", (x1 + x2 - CUT) / 2, cy, (x1 + x2 + CUT) / 2, cy + CUT)
    d.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    return db.DBox(x1, y1, x2, y2)


def implants(drawing, flavour, devices, holes=()):
    """The implant, threshold and native layers over a group of devices of one flavour; holes are
    tap strips inside the group, which keep their own implant."""
    implant, threshold, native, tip = FLAVOURS[flavour]
    diff, gates = db.DBox(), db.DBox()
    for device in devices:
        diff += device.diff_box
        gates += device.gate_box
    dbu = drawing.layout.dbu
    region = db.Region(db.DBox(diff.left - 0.125, diff.bottom - 0.125, diff.right + 0.125, diff.top + 0.125).to_itype(dbu))
    for hole in holes:
        region -= db.Region(hole.enlarged(0.125, 0.125).to_itype(dbu))
    drawing.cell.shapes(drawing.layout.layer(*LAYERS[implant])).insert(region)
    if threshold:
        drawing.rect("lvtn", gates.left - 0.18, gates.bottom - 0.18, gates.right + 0.18, gates.top + 0.18)
    if native:
        for device in devices:
            box = device.gate_box
            drawing.rect("lvid", box.left - 0.1, box.bottom - 0.1, box.right + 0.1, box.top + 0.1)
    if tip:
        drawing.rect("hvntm", diff.left - 0.185, diff.bottom - 0.185, diff.right + 0.185, diff.top + 0.185)


def ring(drawing, net, x1, y1, x2, y2, kind, thick=False, width=0.29, metal=True):
    """A contacted tap ring round the box given: kind "p" in the substrate or "n" in an n-well
    of its own. thick covers the ring and all inside it with thick oxide (nfet_03v3_nvt).
    Without metal the ring stops at li, so that met1 can cross it (see ring_terminal)."""
    d = drawing
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    for box in ((ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)):
        d.rect("tap", *box)
        d.rect("li", *box, net)
        if metal:
            d.rect("m1", *box, net)
    inset = (width - CUT) / 2
    for yy in (oy1, y2):
        for cx in cuts(ox1, ox2, margin=0.15):
            d.rect("licon", cx, yy + inset, cx + CUT, yy + inset + CUT)
            if metal:
                d.rect("mcon", cx, yy + inset, cx + CUT, yy + inset + CUT)
    for xx in (ox1, x2):
        for cy in cuts(y1, y2, margin=0.25):
            d.rect("licon", xx + inset, cy, xx + inset + CUT, cy + CUT)
            if metal:
                d.rect("mcon", xx + inset, cy, xx + inset + CUT, cy + CUT)
    outer = db.DBox(ox1 - 0.125, oy1 - 0.125, ox2 + 0.125, oy2 + 0.125).to_itype(d.layout.dbu)
    inner = db.DBox(x1 + 0.125, y1 + 0.125, x2 - 0.125, y2 - 0.125).to_itype(d.layout.dbu)
    implant = d.layout.layer(*LAYERS["psdm" if kind == "p" else "nsdm"])
    d.cell.shapes(implant).insert(db.Region(outer) - db.Region(inner))
    if kind == "n":
        d.rect("nwell", ox1 - 0.18, oy1 - 0.18, ox2 + 0.18, oy2 + 0.18)
    if thick:
        d.rect("hvi", ox1 - 0.185, oy1 - 0.185, ox2 + 0.185, oy2 + 0.185)
    return db.DBox(ox1, oy1, ox2, oy2)


def ring_terminal(drawing, net, box, length=1.0):
    """A met1 pad on the top of the left side of a ring drawn without metal, as a Terminal."""
    x, top = box.left + 0.145, box.top
    for cy in cuts(top - length, top, margin=0.06):
        drawing.rect("mcon", x - CUT / 2, cy, x + CUT / 2, cy + CUT)
    drawing.rect("m1", x - STUB / 2, top - length, x + STUB / 2, top, net)
    return Terminal(drawing, net, x, top - length, top)


class Resistor:
    """A res_high_po strip along x, l its body between the heads, each head on li and met1."""

    HEAD = 2.16

    def __init__(self, drawing, x, y, w, l, nets):
        d = drawing
        x2 = x + l + 2 * (self.HEAD - 0.08)
        d.rect("poly", x, y, x2, y + w)
        d.rect("polyres", x + self.HEAD - 0.08, y, x2 - self.HEAD + 0.08, y + w)
        self.ends = []
        for hx, net in ((x, nets[0]), (x2 - self.HEAD, nets[1])):
            for cy in cuts(y, y + w, size=0.19, pitch=0.71, margin=0.25):
                d.rect("licon", hx + 0.08, cy, hx + 2.08, cy + 0.19)
            d.rect("li", hx, y, hx + self.HEAD, y + w, net)
            for cx in cuts(hx + 0.03, hx + self.HEAD - 0.03, margin=0.06):
                for cy in cuts(y, y + w, margin=0.06):
                    d.rect("mcon", cx, cy, cx + CUT, cy + CUT)
            self.ends.append(d.rect("m1", hx + 0.03, y + 0.03, hx + self.HEAD - 0.03, y + w - 0.03, net))
        self.box = db.DBox(x, y, x2, y + w)


def resistor_layers(drawing, resistors):
    """The implant, resistor implant and nitride cut over a group of res_high_po strips."""
    box = db.DBox()
    for one in resistors:
        box += one.box
    for layer, margin in (("psdm", 0.11), ("npc", 0.095), ("rpm", 0.2)):
        drawing.rect(layer, box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


class Mim:
    """A cap_mim_m3_1 of w by l at x, y: bottom plate on met3, top plate on met4 through via3."""

    def __init__(self, drawing, x, y, w, l, nets):
        d = drawing
        top, bottom = nets
        d.rect("capm", x, y, x + w, y + l)
        d.rect("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2, bottom)
        d.rect("m4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, top)
        for cx in cuts(x, x + w, size=0.2, pitch=2.0, margin=0.3):
            for cy in cuts(y, y + l, size=0.2, pitch=2.0, margin=0.3):
                via3(d, cx + 0.1, cy + 0.1)
        self.box = db.DBox(x, y, x + w, y + l)


class Channel:
    """Horizontal met2 tracks between rows, one a net, in the order given from y upwards."""

    def __init__(self, drawing, y, nets, pitch=0.5):
        self.drawing = drawing
        self.y = {net: y + n * pitch for n, net in enumerate(nets)}
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def take(self, *terminals):
        """Stub each terminal to its net's track; a local terminal needs none where it has none."""
        for terminal in terminals:
            if terminal.local and terminal.net not in self.y:
                continue
            terminal.to(self.y[terminal.net])
            self.reach(terminal.net, terminal.x)

    def draw(self):
        for net, (x1, x2) in self.span.items():
            track(self.drawing, net, self.y[net], x1, x2)


def tie(drawing, channels, net, x):
    """A met3 trunk at x joining the tracks of net in every channel that has one."""
    ys = []
    for channel in channels:
        if net in channel.y:
            channel.reach(net, x)
            ys.append(channel.y[net])
    trunk(drawing, net, x, ys)
