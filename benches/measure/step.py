import sys

import numpy as np

import common
from common import MeasureError

NAME = "step"
COLUMNS = ["iz", "ipad"]
BAND = 0.005            # within 0.5% of the step
FINAL = 0.3e-6          # final value: mean over the last 0.3 us before the next edge
IPAD_TOL = 0.02         # I(PAD) within 2% of its set value
GAIN_TOL = 0.10         # step of I(Z) within 10% of minus the step of I(PAD)
MIN_POINTS = 50
EDGE_WINDOW = 0.1e-6   # I(PAD) at its old level just before an edge, at its new one after
EDGE_TOL = 0.25        # loose, because the pad moves while the X loop recovers (12% at ss)


def settle(t, iz, edge, end, after, band):
    sel = (t >= edge) & (t <= end)
    ts, dev = t[sel], np.abs(iz[sel] - after)
    out = np.nonzero(dev > band)[0]
    if out.size == 0:
        raise MeasureError(f"I(Z) does not move at the edge at {edge:.6g} s")
    k = int(out[-1])
    if ts[k] >= end - FINAL:
        raise MeasureError(f"I(Z) has not settled within 0.5% before "
                           f"{(end - FINAL) * 1e6:.4g} us after the edge at {edge * 1e6:.4g} us")
    t_cross = ts[k] + (dev[k] - band) / (dev[k] - dev[k + 1]) * (ts[k + 1] - ts[k])
    return float(t_cross - edge)


def measure(path, edges, iset):
    if iset <= 0:
        raise MeasureError("--iset must be the positive step level, A")
    if len(edges) != 2 or not 0 < edges[0] < edges[1]:
        raise MeasureError("--edges must be two rising times: up, then down")
    tab = common.read_table(path, COLUMNS, min_points=MIN_POINTS)
    common.require_increasing(tab)
    t, iz, ipad = tab.scale, tab["iz"], tab["ipad"]
    if t[0] > 0 or t[-1] <= edges[1] + 2 * FINAL:
        raise MeasureError(f"the record ({t[0]:.6g} to {t[-1]:.6g} s) does not span both "
                           "edges and a final window")

    bounds = [0.0, edges[0], edges[1], float(t[-1])]
    levels = [-iset, iset, -iset]
    iz_final, ipad_final = [], []
    for (start, end), level in zip(zip(bounds[:-1], bounds[1:]), levels):
        ip = common.window_mean(t, ipad, end - FINAL, end)
        err = common.fraction_error(ip, level)
        if err > IPAD_TOL:
            raise MeasureError(f"I(PAD) before {end * 1e6:.4g} us is {ip:.4g} A, "
                               f"{err * 100:.3g}% off {level:.4g} A (limit 2%)")
        ipad_final.append(ip)
        iz_final.append(common.window_mean(t, iz, end - FINAL, end))

    # the edges given must be where I(PAD) steps
    for k in (1, 2):
        for start, level in ((bounds[k] - EDGE_WINDOW, levels[k - 1]),
                             (bounds[k] + EDGE_WINDOW, levels[k])):
            ip = common.window_mean(t, ipad, start, start + EDGE_WINDOW)
            if common.fraction_error(ip, level) > EDGE_TOL:
                raise MeasureError(f"I(PAD) does not step at {bounds[k] * 1e6:.4g} us: it is "
                                   f"{ip:.4g} A from {start * 1e6:.4g} us, not {level:.4g} A")

    figures = []
    for k, name in ((1, "settle_up_us"), (2, "settle_down_us")):
        step_pad = ipad_final[k] - ipad_final[k - 1]
        step_z = iz_final[k] - iz_final[k - 1]
        err = common.fraction_error(step_z, -step_pad)
        if err > GAIN_TOL:
            raise MeasureError(f"channel does not convey: I(Z) steps {step_z:.4g} A for an "
                               f"I(PAD) step of {step_pad:.4g} A")
        band = BAND * abs(step_z)
        figures.append((name, settle(t, iz, bounds[k], bounds[k + 1], iz_final[k],
                                     band) * 1e6))
    worst = max(value for _, value in figures)
    return [("settle_us", worst)] + figures


def main(argv=None):
    def go():
        p = common.parser(NAME)
        p.add_argument("--edges", required=True,
                       help="times of the up and the down step, s, comma-separated")
        p.add_argument("--iset", type=float, required=True, help="step level, A")
        args = p.parse_args(argv)
        try:
            edges = [float(x) for x in args.edges.split(",")]
        except ValueError:
            raise MeasureError(f"--edges {args.edges!r} is not a list of times") from None
        return measure(common.data_path(NAME, args.file), edges, args.iset)
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
