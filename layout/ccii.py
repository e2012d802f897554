import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from devices import (  # noqa: E402
    Channel, Drawing, Mim, Resistor, implants, resistor_layers, ring, ring_terminal, row, tap, tie, via, via3,
)

d = Drawing("ccii")
LEFT, RIGHT = 0.0, 155.5
RING_X = LEFT - 0.145
channels = []
DIAMONDS = ("GP", "GN", "D7", "D7R", "GNR", "GPR")


def unique(nets):
    return list(dict.fromkeys(nets))


def gate_nets(specs):
    return unique(nets[1] for w, l, nets, diode in specs if not diode)


def end_nets(specs, first=()):
    return unique(list(first) + [n for w, l, nets, diode in specs for n in (nets[0], nets[2])])


def spaced(nets):
    """Two free tracks each side of the diamonds' nets, which couple into the X loop."""
    out = []
    for net in nets:
        if net in DIAMONDS or (out and out[-1] in DIAMONDS):
            while len(out) >= 2 and not (out[-1].startswith("free") and out[-2].startswith("free")):
                out.append(f"free{len(channels)}_{len(out)}")
        out.append(net)
    if out and out[-1] in DIAMONDS:
        out += [f"free{len(channels)}_{len(out)}", f"free{len(channels)}_{len(out) + 1}"]
    return out


def channel(y, nets):
    made = Channel(d, y, spaced(nets))
    channels.append(made)
    return made, y + 0.5 * len(made.y) + 0.3


def connect(devices, gates, ends):
    for device in devices:
        ends.take(device.source, device.drain)
        gates.take(device.gate)


def supply(made, net):
    made.reach(net, RING_X)
    via(d, RING_X, made.y[net])


def band(net, kind, y, right=RIGHT):
    """A tap strip across the region at y, joined to the sides of its ring."""
    tap(d, net, kind, LEFT, y, right, y + 0.29)


def columns(net, kind, devices, after, low, high):
    """Tap strips in the gaps after the devices given, from low to high."""
    boxes = []
    for k in after:
        x = (devices[k].diff_box.right + devices[k + 1].diff_box.left) / 2
        boxes.append(tap(d, net, kind, x - 0.145, low, x + 0.145, high))
    return boxes


def pattern(text, units):
    """Units in the order of a pattern of their keys, each key's units taken in turn."""
    taken = {key: iter(group) for key, group in units.items()}
    return [next(taken[key]) for key in text]


# resistors: the ML degeneration strips in the order of their devices, then the long
# res_high_po bodies folded into series strips joined in met1
ml = [(28, 7, ("N", "QL", f"SL{k}"), False) for k in range(1, 13)]
mlr = [(28, 7, ("NR", "QL", f"SR{k}"), False) for k in range(1, 13)]
ml_order = pattern("ABBAABBAABBA" + "BAABBAABBAAB", {"A": ml, "B": mlr})
ml_a, ml_b = ml_order[:12], ml_order[12:]

strips = []
heads = []
y = 1.0
for net in ["VSS"] + [spec[2][2] for spec in ml_order] + ["VSS"]:
    strip = Resistor(d, LEFT + 1.0, y, 2, 96, (net, "VSS"))
    strips.append(strip)
    if net != "VSS":
        heads.append((net, strip.ends[0], "left"))
    y += 2.6
right = strips[0].ends[1]
d.rect("m1", right.right - 0.6, strips[0].ends[1].bottom, right.right, strips[-1].ends[1].top, "VSS")
d.rect("m1", right.right - 0.6, strips[0].ends[1].bottom, RIGHT, strips[0].ends[1].top, "VSS")
for strip in (strips[0], strips[-1]):
    end = strip.ends[0]
    d.rect("m1", LEFT, end.bottom, end.right, end.top, "VSS")
resistor_layers(d, strips)

chains = [
    ("rd", ("D7", "GN"), [81.665, 81.67, 81.665]),
    ("rcp", ("VDD", "SCP"), [61.5] * 2),
    ("rcn", ("SCN", "VSS"), [56.0] * 2),
    ("rdr", ("D7R", "GNR"), [81.665, 81.67, 81.665]),
    ("rb", ("VB", "Y"), [85.0] * 12),
]
y += 1.0
thin = [Resistor(d, LEFT + 1.0, y, 0.35, 85.0, ("VSS", "VSS"))]
y += 0.95
for name, (first, last), lengths in chains:
    run = []
    for k, length in enumerate(lengths):
        low = first if k == 0 else f"{name}{k}"
        high = last if k == len(lengths) - 1 else f"{name}{k + 1}"
        nets = (low, high) if k % 2 == 0 else (high, low)
        run.append(Resistor(d, LEFT + 1.0, y, 0.35, length, nets))
        y += 0.95
    for k in range(len(run) - 1):
        side = 1 if k % 2 == 0 else 0
        a, b = run[k].ends[side], run[k + 1].ends[side]
        x = a.left if side == 0 else a.right - 0.6
        d.rect("m1", x, a.bottom, x + 0.6, b.top, f"{name}{k + 1}")
    heads.append((first, run[0].ends[0], "left"))
    free = 0 if len(run) % 2 == 0 else 1
    heads.append((last, run[-1].ends[free], ("left", "right")[free]))
    thin += run
thin.append(Resistor(d, LEFT + 1.0, y, 0.35, 85.0, ("VSS", "VSS")))
for strip in (thin[0], thin[-1]):
    left, right = strip.ends
    d.rect("m1", LEFT, left.bottom, left.right, left.top, "VSS")
    d.rect("m1", right.left, right.bottom, RIGHT, right.top, "VSS")
resistor_layers(d, thin)
top_r = y + 0.35 + 1.0
ring(d, "VSS", LEFT, 0, RIGHT, top_r, "p")

for net, end, side in heads:
    if net == "VSS":
        d.rect("m1", LEFT, end.bottom, end.right, end.top, "VSS")
        continue
    x = end.left + 0.4 if side == "left" else end.right - 0.4
    cy = end.center().y
    via(d, x, cy)
    made = Channel(d, cy, [net])
    made.reach(net, x)
    channels.append(made)

# nmos: the degenerated lower sources with M8 in a well on XF beside them, the cascodes and
# input pair, the mirrors with the natives, M9 and M9R in wells on their sources
yn = top_r + 0.29 + 1.6 + 0.29
dummy = (28, 7, ("VSS", "VSS", "VSS"), True)
row_a = [dummy] + ml_a + [dummy]
row_b = [dummy] + ml_b + [dummy]
follower = (60, 0.5, ("N", "GP", "XF"), False)   # M8
ends_a, y = channel(yn + 0.6, end_nets(row_a, ["VSS", "N", "NR", "GP"]))
edge = y + 0.8 + 28
alternate = [1.2, 0.6] * 7
every_other = range(0, 13, 2)
devices_a = row(d, "nfet_01v8", LEFT + 1.0, edge, row_a, "top", alternate)
middle = edge + 1.1
x = devices_a[-1].diff_box.right + 3.0
band("VSS", "p", middle, x - 2.0)
holes_a = columns("VSS", "p", devices_a, every_other, edge - 28, middle)
gates_ml, y = channel(edge + 1.0, ["QL"])
edge = y + 0.7
devices_b = row(d, "nfet_01v8", LEFT + 1.0, edge, row_b, "bottom", alternate)
holes_b = columns("VSS", "p", devices_b, every_other, middle + 0.29, edge + 28)
m8 = row(d, "pfet_01v8_lvt", x + 1.0, edge + 28 - 60, [follower], "bottom")[0]
implants(d, "pfet_01v8_lvt", [m8])
box = ring(d, "XF", x, m8.y - 1.0, m8.diff_box.right + 1.0, edge + 28 + 0.6, "n", metal=False)
ends_b, y = channel(box.top + 0.8, end_nets(row_b + [follower], ["VSS", "N", "NR"]))
implants(d, "nfet_01v8", devices_a, holes_a)
implants(d, "nfet_01v8", devices_b, holes_b)
connect(devices_a, gates_ml, ends_a)
connect(devices_b, gates_ml, ends_b)
ends_a.take(m8.gate)
ends_b.take(m8.source, m8.drain, ring_terminal(d, "XF", box))
supply(ends_a, "VSS")
supply(ends_b, "VSS")
field = max(ends_a.y.values()) + 0.8, min(ends_b.y.values()) - 28.8   # C1, C2 right of M8

# lower cascodes with the VCN diode, then the input pair in common centroid
lvt_dummy = (2, 0.5, ("VSS", "VSS", "VSS"), True)
mzn = [(2, 0.5, ("Z", "VCN", "N"), False)] * 16
mznr = [(2, 0.5, ("QL", "VCN", "NR"), False)] * 32
cascodes = [lvt_dummy] + pattern("RNRRNR" * 8, {"N": mzn, "R": mznr}) + [lvt_dummy]
cascodes += [(2, 0.5, ("VCN", "VCN", "SCN"), True), lvt_dummy]   # MCNB1
pair_dummy = (7, 1.4, ("VSS", "VSS", "VSS"), True)
m1 = (7, 1.4, ("VA", "Y", "tail"), False)
m2 = (7, 1.4, ("VB", "XS", "tail"), False)
pair = [pair_dummy, m1, m2, m2, m1, pair_dummy]
boost = [(4, 0.5, ("bst", "QL", "VSS"), False)]   # MBQ
specs = cascodes + pair + boost
gates_in, y = channel(y + 0.8, gate_nets(specs))
edge = y + 0.7
lvt = row(d, "nfet_01v8_lvt", LEFT + 1.0, edge, cascodes, "bottom")
lvt += row(d, "nfet_01v8_lvt", lvt[-1].diff_box.right + 2.0, edge, pair, "bottom")
lvt += row(d, "nfet_01v8_lvt", lvt[-1].diff_box.right + 2.0, edge, boost, "bottom")
band("VSS", "p", edge - 1.2)
ends_in, y = channel(edge + 5 + 0.8, end_nets(specs, ["VSS"]))
implants(d, "nfet_01v8_lvt", lvt)
connect(lvt, gates_in, ends_in)
supply(ends_in, "VSS")

# the enable devices, the boost and the NB strings, then the mirrors of IBCC with MSK and MBN
# last, so that GN and GP stay short; then the natives in their thick ring, M9 and M9R in
# wells on their sources
mirror_dummy = (2, 4, ("VSS", "VSS", "VSS"), True)
mirrors = [
    mirror_dummy,
    (1, 4, ("GN", "IBCC", "VSS"), False),   # MSK
    (2, 4, ("GP", "IBCC", "VSS"), False),   # MBN
    (2, 4, ("VBB", "IBCC", "VSS"), False),   # MNC
    (16, 4, ("tail", "IBCC", "VSS"), False),   # MT
    (8, 4, ("IBCC", "IBCC", "VSS"), True),   # MN0
    (8, 4, ("pg", "IBCC", "VSS"), False),   # MNP
    (2, 4, ("GPR", "IBCC", "VSS"), False),   # MBNR
    (1, 4, ("GNR", "IBCC", "VSS"), False),   # MSKR
    mirror_dummy,
    (2, 8, ("NB", "NB", "VSS"), True),   # MNB1
    (2, 8, ("VCP", "NB", "VSS"), False),   # MNB2
    (2, 8, ("VCPR", "NBR", "VSS"), False),   # MNBR2
    (2, 8, ("NBR", "NBR", "VSS"), True),   # MNBR1
    (16, 0.5, ("bsw", "IBCC", "VSS"), False),   # MNPB
    (2, 0.15, ("pg", "bst", "bsw"), False),   # MBS
    (0.42, 1, ("bst", "enab", "VSS"), False),   # MBD
    (0.5, 0.15, ("enab", "ENA", "VSS"), False),   # MEN
    (1, 0.15, ("IBCC", "enab", "VSS"), False),   # MOFN
    (1, 0.15, ("QL", "enab", "VSS"), False),   # MOFQ
][::-1]
natives = [
    (5, 0.5, ("D7", "GN", "VB"), False),   # M7
    (5, 0.5, ("D7R", "GNR", "VA"), False),   # M7R
    (30, 0.5, ("P", "GN", "XF"), False),   # M6
    (1, 0.5, ("MQD", "VCPR", "VCP"), False),   # MFL
]
diamond = (10, 0.5, ("GP", "GP", "VB"), True)   # M9
replica = (10, 0.5, ("GPR", "GPR", "VA"), True)   # M9R
specs = mirrors + natives + [diamond, replica]
gates_t, y = channel(y + 0.8, gate_nets(specs))
edge = y + 2.0
gaps = [0.8] * len(mirrors)
gaps[5] = gaps[14] = 1.2
standard = row(d, "nfet_01v8", LEFT + 1.0, edge, mirrors, "bottom", gaps)
holes = columns("VSS", "p", standard, [5, 14], edge - 0.91, edge + 16)
implants(d, "nfet_01v8", standard, holes)

x = standard[-1].diff_box.right + 3.0
band("VSS", "p", edge - 1.2, x - 1.5)
native = row(d, "nfet_03v3_nvt", x + 1.0, edge, natives, "bottom", gap=1.0)
implants(d, "nfet_03v3_nvt", native)
box = ring(d, "VSS", x, edge - 1.0, native[-1].diff_box.right + 1.0, edge + 30.6, "p", thick=True, metal=False)
wells = [ring_terminal(d, "VSS", box)]
placed = []
for spec, net in ((diamond, "VB"), (replica, "VA")):
    x = box.right + 3.0
    device = row(d, "pfet_01v8_lvt", x + 1.0, edge, [spec], "bottom")
    implants(d, "pfet_01v8_lvt", device)
    box = ring(d, net, x, edge - 1.0, device[0].diff_box.right + 1.0, edge + spec[0] + 0.6, "n", metal=False)
    wells.append(ring_terminal(d, net, box))
    placed += device
ends_t, y = channel(edge + 30 + 0.6 + 0.29 + 0.8, end_nets(specs, ["VSS"]))
connect(standard + native + placed, gates_t, ends_t)
ends_t.take(*wells)
supply(ends_t, "VSS")
ring(d, "VSS", LEFT, yn, RIGHT, y + 0.3, "p")
top_n = y + 0.3

# pmos: the upper cascodes, M3/M4 and the VBB string; the enable pull-ups and the pg
# mirrors, MBP last below M7; then MU and MUR in two rows
yp = top_n + 0.29 + 1.6 + 0.29
lvt_dummy = (10, 0.5, ("VDD", "VDD", "VDD"), True)
mzp = [(10, 0.5, ("Z", "VCP", "P"), False)] * 16
mzpr = [(10, 0.5, ("QL", "VCPR", "PR"), False)] * 8
cascodes = [lvt_dummy] + pattern("PRPPRP" * 4, {"P": mzp, "R": mzpr}) + [lvt_dummy]
load_dummy = (4, 2, ("VDD", "VDD", "VDD"), True)
loads = [load_dummy, (4, 2, ("VA", "VC", "VDD"), False), (4, 2, ("VB", "VC", "VDD"), False), load_dummy]
vbb = (4, 4, ("VBB", "VBB", "SCP"), True)
string_dummy = (4, 4, ("VDD", "VDD", "VDD"), True)
string = [string_dummy] + [vbb] * 4 + [(4, 4, ("NB", "VBB", "P"), False), (4, 4, ("NBR", "VBB", "PR"), False)]
string += [vbb] * 4 + [string_dummy, (1, 4, ("MQD", "P", "SCP"), False)]   # MQ
specs = cascodes + loads + string
gates_pz, y = channel(yp + 0.6, gate_nets(specs))
edge = y + 0.7
lvt = row(d, "pfet_01v8_lvt", LEFT + 1.0, edge, cascodes, "bottom")
lvt += row(d, "pfet_01v8_lvt", lvt[-1].diff_box.right + 2.0, edge, loads, "bottom")
lvt += row(d, "pfet_01v8_lvt", lvt[-1].diff_box.right + 2.0, edge, string, "bottom")
band("VDD", "n", edge - 1.2)
ends_pz, y = channel(edge + 10 + 0.8, end_nets(specs, ["VDD"]))
implants(d, "pfet_01v8_lvt", lvt)
connect(lvt, gates_pz, ends_pz)
supply(ends_pz, "VDD")

mirror_dummy = (38, 9.5, ("VDD", "VDD", "VDD"), True)
mirrors = [
    mirror_dummy,
    (28.5, 9.5, ("D7", "pg", "VDD"), False),   # MBP
    (38, 9.5, ("pg", "pg", "VDD"), True),   # MP0A
    (19, 9.5, ("VCN", "pg", "VDD"), False),   # MPC
    (38, 9.5, ("pg", "pg", "VDD"), True),   # MP0B
    (28.5, 9.5, ("D7R", "pg", "VDD"), False),   # MBPR
    mirror_dummy,
    (2, 16, ("VCP", "pg", "VDD"), False),   # MPU
    (2, 16, ("VCPR", "pg", "VDD"), False),   # MPUR
    (1, 0.15, ("enab", "ENA", "VDD"), False),   # MEP
    (1, 0.15, ("pg", "ENA", "VDD"), False),   # MOFP
    (1, 0.15, ("VCP", "ENA", "VDD"), False),   # MOFC
    (1, 0.15, ("VCPR", "ENA", "VDD"), False),   # MOFCR
][::-1]
gates_ps, y = channel(y + 0.8, gate_nets(mirrors))
edge = y + 0.7
gaps = [0.6] * len(mirrors)
for k in (5, 7, 9, 11):
    gaps[k] = 1.2
standard = row(d, "pfet_01v8", LEFT + 1.0, edge, mirrors, "bottom", gaps)
band("VDD", "n", edge - 1.2)
holes = columns("VDD", "n", standard, [5, 7, 9, 11], edge - 0.91, edge + 38)
implants(d, "pfet_01v8", standard, holes)
ends_ps, y = channel(edge + 38 + 0.8, end_nets(mirrors, ["VDD"]))
connect(standard, gates_ps, ends_ps)
supply(ends_ps, "VDD")

mu = [(38, 9.5, ("P", "pg", "VDD"), False)] * 12
mur = [(38, 9.5, ("PR", "pg", "VDD"), False)] * 12
row_a = [mirror_dummy] + pattern("ABBAABBAABBA", {"A": mu, "B": mur}) + [mirror_dummy]
row_b = [mirror_dummy] + pattern("BAABBAABBAAB", {"A": mu, "B": mur}) + [mirror_dummy]
ends_a, y = channel(y + 0.8, ["VDD", "P", "PR"])
edge = y + 0.8 + 38
sources_a = row(d, "pfet_01v8", LEFT + 1.0, edge, row_a, "top", alternate)
middle = edge + 1.1
band("VDD", "n", middle)
holes_a = columns("VDD", "n", sources_a, every_other, edge - 38, middle)
gates_mu, y = channel(edge + 1.0, ["pg"])
edge = y + 0.7
sources_b = row(d, "pfet_01v8", LEFT + 1.0, edge, row_b, "bottom", alternate)
holes_b = columns("VDD", "n", sources_b, every_other, middle + 0.29, edge + 38)
ends_b, y = channel(edge + 38 + 0.8, ["VDD", "P", "PR"])
implants(d, "pfet_01v8", sources_a, holes_a)
implants(d, "pfet_01v8", sources_b, holes_b)
connect(sources_a, gates_mu, ends_a)
connect(sources_b, gates_mu, ends_b)
supply(ends_a, "VDD")
supply(ends_b, "VDD")
ring(d, "VDD", LEFT, yp, RIGHT, y + 0.3, "n")

# capacitors: CB, CCP and CK beside the resistors, C1 and C2 right of M8, CRD and CRDR right
# of M9R; each plate on a met4 bar to its trunk
caps = []
y = 2.0
for size, top, bottom in ((32, "VB", "VSS"), (27, "VCP", "VSS"), (16, "ENA", "bst")):
    caps.append((RIGHT - 3.0 - size, y, size, top, bottom))
    y += size + 2.0
caps.append((RIGHT - 29.5, field[0], 28, "GN", "VB"))   # C1
caps.append((RIGHT - 29.5, field[1], 28, "GP", "VB"))   # C2
low, high = max(gates_t.y.values()) + 0.8, min(ends_t.y.values()) - 0.8
caps.append((RIGHT - 28.5, low, 15, "D7", "GN"))   # CRD
caps.append((RIGHT - 28.5, high - 15, 15, "D7R", "GNR"))   # CRDR
plates = []
for x, y, size, top, bottom in caps:
    plates += [(top, y + size * 0.7), (bottom, y + size * 0.3)]

# nets between channels on met3; trunks whose spans are apart share a column, and the
# diamonds' own trunks stand apart beyond them, the replica's furthest
spans = {}
for made in channels:
    for net, y in made.y.items():
        spans.setdefault(net, []).append(y)
for net, y in plates:
    spans[net].append(y)
trunks = {}
columns_top = []
for net in sorted(spans, key=lambda net: min(spans[net])):
    if len(spans[net]) == 1 or net in DIAMONDS:
        continue
    low, high = min(spans[net]), max(spans[net])
    free = next((k for k, top in enumerate(columns_top) if top + 1.0 < low), len(columns_top))
    if free == len(columns_top):
        columns_top.append(high)
    columns_top[free] = high
    trunks[net] = RIGHT + 1.5 + 0.7 * free
x = RIGHT + 1.5 + 0.7 * len(columns_top)
for net, step in (("GP", 2.0), ("GN", 4.0), ("D7", 4.0), ("D7R", 6.0), ("GNR", 4.0)):
    x += step
    trunks[net] = x
for net, x in trunks.items():
    low, high = min(spans[net]), max(spans[net])
    tie(d, channels, net, x)
    d.rect("m3", x - 0.2, low - 0.2, x + 0.2, high + 0.2, net)
for made in channels:
    made.draw()

for x, y, size, top, bottom in caps:
    cap = Mim(d, x, y, size, size, (top, bottom))
    for net, yy, start in ((top, y + size * 0.7, cap.box.right - 1.0), (bottom, y + size * 0.3, cap.box.right + 1.2)):
        via3(d, trunks[net], yy)
        d.rect("m4", start, yy - 0.4, trunks[net] + 0.3, yy + 0.4, net)
    d.rect("m3", cap.box.right, y + size * 0.3 - 0.5, cap.box.right + 2.0, y + size * 0.3 + 0.5, bottom)
    via3(d, cap.box.right + 1.5, y + size * 0.3)

# ports
d.label("m2", "VDD", RING_X, ends_b.y["VDD"])
d.label("m2", "VSS", RING_X, ends_in.y["VSS"])
for net in ("Y", "XS", "XF", "Z", "VA", "VB", "VC", "IBCC", "ENA"):
    if net in trunks:
        ys = [made.y[net] for made in channels if net in made.y]
        d.label("m3", net, trunks[net], ys[0])
    else:
        made = next(made for made in channels if net in made.y)
        d.label("m2", net, made.span[net][0], made.y[net])

d.write(sys.argv[1])
