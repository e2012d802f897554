import sys

import numpy as np

import common
from common import MeasureError

NAME = "startup"
COLUMNS = ["ib", "ena", "vdd"]
VDD_EVENT = 1.62        # V: the ramp case is timed from VDD reaching this
VDD_EVENT_FRAC = 0.999  # ... or this share of the final VDD, if that is lower
WINDOW = 1e-6           # s: running current averaged over the last 1 us of a case
GUARD = 10e-9           # s: a case ends this long before the ENA fall crosses
                        # half, as the bias may follow ENA's 2 ns edge before
                        # it reaches half
SETTLE_FRAC = 0.95      # start-up ends at 95% of the running current
SETTLED_TOL = 0.02      # ib over the last 1 us spans at most 2% of its mean
MATCH_TOL = 0.05        # the two running currents agree within 5%
MIN_UA = 5.0            # uA: half the tt design value (10 uA)
MIN_POINTS = 20


def crossing(t, y, level, after, rising):
    """First time after `after` when y passes `level` going up (or down),
    interpolated between the two samples; None if it never does."""
    above = y > level
    for k in range(len(t) - 1):
        if t[k + 1] <= after:
            continue
        if above[k + 1] != above[k] and above[k + 1] == rising:
            return float(t[k] + (level - y[k]) / (y[k + 1] - y[k])
                         * (t[k + 1] - t[k]))
    return None


def settle_time(t, ib, running, t_event, t_end):
    """Last time in [t_event, t_end] that ib is below 95% of `running`, from
    t_event; 0 if ib is not below it after the event."""
    level = SETTLE_FRAC * running
    sel = np.nonzero((t >= t_event) & (t <= t_end))[0]
    low = sel[ib[sel] < level]
    if low.size == 0:
        return 0.0
    k = int(low[-1])
    if k + 1 >= len(t) or t[k + 1] > t_end:
        raise MeasureError(f"ib is below 95% of its running current "
                           f"{running * 1e6:.4g} uA at the end of its case "
                           f"({t[k]:.6g} s)")
    t_cross = t[k] + (level - ib[k]) / (ib[k + 1] - ib[k]) * (t[k + 1] - t[k])
    return max(0.0, float(t_cross - t_event))


def running_current(t, ib, t_end, case, min_ua):
    t1 = t_end - WINDOW
    value = common.window_mean(t, ib, t1, t_end)
    if value < min_ua * 1e-6:
        raise MeasureError(f"{case}: running current {value * 1e6:.4g} uA is "
                           f"below {min_ua:.4g} uA (bias not started)")
    sel = (t >= t1) & (t <= t_end)
    span = float(np.max(ib[sel]) - np.min(ib[sel]))
    if span > SETTLED_TOL * value:
        raise MeasureError(f"{case}: unsettled: ib spans {span * 1e6:.4g} uA "
                           f"over its last 1 us, over 2% of "
                           f"{value * 1e6:.4g} uA")
    return value


def measure(path, min_ua=MIN_UA):
    tab = common.read_table(path, COLUMNS, min_points=MIN_POINTS)
    common.require_increasing(tab)
    t, ib, ena, vdd = tab.scale, tab["ib"], tab["ena"], tab["vdd"]

    vmax = float(np.max(vdd))
    if vmax <= 0:
        raise MeasureError("VDD never rises above 0 V")
    v_event = min(VDD_EVENT, VDD_EVENT_FRAC * vmax)
    reach = np.nonzero(vdd >= v_event)[0]
    k = int(reach[0])
    if k == 0:
        raise MeasureError(f"VDD is already at {vdd[0]:.4g} V at the first "
                           "point: the record shows no supply ramp")
    t_ramp_ev = float(t[k - 1] + (v_event - vdd[k - 1]) / (vdd[k] - vdd[k - 1])
                      * (t[k] - t[k - 1]))

    half = 0.5 * float(np.max(ena))
    if half <= 0:
        raise MeasureError("ENA never rises above 0 V")
    # the macro holds ENA low until PD falls, after VDD has reached 1.62 V
    early = np.nonzero((t <= t_ramp_ev) & (ena > half))[0]
    if early.size:
        raise MeasureError(f"ENA is high at {t[early[0]]:.6g} s, before VDD "
                           f"reaches {v_event:.4g} V at {t_ramp_ev:.6g} s")
    t_on = crossing(t, ena, half, t_ramp_ev, rising=True)
    if t_on is None:
        raise MeasureError("ENA never rises after the supply ramp")
    t_fall = crossing(t, ena, half, t_on, rising=False)
    if t_fall is None:
        raise MeasureError("ENA never falls after the supply ramp: no "
                           "power-down case")
    t_rise = crossing(t, ena, half, t_fall, rising=True)
    if t_rise is None:
        raise MeasureError("ENA never rises again after its fall at "
                           f"{t_fall:.6g} s: no power-down release case")
    t_end_ramp = t_fall - GUARD
    t_end = float(t[-1])
    if t_end_ramp - t_ramp_ev < WINDOW:
        raise MeasureError("ramp case shorter than its 1 us averaging window "
                           f"({t_ramp_ev:.6g} s to {t_fall:.6g} s)")
    if t_end - t_rise < WINDOW:
        raise MeasureError("release case shorter than its 1 us averaging "
                           f"window ({t_rise:.6g} s to {t_end:.6g} s)")

    run_ramp = running_current(t, ib, t_end_ramp, "ramp case", min_ua)
    run_pd = running_current(t, ib, t_end, "release case", min_ua)
    diff = abs(run_ramp - run_pd) / max(run_ramp, run_pd)
    if diff > MATCH_TOL:
        raise MeasureError(f"running currents differ by {diff * 100:.3g}% "
                           f"(ramp {run_ramp * 1e6:.4g} uA, release "
                           f"{run_pd * 1e6:.4g} uA; limit 5%)")

    t_ramp = settle_time(t, ib, run_ramp, t_ramp_ev, t_end_ramp)
    t_pd = settle_time(t, ib, run_pd, t_rise, t_end)
    return [
        ("t_start_us", max(t_ramp, t_pd) * 1e6),
        ("t_ramp_us", t_ramp * 1e6),
        ("t_pd_us", t_pd * 1e6),
        ("ib_final_ua", run_pd * 1e6),
    ]


def main(argv=None):
    def go():
        p = common.parser(NAME)
        p.add_argument("--min-ua", type=float, default=MIN_UA,
                       help="lowest running current that passes, uA "
                            "(default 5, half the tt design value)")
        args = p.parse_args(argv)
        return measure(common.data_path(NAME, args.file), args.min_ua)
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
