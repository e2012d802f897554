import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from devices import Channel, Drawing, Resistor, implants, resistor_layers, ring, row, tie, via  # noqa: E402

d = Drawing("bias")
LEFT, RIGHT = 6.0, 58.8
RING_X = LEFT - 0.145

# rs: four strips in series, a dummy at each end
strips = []
for k, nets in enumerate([("VSS", "VSS"), ("rs", "r1"), ("r2", "r1"), ("r2", "r3"), ("VSS", "r3"), ("VSS", "VSS")]):
    strips.append(Resistor(d, LEFT + 1.0, 1.0 + 2.01 * k, 1.41, 38.6, nets))
resistor_layers(d, strips)
ring(d, "VSS", LEFT, 0, RIGHT, 2.01 * 6 + 1.4, "p")
for left, right, net in [(1, 2, "r1"), (2, 3, "r2"), (3, 4, "r3"), (4, 5, "VSS")]:
    a, b = strips[left].ends, strips[right].ends
    end = 1 if net in ("r1", "r3") else 0
    d.rect("m1", a[end].left, a[end].bottom, a[end].left + 0.6, b[end].top, net)
for strip in (strips[0], strips[5]):
    for end in strip.ends:
        x = LEFT if end.left < 20 else RIGHT
        d.rect("m1", min(x, end.left), end.center().y - 0.2, max(x, end.right), end.center().y + 0.2, "VSS")
rs_y = strips[1].ends[0].center().y
via(d, strips[1].ends[0].left + 0.4, rs_y)
resistor = Channel(d, rs_y, ["rs"])
resistor.reach("rs", strips[1].ends[0].left + 0.4)

# nmos: start-up and enable devices below, the core pair above
yn = 2.01 * 6 + 1.4 + 1.9
low = Channel(d, yn + 0.6, ["VSS", "pg", "enab", "nb", "su"])
small = row(d, "nfet_01v8", LEFT + 1.0, yn + 4.0, [
    (0.42, 4, ("pg", "su", "VSS"), False),   # MST
    (0.5, 0.15, ("enab", "ENA", "VSS"), False),   # MEN
    (1, 0.15, ("nb", "enab", "VSS"), False),   # MOFN
    (0.42, 0.15, ("su", "enab", "VSS"), False),   # MOFS
], "top", gap=0.8)
gates = Channel(d, yn + 5.0, ["su", "ENA", "enab", "nb"])
dummy = (2, 4, ("VSS", "VSS", "VSS"), True)
m2 = (2, 4, ("pg", "nb", "rs"), False)
core = row(d, "nfet_01v8", LEFT + 1.0, yn + 7.5, [
    dummy, m2, m2,
    (2, 4, ("nb", "nb", "VSS"), True),   # M1
    m2, m2,
    (2, 4, ("su", "nb", "VSS"), False),   # MSN
    dummy,
], "bottom")
high = Channel(d, yn + 10.0, ["VSS", "rs", "pg", "su"])
implants(d, "nfet_01v8", small + core)
ring(d, "VSS", LEFT, yn, RIGHT, yn + 12.0, "p")
for device in small:
    low.take(device.source, device.drain)
    gates.take(device.gate)
for device in core:
    high.take(device.source, device.drain)
    if device.gate.net != "VSS":
        gates.take(device.gate)

# resistor ring to the nmos ring
d.rect("m1", RIGHT, 2.01 * 6 + 1.4, RIGHT + 0.29, yn, "VSS")

# pmos: enable and start-up pull-up below, the mirror and its outputs above
yp = yn + 12.0 + 0.29 + 1.6 + 0.29
bottom = Channel(d, yp + 0.6, ["VDD", "enab", "pg", "su"])
logic = row(d, "pfet_01v8", LEFT + 1.0, yp + 3.5, [
    (1, 0.15, ("enab", "ENA", "VDD"), False),   # MEP
    (1, 0.15, ("pg", "ENA", "VDD"), False),   # MOFP
    (0.42, 20, ("su", "enab", "VDD"), False),   # MSP
], "top", gap=0.8)
pgates = Channel(d, yp + 4.5, ["ENA", "enab", "pg"])
spare = (8, 4, ("VDD", "VDD", "VDD"), True)
oc = (8, 4, ("IBCC", "pg", "VDD"), False)
oo = (8, 4, ("IBOC", "pg", "VDD"), False)
mirror = row(d, "pfet_01v8_lvt", LEFT + 1.0, yp + 6.5, [
    spare, oc, oo, oc,
    (8, 4, ("pg", "pg", "VDD"), True),   # M3
    (8, 4, ("nb", "pg", "VDD"), False),   # M4
    oc, oo, oc, spare,
], "bottom")
top = Channel(d, yp + 15.0, ["VDD", "nb", "IBCC", "IBOC"])
implants(d, "pfet_01v8", logic)
implants(d, "pfet_01v8_lvt", mirror)
ring(d, "VDD", LEFT, yp, RIGHT, yp + 17.0, "n")
for device in logic:
    bottom.take(device.source, device.drain)
    pgates.take(device.gate)
for device in mirror:
    top.take(device.source, device.drain)
    if device.gate.net != "VDD":
        pgates.take(device.gate)

# supplies onto the rings, nets between rows on met3
for channel, net in ((low, "VSS"), (high, "VSS"), (bottom, "VDD"), (top, "VDD")):
    channel.reach(net, RING_X)
    via(d, RING_X, channel.y[net])
channels = [resistor, low, gates, high, bottom, pgates, top]
for k, net in enumerate(["ENA", "enab", "su", "nb", "pg", "rs"]):
    tie(d, channels, net, 1.0 + 0.8 * k)
for channel in channels:
    channel.draw()

# ports
d.label("m2", "VDD", RING_X, top.y["VDD"])
d.label("m2", "VSS", RING_X, high.y["VSS"])
d.label("m2", "IBCC", top.span["IBCC"][1], top.y["IBCC"])
d.label("m2", "IBOC", top.span["IBOC"][1], top.y["IBOC"])
d.label("m3", "ENA", 1.0, pgates.y["ENA"])

d.write(sys.argv[1])
