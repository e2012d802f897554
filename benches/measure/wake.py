import os
import sys

import numpy as np

import common
from common import MeasureError

NAME = "wake"
COLUMNS = ["iz", "ipad", "ready"]
FINAL_SHARE = 0.2       # the final values are means over the last fifth
BAND = 0.005            # Z valid within 0.5% of its final value
STILL_TOL = 0.005       # I(Z) over the last fifth spans at most 0.5%
IPAD_TOL = 0.02         # I(PAD) within 2% of ISET
GAIN_TOL = 0.01         # iz_final within 1% of -ipad_final
MIN_POINTS = 20


def times(path, t0, iset, vdd):
    if iset == 0:
        raise MeasureError("--iset must be the held input current, not 0")
    if vdd <= 0:
        raise MeasureError(f"--vdd {vdd:.4g} V is not a supply value")
    tab = common.read_table(path, COLUMNS, min_points=MIN_POINTS)
    common.require_increasing(tab)
    t, iz, ipad, ready = tab.scale, tab["iz"], tab["ipad"], tab["ready"]
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"--t0 {t0:.6g} s is outside the record "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")

    t_final = t[-1] - FINAL_SHARE * (t[-1] - t[0])
    if t_final <= t0:
        raise MeasureError("the last fifth of the record starts before T0")
    iz_final = common.time_mean(t, iz, t_final)
    ipad_final = common.time_mean(t, ipad, t_final)
    err = common.fraction_error(ipad_final, iset)
    if err > IPAD_TOL:
        raise MeasureError(f"I(PAD) final {ipad_final:.4g} A is "
                           f"{err * 100:.3g}% off ISET {iset:.4g} A (limit 2%)")
    err = common.fraction_error(iz_final, -ipad_final)
    if err > GAIN_TOL:
        raise MeasureError(f"channel does not convey: I(Z) final "
                           f"{iz_final:.4g} A is {err * 100:.3g}% off "
                           f"-I(PAD) = {-ipad_final:.4g} A (limit 1%)")
    last = t >= t_final
    p2p = float(np.max(iz[last]) - np.min(iz[last]))
    if p2p > STILL_TOL * abs(iz_final):
        raise MeasureError(f"I(Z) is not still over the last fifth: it spans "
                           f"{p2p:.4g} A, over 0.5% of {abs(iz_final):.4g} A")

    band = BAND * abs(iz_final)
    dev = np.abs(iz - iz_final)
    out = np.nonzero(dev > band)[0]
    if out.size == 0 or t[out[-1]] < t0:
        raise MeasureError("I(Z) is within 0.5% of its final value from "
                           "before T0: the record shows no wake-up")
    k = int(out[-1])
    # between point k (outside the band) and k+1 (inside: k is not the last
    # point, as the last fifth is within 0.5% peak-to-peak of the mean)
    t_cross = t[k] + (dev[k] - band) / (dev[k] - dev[k + 1]) * (t[k + 1] - t[k])
    t_wake = float(t_cross - t0)

    half = 0.5 * vdd
    k0 = int(np.searchsorted(t, t0, side="right")) - 1
    r0 = ready[k0] + (ready[k0 + 1] - ready[k0]) * (t0 - t[k0]) / (t[k0 + 1] - t[k0])
    if r0 > half:
        raise MeasureError(f"READY is high ({r0:.4g} V) at PD release T0")
    ups = np.nonzero((ready[:-1] <= half) & (ready[1:] > half) & (t[1:] > t0))[0]
    if ups.size == 0:
        raise MeasureError("READY never rises after T0")
    j = int(ups[0])
    t_ready = float(t[j] + (half - ready[j]) / (ready[j + 1] - ready[j])
                    * (t[j + 1] - t[j]) - t0)
    if t_ready < t_wake:
        raise MeasureError(f"READY rises {t_ready * 1e6:.4g} us after T0, "
                           f"before Z is valid at {t_wake * 1e6:.4g} us")
    return t_wake, t_ready


def fast_path(path):
    """The fast clock's record beside the slow one's: wake.dat -> wake_fast.dat."""
    stem, ext = os.path.splitext(path)
    return f"{stem}_fast{ext}"


def measure_end(path, t0, iset, vdd, label):
    try:
        return times(path, t0, iset, vdd)
    except MeasureError as exc:
        raise MeasureError(f"{label}{exc}") from None


def measure(path, t0, iset, vdd, both_ends=False):
    label = "slow clock: " if both_ends else ""
    t_wake, t_ready = measure_end(path, t0, iset, vdd, label)
    figures = [("t_wake_us", t_wake * 1e6), ("t_ready_us", t_ready * 1e6)]
    if both_ends:
        t_wake, t_ready = measure_end(fast_path(path), t0, iset, vdd,
                                      "fast clock: ")
        figures += [("t_wake_fast_us", t_wake * 1e6),
                    ("t_ready_fast_us", t_ready * 1e6)]
    return figures


def main(argv=None):
    def go():
        p = common.parser(NAME)
        p.add_argument("--t0", type=float, required=True,
                       help="time of the power-down release, s")
        p.add_argument("--iset", type=float, required=True,
                       help="held input current, A")
        p.add_argument("--vdd", type=float, required=True,
                       help="supply value, V (READY high above vdd/2)")
        p.add_argument("--both-ends", action="store_true",
                       help="FILE is the slow clock's record; the fast clock's "
                            "is FILE with _fast before its extension")
        args = p.parse_args(argv)
        return measure(common.data_path(NAME, args.file), args.t0, args.iset,
                       args.vdd, args.both_ends)
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
