import glob
import math
import os
import sys

import numpy as np

import common
from common import MeasureError

NAME = "ac"
COLUMNS = ["iz_re", "iz_im", "ipad_re", "ipad_im"]
F_REF = 1e3             # Hz
F_REF_LO, F_REF_HI = 0.8e3, 1.25e3
MAG_TOL = 0.10          # |h(1 kHz)| within 10% of 1
PHASE_TOL = 10.0        # deg, around 180
DROP_DB = 3.0
MIN_POINTS = 10


def file_list(given):
    """FILE... if given, else $SIGNOFF_DIR/ac_*.dat (sorted)."""
    if given:
        return list(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
    found = sorted(glob.glob(os.path.join(folder, "ac_*.dat")))
    if not found:
        raise MeasureError(f"no ac_*.dat in {folder}")
    return found


def measure_file(path):
    tab = common.read_table(path, COLUMNS, min_points=MIN_POINTS)
    common.require_increasing(tab)
    f = tab.scale
    if f[0] <= 0:
        raise MeasureError(f"{path}: frequency {f[0]:.4g} Hz is not positive")
    ipad = tab.complex("ipad")
    if np.any(ipad == 0):
        raise MeasureError(f"{path}: I(PAD) is 0 at a point: no transfer")
    h = tab.complex("iz") / ipad
    mag = np.abs(h)
    if np.any(mag == 0):
        raise MeasureError(f"{path}: channel does not convey: I(Z) is 0 at "
                           "a point")
    db = 20.0 * np.log10(mag)

    k1 = int(np.argmin(np.abs(np.log(f / F_REF))))
    if not F_REF_LO <= f[k1] <= F_REF_HI:
        raise MeasureError(f"{path}: no point within 0.8-1.25 kHz (nearest "
                           f"{f[k1]:.4g} Hz)")
    h1k = float(mag[k1])
    phase = math.degrees(abs(np.angle(-h[k1])))   # distance from 180 deg
    if abs(h1k - 1.0) > MAG_TOL or phase > PHASE_TOL:
        raise MeasureError(
            f"{path}: channel does not convey: h at {f[k1]:.4g} Hz is "
            f"{h1k:.4g} at {math.degrees(np.angle(h[k1])):.4g} deg (needs "
            "1 +- 10% at 180 +- 10 deg)")

    target = db[k1] - DROP_DB
    below = np.nonzero(db[k1:] <= target)[0]
    if below.size == 0:
        raise MeasureError(f"{path}: |h| does not fall 3 dB below its 1 kHz "
                           f"value by {f[-1]:.4g} Hz, the end of the sweep")
    k = k1 + int(below[0])
    lf0, lf1 = math.log(f[k - 1]), math.log(f[k])
    bw = math.exp(lf0 + (target - db[k - 1]) / (db[k] - db[k - 1]) * (lf1 - lf0))
    peak = float(np.max(db) - db[k1])
    return bw, peak, h1k


def measure(paths):
    results = [(p, *measure_file(p)) for p in paths]
    worst = min(results, key=lambda r: r[1])
    peak = max(r[2] for r in results)
    print(f"ac: worst bandwidth in {worst[0]}", file=sys.stderr)
    return [("bw_mhz", worst[1] / 1e6), ("peak_db", peak), ("h1k", worst[3])]


def main(argv=None):
    def go():
        p = common._Parser(prog=f"{NAME}.py",
                           description=NAME)
        p.add_argument("files", nargs="*", metavar="FILE",
                       help="AC tables (default $SIGNOFF_DIR/ac_*.dat)")
        args = p.parse_args(argv)
        return measure(file_list(args.files))
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
