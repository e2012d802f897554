import math
import sys

import numpy as np

import common
from common import MeasureError

NAME = "noise"
COLUMNS = ["vn", "gn", "vn_zl", "vn_rs", "h_re", "h_im", "hv_re", "hv_im",
           "zt_re", "zt_im"]
BOLTZMANN = 1.380649e-23
F_REF = 1e3
MAG_TOL = 0.10
PHASE_TOL = 10.0
GAIN_TOL = 0.01
THERMAL_TOL = 0.05
MIN_POINTS = 10
SENSE_UNITS = 3         # RS is three units of the Z load's resistor


def power_law_integral(f, y):
    """Integral of y over f, y taken as a power law on each interval."""
    total = 0.0
    for f0, f1, y0, y1 in zip(f[:-1], f[1:], y[:-1], y[1:]):
        if y0 <= 0 or y1 <= 0:
            total += 0.5 * (y0 + y1) * (f1 - f0)
            continue
        a = math.log(y1 / y0) / math.log(f1 / f0)
        if abs(a + 1.0) < 1e-9:
            total += y0 * f0 * math.log(f1 / f0)
        else:
            total += y0 * f0 / (a + 1.0) * ((f1 / f0) ** (a + 1.0) - 1.0)
    return total


def log_interp(f, y, at):
    return float(np.exp(np.interp(math.log(at), np.log(f), np.log(y))))


def band_slice(f, y, lo, hi):
    """Points of the band, with its edges interpolated in log-log."""
    inside = (f > lo) & (f < hi)
    fs = np.concatenate(([lo], f[inside], [hi]))
    ys = np.concatenate(([log_interp(f, y, lo)], y[inside],
                         [log_interp(f, y, hi)]))
    return fs, ys


def measure(path, temp_c, band, spot):
    lo, hi = band
    if not 0 < lo < hi:
        raise MeasureError(f"band {lo:.4g} to {hi:.4g} Hz is not a band")
    if temp_c < -273.15:
        raise MeasureError(f"--temp {temp_c:.4g} C is below absolute zero")
    kt4 = 4.0 * BOLTZMANN * (temp_c + 273.15)
    tab = common.read_table(path, COLUMNS, min_points=MIN_POINTS)
    common.require_increasing(tab)
    f = tab.scale
    if f[0] <= 0:
        raise MeasureError(f"{path}: frequency {f[0]:.4g} Hz is not positive")
    for edge in (lo, hi, spot, F_REF):
        if not f[0] <= edge <= f[-1]:
            raise MeasureError(f"{path}: {edge:.4g} Hz is outside the sweep "
                               f"({f[0]:.4g} to {f[-1]:.4g} Hz)")
    vn, zt = tab["vn"], np.abs(tab.complex("zt"))
    if np.any(vn <= 0) or np.any(zt <= 0):
        raise MeasureError(f"{path}: vn or |zt| is not positive at a point")

    h = tab.complex("h")
    k1 = int(np.argmin(np.abs(np.log(f / F_REF))))
    mag = abs(h[k1])
    phase = math.degrees(abs(np.angle(-h[k1])))
    if abs(mag - 1.0) > MAG_TOL or phase > PHASE_TOL:
        raise MeasureError(
            f"channel does not convey: I(Z)/I(PAD) at {f[k1]:.4g} Hz is "
            f"{mag:.4g} at {math.degrees(np.angle(h[k1])):.4g} deg (needs "
            "1 +- 10% at 180 +- 10 deg)")

    hv = np.abs(tab.complex("hv"))
    sel = (f >= lo) & (f <= hi)
    if not np.any(sel):
        raise MeasureError(f"{path}: no point within the band")
    dev = np.abs(tab["gn"][sel] / hv[sel] - 1.0)
    k = int(np.argmax(dev))
    if dev[k] > GAIN_TOL:
        raise MeasureError(
            f"the noise run's gain is {dev[k] * 100:.3g}% off the AC run's at "
            f"{f[sel][k]:.4g} Hz: not the same operating point")

    # the loop holds the sense tap at Y, so RS's noise reaches Z as a voltage in series
    # with the source, below the corner of RS and the feed-forward capacitor
    zt_spot = log_interp(f, zt, spot)
    hv_spot = log_interp(f, hv, spot)
    rs = SENSE_UNITS * float(zt[k1])
    checks = [("Z load resistor", tab["vn_zl"], kt4 * zt_spot),
              ("sense resistor", tab["vn_rs"], kt4 * rs * hv_spot ** 2)]
    for what, column, want in checks:
        if np.any(column <= 0):
            raise MeasureError(f"the {what} makes no noise")
        got = log_interp(f, column, spot) ** 2
        if abs(got / want - 1.0) > THERMAL_TOL:
            raise MeasureError(
                f"the {what}'s noise is {got / want:.4g} times its thermal "
                f"noise at {spot:.4g} Hz (needs 1 +- 5%)")

    density = vn / zt
    fs, ps = band_slice(f, density ** 2, lo, hi)
    in_rms = math.sqrt(power_law_integral(fs, ps))
    share = (log_interp(f, tab["vn_zl"], spot) / log_interp(f, vn, spot)) ** 2
    return [
        ("in_spot_pa", log_interp(f, density, spot) * 1e12),
        ("in_rms_na", in_rms * 1e9),
        ("rz_kohm", float(zt[k1]) / 1e3),
        ("zload_pct", share * 100.0),
    ]


def _band(text):
    lo, sep, hi = text.partition(":")
    if not sep:
        raise ValueError(text)
    return float(lo), float(hi)


def main(argv=None):
    def go():
        p = common.parser(NAME)
        p.add_argument("--temp", type=float, required=True,
                       help="circuit temperature, degrees C")
        p.add_argument("--band", type=_band, default=(1e3, 1e6),
                       metavar="F1:F2", help="integration band, Hz")
        p.add_argument("--spot", type=float, default=1e4,
                       help="spot frequency, Hz")
        args = p.parse_args(argv)
        return measure(common.data_path(NAME, args.file), args.temp,
                       args.band, args.spot)
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
