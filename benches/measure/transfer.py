import sys

import numpy as np

import common
from common import MeasureError

NAME = "transfer"
COLUMNS = ["iset", "ipad", "iz", "vx", "vy", "vpad", "vz"]
FULL_SCALE = 40e-6      # A, -20 to +20 uA
MIN_POINTS = 21         # the sweep has 41; fewer than 21 cannot show the INL
ISET_MIN = 5e-6         # A: I(PAD) is checked where |iset| reaches this
IPAD_TOL = 0.02         # I(PAD) within 2% of its set value
GAIN_TOL = 0.10         # slope within 10% of -1
SPAN_MIN = 0.90         # I(PAD) spans at least 90% of full scale


def measure(path):
    t = common.read_table(path, COLUMNS, min_points=MIN_POINTS)
    iset, ipad, iz = t["iset"], t["ipad"], t["iz"]

    checked = np.abs(iset) >= ISET_MIN
    if np.count_nonzero(checked) < 2:
        raise MeasureError(f"{path}: fewer than 2 points with |iset| >= 5 uA")
    err = np.abs(ipad - iset)[checked] / np.abs(iset[checked])
    k = int(np.argmax(err))
    if err[k] > IPAD_TOL:
        ks = np.nonzero(checked)[0][k]
        raise MeasureError(
            f"channel does not convey: I(PAD) {ipad[ks]:.4g} A is "
            f"{err[k] * 100:.3g}% off its set value {iset[ks]:.4g} A (limit 2%)")
    span = float(np.max(ipad) - np.min(ipad))
    if span < SPAN_MIN * FULL_SCALE:
        raise MeasureError(f"I(PAD) spans {span * 1e6:.4g} uA, under 90% of 40 uA")

    slope = float(np.polyfit(ipad, iz, 1)[0])
    if abs(slope + 1.0) > GAIN_TOL:
        raise MeasureError(f"channel does not convey: gain dI(Z)/dI(PAD) "
                           f"{slope:.4g}, not within 10% of -1")

    x0, x1, y0, y1 = ipad[0], ipad[-1], iz[0], iz[-1]
    if x1 == x0:
        raise MeasureError("first and last I(PAD) are equal: no end-point line")
    line = y0 + (y1 - y0) * (ipad - x0) / (x1 - x0)
    inl_pct = float(np.max(np.abs(iz - line))) / FULL_SCALE * 100.0

    return [
        ("inl_pct", inl_pct),
        ("vxy_mv", float(np.max(np.abs(t["vx"] - t["vy"]))) * 1e3),
        ("vpad_mv", float(np.max(np.abs(t["vpad"] - t["vy"]))) * 1e3),
        ("rx_ohm", float(np.polyfit(ipad, t["vx"], 1)[0])),
        ("rx_pad_ohm", float(np.polyfit(ipad, t["vpad"], 1)[0])),
        ("gain_err_pct", abs(slope + 1.0) * 100.0),
        ("vz_min", float(np.min(t["vz"]))),
        ("vz_max", float(np.max(t["vz"]))),
    ]


def main(argv=None):
    def go():
        args = common.parser(NAME).parse_args(argv)
        return measure(common.data_path(NAME, args.file))
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
