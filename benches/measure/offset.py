import sys

import common
from common import MeasureError

NAME = "offset"
COLUMNS = ["iset", "ipad", "iz"]
ISET_OUTER = 20e-6      # A
ISET_TOL = 0.2e-6       # A: how close iset must be to 0, +20 uA, -20 uA
IPAD_TOL = 0.02
GAIN_TOL = 0.10


def measure(path):
    t = common.read_table(path, COLUMNS, min_points=3)
    if len(t) != 3:
        raise MeasureError(f"{path}: {len(t)} points, exactly 3 expected "
                           "(iset 0, +20 uA, -20 uA)")
    iset, ipad, iz = t["iset"], t["ipad"], t["iz"]
    for k, want in enumerate((0.0, ISET_OUTER, -ISET_OUTER)):
        if abs(iset[k] - want) > ISET_TOL:
            raise MeasureError(
                f"point {k + 1} has iset {iset[k]:.4g} A where "
                f"{want:.4g} A is expected (order: 0, +20 uA, -20 uA)")
    for k in (1, 2):
        err = abs(ipad[k] - iset[k]) / abs(iset[k])
        if err > IPAD_TOL:
            raise MeasureError(
                f"channel does not convey: I(PAD) {ipad[k]:.4g} A is "
                f"{err * 100:.3g}% off its set value {iset[k]:.4g} A (limit 2%)")
    gain = (iz[1] - iz[2]) / (ipad[1] - ipad[2])
    if abs(gain + 1.0) > GAIN_TOL:
        raise MeasureError(f"channel does not convey: gain {gain:.4g} from the "
                           "+/-20 uA points, not within 10% of -1")
    return [("iz_na", float(iz[0] + ipad[0]) * 1e9)]


def main(argv=None):
    def go():
        args = common.parser(NAME).parse_args(argv)
        return measure(common.data_path(NAME, args.file))
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
