import sys

import numpy as np

import common
from common import MeasureError

NAME = "main"
COLUMNS = ["iz", "ipad", "ready", "enf"]
FULL_SCALE = 40e-6      # A, -20 to +20 uA
ZERO_REF = 20e-6        # A: at ISET = 0, I(PAD) within 2% of this from 0
IPAD_TOL = 0.02
GAIN_TOL = 0.10
MIN_LEVELS = 3          # windows of distinct ISET for the slope
MIN_POINTS = 20
CONNECT_SPAN = 200e-9  # s: the pad current read after each switch closing


def parse_windows(text):
    windows = []
    for item in text.split(","):
        parts = item.strip().split(":")
        if len(parts) != 3:
            raise MeasureError(f"window {item.strip()!r} is not T1:T2:ISET")
        try:
            t1, t2, iset = (float(p) for p in parts)
        except ValueError:
            raise MeasureError(f"window {item.strip()!r} is not three "
                               "numbers T1:T2:ISET") from None
        if not all(np.isfinite((t1, t2, iset))):
            raise MeasureError(f"window {item.strip()!r} holds a non-finite value")
        if t2 <= t1:
            raise MeasureError(f"window {item.strip()!r} ends before it starts")
        windows.append((t1, t2, iset))
    return windows


def rises(t, y, level, after=None):
    """Times at which y rises through level, interpolated."""
    k = np.nonzero((y[:-1] <= level) & (y[1:] > level))[0]
    times = t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k])
    return [float(x) for x in times if after is None or x > after]


def connect_spike(t, ipad, enf, half):
    """Largest |I(PAD)| in the CONNECT_SPAN after each rise of the selected
    pad's switch enable."""
    connects = rises(t, enf, half)
    if not connects:
        raise MeasureError("the selected pad's switch never closes (enf never "
                           "rises)")
    worst = 0.0
    for tc in connects:
        if tc + CONNECT_SPAN > t[-1]:
            raise MeasureError(f"the record ends within {CONNECT_SPAN * 1e9:.0f}"
                               f" ns of the connect at {tc:.6g} s")
        sel = (t >= tc) & (t <= tc + CONNECT_SPAN)
        worst = max(worst, float(np.max(np.abs(ipad[sel]))))
    return worst


def reselect(t, ready, half, t_sel):
    """Time from the SEL change to READY's return; READY must fall first."""
    if not t[0] < t_sel < t[-1]:
        raise MeasureError(f"--sel-change {t_sel:.6g} s is outside the record")
    after = np.nonzero(t > t_sel)[0]
    low = after[ready[after] <= half]
    if low.size == 0:
        raise MeasureError("READY does not fall after the SEL change")
    back = rises(t, ready, half, after=t[low[0]])
    if not back:
        raise MeasureError("READY does not rise again after the SEL change")
    return back[0] - t_sel


def measure(path, windows, vdd, t_sel=None):
    if vdd <= 0:
        raise MeasureError(f"--vdd {vdd:.4g} V is not a supply value")
    tab = common.read_table(path, COLUMNS, min_points=MIN_POINTS)
    common.require_increasing(tab)
    t, iz, ipad, ready = tab.scale, tab["iz"], tab["ipad"], tab["ready"]
    half = 0.5 * vdd

    ups = rises(t, ready, half)
    if not ups:
        raise MeasureError("READY never rises")
    t_ready = ups[0]
    figures = []
    if t_sel is not None:
        figures.append(("t_sel_ready_us", reselect(t, ready, half, t_sel) * 1e6))
    figures.append(("connect_ua", connect_spike(t, ipad, tab["enf"], half) * 1e6))

    means_iz, means_ipad, errs = [], [], []
    for t1, t2, iset in windows:
        where = f"window {t1:.6g}-{t2:.6g} s"
        if t1 < t[0] or t2 > t[-1]:
            raise MeasureError(f"{where} is outside the record "
                               f"({t[0]:.6g} to {t[-1]:.6g} s)")
        sel = (t >= t1) & (t <= t2)
        low = np.nonzero(sel & (ready <= half))[0]
        if low.size:
            raise MeasureError(f"READY is low ({ready[low[0]]:.4g} V) at "
                               f"{t[low[0]]:.6g} s in {where}")
        m_ipad = common.window_mean(t, ipad, t1, t2)
        m_iz = common.window_mean(t, iz, t1, t2)
        ref = abs(iset) if iset != 0 else ZERO_REF
        if abs(m_ipad - iset) > IPAD_TOL * ref:
            raise MeasureError(
                f"channel does not convey: mean I(PAD) {m_ipad:.4g} A in "
                f"{where} is {abs(m_ipad - iset) / ref * 100:.3g}% (of "
                f"{ref:.4g} A) off its set value {iset:.4g} A (limit 2%)")
        means_iz.append(m_iz)
        means_ipad.append(m_ipad)
        errs.append(float(np.max(np.abs(iz[sel] + ipad[sel]))) / FULL_SCALE * 100.0)

    levels = {iset for _, _, iset in windows}
    if len(levels) < MIN_LEVELS:
        raise MeasureError(f"{len(levels)} distinct ISET among the windows, at "
                           f"least {MIN_LEVELS} needed for the gain")
    slope = float(np.polyfit(means_ipad, means_iz, 1)[0])
    if abs(slope + 1.0) > GAIN_TOL:
        raise MeasureError(f"channel does not convey: gain of the windows' "
                           f"mean I(Z) against I(PAD) is {slope:.4g}, not "
                           "within 10% of -1")
    return [("err_pct", max(errs)), ("t_ready_us", t_ready * 1e6)] + figures


def main(argv=None):
    def go():
        p = common.parser(NAME)
        p.add_argument("--windows", required=True,
                       help='settled windows "T1:T2:ISET,..." (s, s, A)')
        p.add_argument("--vdd", type=float, required=True,
                       help="supply value, V (READY high above vdd/2)")
        p.add_argument("--sel-change", type=float, default=None,
                       help="time of the SEL change, s: READY must fall after "
                            "it and rise again")
        args = p.parse_args(argv)
        windows = parse_windows(args.windows)
        return measure(common.data_path(NAME, args.file), windows, args.vdd,
                       args.sel_change)
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
