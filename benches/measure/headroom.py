import sys

import common
from common import MeasureError
import r3

NAME = "headroom"
FULL_SCALE = 20e-6


def read_convey(path):
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = fh.read().splitlines()
    convey, label = {}, None
    for no, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "R3POINT" and len(words) == 2:
            label = words[1]
        elif words[0] == "CONVEY":
            if label is None:
                raise MeasureError(f"{path}:{no}: CONVEY before any R3POINT")
            if label in convey:
                raise MeasureError(f"{path}:{no}: second CONVEY at point {label}")
            fields = dict(w.partition("=")[::2] for w in words[1:])
            values = {}
            for key in ("iset", "ipad", "iz"):
                try:
                    values[key] = float(fields[key])
                except KeyError:
                    raise MeasureError(f"{path}:{no}: CONVEY without {key}") from None
                except ValueError:
                    raise MeasureError(f"{path}:{no}: {fields[key]!r} is not a number") from None
            convey[label] = values
    return convey


def check_conveys(convey, labels):
    missing = [lab for lab in labels if lab not in convey]
    if missing:
        raise MeasureError(f"no CONVEY line at point {missing[0]}")
    for lab in labels:
        c = convey[lab]
        if abs(c["ipad"] - c["iset"]) > 0.02 * FULL_SCALE:
            raise MeasureError(f"I(PAD) {c['ipad']:.4g} A at point {lab}, set "
                               f"{c['iset']:.4g} A: off by more than 2% of 20 uA")
    low = min(convey.values(), key=lambda c: c["iset"])
    high = max(convey.values(), key=lambda c: c["iset"])
    if high["iset"] - low["iset"] < FULL_SCALE:
        raise MeasureError("the points span less than 20 uA: no gain to check")
    gain = (high["iz"] - low["iz"]) / (high["ipad"] - low["ipad"])
    if abs(gain + 1) > 0.1:
        raise MeasureError(f"gain {gain:.4g} is not within 10% of -1: the channel "
                           "does not convey")


def classify(points, blocks, off_current):
    labels = list(points)
    judged, left_out = [], []
    for block in blocks:
        prefix = f"m.{block}."
        names = sorted({d for p in points.values() for d in p if d.startswith(prefix)})
        if not names:
            raise MeasureError(f"no device of block {block} in the log")
        for dev in names:
            state = []
            for lab in labels:
                par = points[lab].get(dev)
                if par is None:
                    raise MeasureError(f"device {dev} is missing at point {lab}")
                missing = [p for p in r3.PARAMS if p not in par]
                if missing:
                    raise MeasureError(f"device {dev} at point {lab} lacks "
                                       f"{', '.join(missing)}")
                state.append(abs(par["id"]) >= off_current)
            if not any(state):
                worst = max(abs(points[lab][dev]["id"]) for lab in labels)
                left_out.append((dev, worst))
            elif all(state):
                m, lab = min((points[lab][dev]["vds"] - points[lab][dev]["vdsat"], lab)
                             for lab in labels)
                judged.append((m, dev, lab, points[lab][dev]["id"]))
            else:
                on = [lab for lab, s in zip(labels, state) if s]
                off = [lab for lab, s in zip(labels, state) if not s]
                raise MeasureError(f"device {dev} cannot be classified: on at "
                                   f"{' '.join(on)}, off at {' '.join(off)}")
    if not judged:
        raise MeasureError("no device carries current in the blocks: nothing to judge")
    judged.sort()
    return judged, left_out


def main(argv=None):
    def go():
        p = common.parser(NAME)
        p.add_argument("--block", action="append", required=True,
                       help="instance path of a block to judge, e.g. xdut.xcc")
        p.add_argument("--off-current", type=float, default=100e-9,
                       help="|Id| under which a device is off (A)")
        args = p.parse_args(argv)
        path = args.file
        if not path:
            import os
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("no LOG given and SIGNOFF_DIR is not set")
            path = os.path.join(folder, "run.log")
        if not args.off_current > 0:
            raise MeasureError("--off-current must be positive")
        points = r3.read_points(path)
        check_conveys(read_convey(path), list(points))
        judged, left_out = classify(points, args.block, args.off_current)
        for dev, worst in left_out:
            print(f"headroom: left out {dev}  |Id| <= {worst * 1e9:.3g} nA at every point",
                  file=sys.stderr)
        for m, dev, lab, i in judged:
            print(f"headroom: {dev}  margin {m * 1e3:.0f} mV  at {lab}  "
                  f"Id {i * 1e6:.3f} uA", file=sys.stderr)
        return [("margin_mv", judged[0][0] * 1e3), ("devices", float(len(judged))),
                ("left_out", float(len(left_out)))]
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
