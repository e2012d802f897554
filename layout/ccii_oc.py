import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from devices import Channel, Drawing, Mim, implants, ring, row, tie, via, via3  # noqa: E402

d = Drawing("ccii_oc")
LEFT, RIGHT = 0.0, 31.0
RING_X = LEFT - 0.145

# nmos: reference, tail, clamp sink and switches below, the input pair above
low = Channel(d, 0.6, ["VSS", "tl", "vcl", "enab", "IBOC", "VC", "VA"])
bottom = row(d, "nfet_01v8", LEFT + 1.0, 6.0, [
    (2, 2, ("IBOC", "IBOC", "VSS"), True),   # MNB0
    (2, 10, ("tl", "IBOC", "VSS"), False),   # MTA
    (0.5, 5, ("vcl", "IBOC", "VSS"), False),   # MNCL
    (0.5, 0.15, ("enab", "ENA", "VSS"), False),   # MEN
    (1, 0.15, ("IBOC", "enab", "VSS"), False),   # MOFN
    (1, 0.15, ("VC", "enab", "VA"), False),   # MNK
], "top", gap=0.8)
gates = Channel(d, 7.0, ["IBOC", "ENA", "enab", "VA", "VB"])
spare = (2, 1, ("VSS", "VSS", "VSS"), True)
ma = (2, 1, ("d1", "VA", "tl"), False)
mb = (2, 1, ("VC", "VB", "tl"), False)
pair = row(d, "nfet_01v8_lvt", LEFT + 4.0, 10.0, [spare, ma, mb, mb, ma, spare], "bottom")
high = Channel(d, 12.5, ["VSS", "tl", "d1", "VC"])
implants(d, "nfet_01v8", bottom)
implants(d, "nfet_01v8_lvt", pair)
ring(d, "VSS", LEFT, 0, RIGHT, 14.5, "p")
for device in bottom:
    low.take(device.source, device.drain)
    gates.take(device.gate)
for device in pair:
    high.take(device.source, device.drain)
    gates.take(device.gate)

# pmos: the mirror with its dummies, the clamp and the park switch, then the enable devices
yp = 14.5 + 0.29 + 1.6 + 0.29
pgates = Channel(d, yp + 0.6, ["ENA", "vcl", "d1"])
dummy = (1, 2, ("VDD", "VDD", "VDD"), True)
mirror = row(d, "pfet_01v8_lvt", LEFT + 1.0, yp + 2.6, [
    dummy,
    (1, 2, ("d1", "d1", "VDD"), True),   # MPA
    (1, 2, ("VC", "d1", "VDD"), False),   # MPB
    dummy,
    (1, 2, ("r3", "r3", "VDD"), True),   # MR3
    (4, 2, ("vcl", "vcl", "r3"), True),   # MRC
    (0.5, 2, ("VSS", "vcl", "VC"), False),   # MCL
    (1, 0.35, ("VC", "ENA", "VA"), False),   # MPK
], "bottom")
logic = row(d, "pfet_01v8", mirror[-1].diff_box.right + 2.0, yp + 2.6, [
    (1, 0.15, ("enab", "ENA", "VDD"), False),   # MEP
    (1, 0.15, ("d1", "ENA", "VDD"), False),   # MOFP
], "bottom", gap=0.8)
top = Channel(d, yp + 7.1, ["VDD", "d1", "VC", "r3", "vcl", "VSS", "VA", "enab"])
implants(d, "pfet_01v8_lvt", mirror)
implants(d, "pfet_01v8", logic)
ring(d, "VDD", LEFT, yp, RIGHT, yp + 11.1, "n")
for device in mirror + logic:
    top.take(device.source, device.drain)
    pgates.take(device.gate)

# supplies onto the rings, nets between rows on met3
for channel, net in ((low, "VSS"), (high, "VSS"), (top, "VDD")):
    channel.reach(net, RING_X)
    via(d, RING_X, channel.y[net])
channels = [low, gates, high, pgates, top]
trunks = {}
for k, net in enumerate(["ENA", "enab", "IBOC", "tl", "vcl", "d1", "VSS", "VC", "VA"]):
    trunks[net] = RIGHT + 1.5 + 0.8 * k
    tie(d, channels, net, trunks[net])
for channel in channels:
    channel.draw()

# Miller capacitor: VA on the bottom plate, VC on the top plate
cap = Mim(d, trunks["VA"] + 1.8, 0.0, 38, 38, ("VC", "VA"))
d.rect("m3", trunks["VA"] - 0.2, 9.8, cap.box.left, 10.6, "VA")
d.rect("m4", trunks["VC"] - 0.3, 19.6, cap.box.left + 1.0, 20.4, "VC")
via3(d, trunks["VC"], 20.0)

# ports
d.label("m2", "VDD", RING_X, top.y["VDD"])
d.label("m2", "VSS", RING_X, high.y["VSS"])
d.label("m2", "VB", gates.span["VB"][0], gates.y["VB"])
d.label("m3", "VA", trunks["VA"], 10.2)
d.label("m3", "VC", trunks["VC"], 20.0)
d.label("m3", "IBOC", trunks["IBOC"], low.y["IBOC"])
d.label("m3", "ENA", trunks["ENA"], gates.y["ENA"])

d.write(sys.argv[1])
