import sys

import common
from common import MeasureError

NAME = "r3"
PARAMS = ("id", "vgs", "vds", "vdsat")


def read_points(path):
    try:
        with open(path, encoding="ascii", errors="replace") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    points, label, devices = {}, None, None
    for no, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "R3POINT":
            if len(words) != 2:
                raise MeasureError(f"{path}:{no}: R3POINT without one label")
            label, devices = words[1], None
            if label in points:
                raise MeasureError(f"{path}:{no}: point {label} repeated")
            points[label] = {}
        elif label is not None and words[0] == "device":
            devices = words[1:]
            seen = set(points[label])
            repeated = sorted({d for d in devices if devices.count(d) > 1 or d in seen})
            if repeated:
                raise MeasureError(f"{path}:{no}: device {repeated[0]} named twice at "
                                   f"point {label} (names cut short by show?)")
        elif label is not None and devices is not None and words[0] in PARAMS:
            values = words[1:]
            if len(values) != len(devices):
                raise MeasureError(f"{path}:{no}: {len(values)} values for "
                                   f"{len(devices)} devices")
            for dev, text in zip(devices, values):
                try:
                    v = float(text)
                except ValueError:
                    raise MeasureError(f"{path}:{no}: {text!r} is not a number") from None
                points[label].setdefault(dev, {})[words[0]] = v
    if not points:
        raise MeasureError(f"{path}: no R3POINT in the log")
    return points


def margins(points):
    labels = list(points)
    names = set().union(*(set(p) for p in points.values()))
    if not names:
        raise MeasureError("no device in the log")
    rows = []
    for dev in sorted(names):
        best = None
        for lab in labels:
            par = points[lab].get(dev)
            if par is None:
                raise MeasureError(f"device {dev} is missing at point {lab}")
            missing = [p for p in PARAMS if p not in par]
            if missing:
                raise MeasureError(f"device {dev} at point {lab} lacks {', '.join(missing)}")
            m = abs(par["vds"]) - par["vdsat"]
            if best is None or m < best[0]:
                best = (m, lab, par["id"])
        rows.append((best[0], dev, best[1], best[2]))
    rows.sort()
    return labels, rows


def main(argv=None):
    def go():
        args = common.parser(NAME).parse_args(argv)
        path = args.file
        if not path:
            import os
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("no LOG given and SIGNOFF_DIR is not set")
            path = os.path.join(folder, "run.log")
        labels, rows = margins(read_points(path))
        for m, dev, lab, i in rows:
            print(f"r3: {dev}  margin {m * 1e3:.0f} mV  at {lab}  Id {i * 1e6:.3f} uA",
                  file=sys.stderr)
        return [("points", float(len(labels))), ("devices", float(len(rows)))]
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
