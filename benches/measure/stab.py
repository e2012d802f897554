import glob
import math
import os
import re
import sys

import numpy as np

import common
from common import MeasureError

NAME = "stab"
PARTS = ["vv", "iv", "vi", "ii"]
COLUMNS = [f"{p}_{c}" for p in PARTS for c in ("re", "im")]
MIN_POINTS = 10
_LOOP_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


# Tian's probe (M. Tian et al., "Striving for small-signal stability"): Vprb from the
# driving side a to the loop's input b, Iprb from ground into b; run 1 with Vprb ac 1,
# run 2 with Iprb ac 1; vv, iv are V(b) and i(Vprb) of run 1, vi, ii those of run 2.
def loop_gain(vv, iv, vi, ii):
    """Tian's T = D / (1 - D); the closed loop's roots are the zeros of 1 + T."""
    d = 2.0 * (iv * vi - vv * ii) - vv - ii
    return d / (1.0 - d)


def file_list(loop, given):
    if given:
        return list(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
    found = sorted(glob.glob(os.path.join(folder, f"stab_{loop}_*.dat")))
    if not found:
        raise MeasureError(f"no stab_{loop}_*.dat in {folder}")
    return found


def measure_file(path, rhp_poles=0):
    """[(pm_deg, ugf_hz), ...] at each unity crossing, and |T(f_min)|."""
    crossings, t0, _ = analyse_file(path, rhp_poles)
    return crossings, t0


def analyse_file(path, rhp_poles=0):
    """As measure_file, and |T| in dB wherever the phase passes an odd multiple
    of 180 deg with |T| > 1: the low-side gain margins."""
    tab = common.read_table(path, COLUMNS, min_points=MIN_POINTS)
    common.require_increasing(tab)
    f = tab.scale
    if f[0] <= 0:
        raise MeasureError(f"{path}: frequency {f[0]:.4g} Hz is not positive")
    with np.errstate(divide="ignore", invalid="ignore"):
        t = loop_gain(*(tab.complex(p) for p in PARTS))
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{path}: loop gain is not finite at every point "
                           "(D = 1: the probe readings are degenerate)")
    mag = np.abs(t)
    if mag[0] < 1.0:
        raise MeasureError(f"{path}: |T| is {mag[0]:.4g} at {f[0]:.4g} Hz, "
                           "below 1: no loop")
    if t[0].real < 0:
        raise MeasureError(f"{path}: T at {f[0]:.4g} Hz is {t[0]:.4g}: negative "
                           "real part, positive feedback")
    phase = np.degrees(np.unwrap(np.angle(t)))
    db = 20.0 * np.log10(np.maximum(mag, 1e-300))
    lf = np.log(f)
    # Nyquist: the net crossings of odd multiples of 180 deg with |T| > 1, by rising
    # phase, are half the encirclements of -1, which must equal the right-half-plane
    # poles of T. The phase margin is the lag to the nearest odd multiple below.
    turns = np.floor((phase + 180.0) / 360.0)      # which odd multiple lies below
    net = 0
    low_margins = []
    for k in range(len(f) - 1):
        if turns[k + 1] != turns[k] and min(mag[k], mag[k + 1]) > 1.0:
            net += int(turns[k + 1] - turns[k])
            level = 360.0 * max(turns[k], turns[k + 1]) - 180.0
            w = (level - phase[k]) / (phase[k + 1] - phase[k])
            low_margins.append(float(db[k] + w * (db[k + 1] - db[k])))
    if 2 * net != rhp_poles:
        raise MeasureError(
            f"{path}: unstable by Nyquist: the phase crosses an odd multiple of "
            f"180 deg with |T| > 1 a net {net} time(s), {2 * net} encirclement(s) "
            f"of -1, where {rhp_poles} right-half-plane pole(s) of T need "
            f"{rhp_poles}")
    crossings = []
    for k in np.nonzero((db[:-1] >= 0) != (db[1:] >= 0))[0]:
        w = db[k] / (db[k] - db[k + 1])
        ugf = math.exp(lf[k] + w * (lf[k + 1] - lf[k]))
        ph = phase[k] + w * (phase[k + 1] - phase[k])
        below = 360.0 * math.floor((ph + 180.0) / 360.0) - 180.0
        crossings.append((ph - below, ugf))
    if not crossings:
        raise MeasureError(f"{path}: |T| does not cross 1 within the sweep "
                           f"(|T| = {mag[-1]:.4g} at {f[-1]:.4g} Hz)")
    return crossings, float(mag[0]), low_margins


def measure(loop, paths, rhp_poles=0):
    worst = None
    worst_gm = None
    for path in paths:
        crossings, t0, low_margins = analyse_file(path, rhp_poles)
        pm, ugf = min(crossings)
        if worst is None or pm < worst[0]:
            worst = (pm, ugf, t0, path)
        if low_margins and (worst_gm is None or min(low_margins) < worst_gm[0]):
            worst_gm = (min(low_margins), path)
    pm, ugf, t0, path = worst
    print(f"stab: worst {loop} phase margin in {path}", file=sys.stderr)
    figures = [(f"{loop}_pm_deg", pm), (f"{loop}_ugf_mhz", ugf / 1e6),
               (f"{loop}_t0_db", 20.0 * math.log10(t0))]
    # a loop whose phase never passes 180 deg above unity has no low-side margin
    if worst_gm is not None:
        print(f"stab: least {loop} low-side gain margin in {worst_gm[1]}",
              file=sys.stderr)
        figures.append((f"{loop}_gm_low_db", worst_gm[0]))
    return figures


def main(argv=None):
    def go():
        p = common._Parser(prog=f"{NAME}.py",
                           description=NAME)
        p.add_argument("--loop", required=True,
                       help="loop name (x, oc): prefix of the figures")
        p.add_argument("--rhp-poles", type=int, default=0, metavar="P",
                       help="right-half-plane poles of T (default 0)")
        p.add_argument("files", nargs="*", metavar="FILE",
                       help="probe tables (default $SIGNOFF_DIR/stab_NAME_*.dat)")
        args = p.parse_args(argv)
        if not _LOOP_NAME.match(args.loop):
            raise MeasureError(f"--loop {args.loop!r} is not a name "
                               "(lower-case letters, digits, _)")
        if args.rhp_poles < 0:
            raise MeasureError(f"--rhp-poles {args.rhp_poles} is negative")
        return measure(args.loop, file_list(args.loop, args.files),
                       args.rhp_poles)
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
