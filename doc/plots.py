"""plots: the datasheet's curves, generated from the bench runs of `make datasheet`.

Usage: python3 doc/plots.py [--runs DIR] [--out DIR] [--t0 T0] [--samples N]

Every PNG that this script writes into --out (default doc) is generated: it is
drawn from the wrdata tables that `signoff sim ... --out DIR/RUN` leaves in
DIR/RUN/spec/BENCH/POINT/ (--runs, default build/datasheet), never edited by
hand.  The runs, one folder each:

    transfer-tt, transfer-ss, transfer-ff   transfer.dat at each corner
    ac-tt      ac_0.dat at tt, one point a pad capacitance (tt_cpad_C)
    stab-tt    stab_x_2.dat (pad fed through 10 kOhm, zero input), each cpad
    wake-tt    wake.dat at tt, power-down released at --t0 (default 1 us)
    offset-tt  offset.dat of each mismatch sample (tt_sample_K), --samples of
               them (default 30)
    noise-tt, noise-ss, noise-ff            noise.dat at each corner

Each table passes the checks of its bench's measurement script first (a dead,
halved or sign-flipped channel, a missing or garbled table fail the whole
run), and no PNG is written unless every table has been read.  The figures
that the plots show are printed as `name = number`:

    inl_pct_C          INL at corner C, % of 40 uA
    bw_mhz_P           -3 dB bandwidth at tt with P pF on the pad, zero input
    x_pm_deg_P         X-loop phase margin at tt with P pF, the plotted variant
    t_wake_us, t_ready_us     wake-up at tt
    offset_mean_na, offset_sigma_na, offset_low_na, offset_high_na
                       Z offset over the samples: mean, sample standard
                       deviation, mean -/+ 3 sigma
    in_spot_pa_C, in_rms_na_C noise of I(Z) at corner C (noise.py's figures)
"""

import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))

import numpy as np  # noqa: E402

import ac  # noqa: E402
import common  # noqa: E402
import noise  # noqa: E402
import offset  # noqa: E402
import stab  # noqa: E402
import transfer  # noqa: E402
import wake  # noqa: E402
from common import MeasureError  # noqa: E402

NAME = "plots"
CORNERS = ("tt", "ss", "ff")
CPADS = (0.0, 2e-12, 1e-11)
LIMITS = os.path.join(ROOT, "signoff", "pin_conveyor.limits.toml")
COLOURS = {"tt": "#1f4e9c", "ss": "#c0392b", "ff": "#27864a",
           0.0: "#1f4e9c", 2e-12: "#c0392b", 1e-11: "#27864a"}
FULL_SCALE = 40e-6
OFFSET_LIMIT = 400.0
NOISE_BAND = (1e3, 1e6)
NOISE_SPOT = 1e4


def corner_values(path=LIMITS):
    """vdd and temp of each corner, from the locked limits."""
    try:
        with open(path, "rb") as fh:
            table = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read the corners: {exc}") from None
    found = {c["name"]: (float(c["vdd"]), float(c["temp"]))
             for c in table.get("corner", [])}
    missing = [c for c in CORNERS if c not in found]
    if missing:
        raise MeasureError(f"{path}: no corner {', '.join(missing)}")
    return found


def point_dir(runs, run, bench, point):
    path = os.path.join(runs, run, "spec", bench, point)
    if not os.path.isdir(path):
        raise MeasureError(f"{path}: no such run folder (make datasheet runs it)")
    return path


def cpad_dirs(runs, run, bench):
    """{cpad: folder} of the points tt_cpad_C of one run; exactly CPADS."""
    pattern = os.path.join(runs, run, "spec", bench, "tt_cpad_*")
    found = {}
    for path in glob.glob(pattern):
        text = os.path.basename(path)[len("tt_cpad_"):]
        # points of the crossing rows (tt_cpad_C_temp_T...) are not the corner's own
        if re.match(r"^[^_]+_(temp|vdd)_", text):
            continue
        try:
            found[float(text)] = path
        except ValueError:
            raise MeasureError(f"{path}: pad capacitance {text!r} is not a "
                               "number") from None
    want = set(CPADS)
    if set(found) != want:
        raise MeasureError(f"{os.path.dirname(pattern)}: pad capacitances "
                           f"{sorted(found)} where {sorted(want)} are needed")
    return found


def inl_curve(ipad, iz):
    """I(Z) less its end-point line, in % of the 40 uA span."""
    line = iz[0] + (iz[-1] - iz[0]) * (ipad - ipad[0]) / (ipad[-1] - ipad[0])
    return (iz - line) / FULL_SCALE * 100.0


def load_transfer(runs):
    out = {}
    for c in CORNERS:
        path = os.path.join(point_dir(runs, f"transfer-{c}", "transfer", c),
                            "transfer.dat")
        figures = dict(transfer.measure(path))
        tab = common.read_table(path, transfer.COLUMNS)
        out[c] = (tab["ipad"], tab["iz"], inl_curve(tab["ipad"], tab["iz"]),
                  figures["inl_pct"])
    return out


def load_ac(runs):
    out = {}
    for cpad, folder in cpad_dirs(runs, "ac-tt", "ac").items():
        path = os.path.join(folder, "ac_0.dat")
        bw, _, h1k = ac.measure_file(path)
        tab = common.read_table(path, ac.COLUMNS, min_points=ac.MIN_POINTS)
        h = tab.complex("iz") / tab.complex("ipad")
        out[cpad] = (tab.scale, 20 * np.log10(np.abs(h) / h1k), bw)
    return out


def lowest_margin(crossings):
    """(pm, ugf) of the crossing with the least phase margin."""
    return min(crossings, key=lambda c: c[0])


def load_stab(runs):
    out = {}
    for cpad, folder in cpad_dirs(runs, "stab-tt", "stab").items():
        path = os.path.join(folder, "stab_x_2.dat")
        crossings, _ = stab.measure_file(path, rhp_poles=2)
        pm, ugf = lowest_margin(crossings)
        tab = common.read_table(path, stab.COLUMNS, min_points=stab.MIN_POINTS)
        t = stab.loop_gain(*(tab.complex(p) for p in stab.PARTS))
        phase = np.degrees(np.unwrap(np.angle(t)))
        out[cpad] = (tab.scale, 20 * np.log10(np.abs(t)), phase, pm, ugf)
    return out


def load_wake(runs, t0, vdd):
    path = os.path.join(point_dir(runs, "wake-tt", "wake", "tt"), "wake.dat")
    figures = dict(wake.measure(path, t0, 20e-6, vdd))
    tab = common.read_table(path, wake.COLUMNS)
    return ((tab.scale - t0) * 1e6, tab["iz"] * 1e6, tab["ipad"] * 1e6,
            tab["ready"], figures["t_wake_us"], figures["t_ready_us"])


def offset_statistics(values):
    values = np.asarray(values, dtype=float)
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def load_offset(runs, samples):
    base = os.path.join(runs, "offset-tt", "spec", "offset")
    folders = {}
    for path in glob.glob(os.path.join(base, "tt_sample_*")):
        text = os.path.basename(path)[len("tt_sample_"):]
        if not re.fullmatch(r"\d+", text):
            raise MeasureError(f"{path}: sample {text!r} is not a number")
        folders[int(text)] = path
    if sorted(folders) != list(range(1, samples + 1)):
        raise MeasureError(f"{base}: samples {sorted(folders)} where 1 to "
                           f"{samples} are needed")
    values = []
    for k in sorted(folders):
        values.append(dict(offset.measure(os.path.join(folders[k],
                                                       "offset.dat")))["iz_na"])
    return values


def load_noise(runs, corners):
    out = {}
    for c in CORNERS:
        path = os.path.join(point_dir(runs, f"noise-{c}", "noise", c), "noise.dat")
        figures = dict(noise.measure(path, corners[c][1], NOISE_BAND, NOISE_SPOT))
        tab = common.read_table(path, noise.COLUMNS)
        density = tab["vn"] / np.abs(tab.complex("zt"))
        out[c] = (tab.scale, density * 1e12, figures["in_spot_pa"],
                  figures["in_rms_na"])
    return out


def cpad_label(cpad):
    return f"{cpad * 1e12:g} pF"


def draw(data, out_dir, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "lines.linewidth": 1.2})
    written = []

    def save(fig, name):
        tmp = os.path.join(out_dir, f".{name}.tmp.png")
        fig.savefig(tmp, dpi=100, metadata={"Software": None})
        plt.close(fig)
        written.append((tmp, os.path.join(out_dir, name)))

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for c, (ipad, iz, inl, _) in data["transfer"].items():
        label = f"{c} ({corners[c][0]:g} V, {corners[c][1]:g} °C)"
        top.plot(ipad * 1e6, iz * 1e6, color=COLOURS[c], label=label)
        bottom.plot(ipad * 1e6, inl, color=COLOURS[c], marker=".", markersize=3)
    top.set_ylabel("I(Z) (µA)")
    top.legend(loc="upper right")
    top.set_title("DC transfer, extracted core")
    bottom.set_ylabel("INL (% of 40 µA)")
    bottom.set_xlabel("I(PAD) (µA)")
    fig.tight_layout()
    save(fig, "transfer.png")

    fig, axis = plt.subplots(figsize=(6.0, 3.4))
    for cpad, (f, db, bw) in sorted(data["ac"].items()):
        axis.semilogx(f, db, color=COLOURS[cpad],
                      label=f"{cpad_label(cpad)}: {bw / 1e6:.2f} MHz")
    axis.axhline(-3, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_ylim(-20, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|I(Z)/I(PAD)| (dB, to 1 kHz)")
    axis.set_title("Current transfer at tt, zero input, pad capacitance as given")
    axis.legend(loc="lower left")
    fig.tight_layout()
    save(fig, "ac.png")

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for cpad, (f, db, phase, pm, ugf) in sorted(data["stab"].items()):
        top.semilogx(f, db, color=COLOURS[cpad], label=cpad_label(cpad))
        bottom.semilogx(f, phase, color=COLOURS[cpad],
                        label=f"{cpad_label(cpad)}: {pm:.1f}° at {ugf / 1e6:.2f} MHz")
    top.axhline(0, color="0.5", linewidth=0.8)
    bottom.axhline(180, color="0.5", linestyle="--", linewidth=0.8)
    bottom.text(1.5, 150, "margin read to 180° (T has two right-half-plane poles)",
                fontsize=7)
    top.set_ylabel("|T| (dB)")
    top.set_title("X loop gain at tt, pad fed through 10 kΩ, zero input")
    top.legend(loc="lower left")
    bottom.set_ylabel("phase of T (°)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.legend(loc="lower left")
    fig.tight_layout()
    save(fig, "stab.png")

    t, iz, ipad, ready, t_wake, t_ready = data["wake"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, -iz, color=COLOURS["tt"], label="−I(Z)")
    top.plot(t, ipad, color=COLOURS["ss"], linewidth=0.8, label="I(PAD)")
    top.axvline(t_wake, color="0.3", linestyle="--", linewidth=0.8)
    top.text(t_wake, 2, f" Z within 0.5%: {t_wake:.2f} µs", fontsize=7)
    top.set_ylabel("current (µA)")
    top.set_title("Wake-up at tt, I(PAD) = +20 µA held, PD falls at 0")
    top.legend(loc="center right")
    bottom.plot(t, ready, color="0.2")
    bottom.axvline(t_ready, color="0.3", linestyle="--", linewidth=0.8)
    bottom.text(t_ready, 0.4, f" READY: {t_ready:.2f} µs", fontsize=7)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time from PD falling (µs)")
    fig.tight_layout()
    save(fig, "wake.png")

    values = data["offset"]
    mean, sigma, low, high = offset_statistics(values)
    fig, axis = plt.subplots(figsize=(6.0, 3.2))
    axis.hist(values, bins=12, color="#8fb3e0", edgecolor="#1f4e9c",
              label=f"mean {mean:.1f} nA, σ {sigma:.1f} nA")
    axis.axvline(low, color="#1f4e9c", linestyle="--", linewidth=0.9,
                 label=f"mean ∓ 3σ: {low:.1f}, {high:.1f} nA")
    axis.axvline(high, color="#1f4e9c", linestyle="--", linewidth=0.9)
    axis.axvline(-OFFSET_LIMIT, color="#c0392b", linewidth=1.2,
                 label=f"limit ±{OFFSET_LIMIT:g} nA")
    axis.axvline(OFFSET_LIMIT, color="#c0392b", linewidth=1.2)
    axis.set_xlim(-1.25 * OFFSET_LIMIT, 1.25 * OFFSET_LIMIT)
    axis.set_xlabel("I(Z) + I(PAD) at zero input (nA)")
    axis.set_ylabel("samples")
    axis.set_title(f"Z offset under mismatch, {len(values)} samples at tt")
    axis.legend(loc="upper left")
    fig.tight_layout()
    save(fig, "offset.png")

    fig, axis = plt.subplots(figsize=(6.0, 3.4))
    for c, (f, density, spot, rms) in data["noise"].items():
        axis.loglog(f, density, color=COLOURS[c],
                    label=f"{c}: {spot:.2f} pA/√Hz at 10 kHz, {rms:.2f} nA rms")
    axis.axvspan(*NOISE_BAND, color="0.92", zorder=0)
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks([5, 10, 20, 50])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("I(Z) noise (pA/√Hz)")
    axis.set_title("I(Z) noise at zero input, estimate from .noise (shaded: 1 kHz to 1 MHz)")
    axis.legend(loc="upper right")
    fig.tight_layout()
    save(fig, "noise.png")

    for tmp, final in written:
        os.replace(tmp, final)
    return [final for _, final in written]


def figures(data):
    rows = []
    for c, (_, _, _, inl) in data["transfer"].items():
        rows.append((f"inl_pct_{c}", inl))
    for cpad, (_, _, bw) in sorted(data["ac"].items()):
        rows.append((f"bw_mhz_{cpad * 1e12:g}", bw / 1e6))
    for cpad, (_, _, _, pm, _) in sorted(data["stab"].items()):
        rows.append((f"x_pm_deg_{cpad * 1e12:g}", pm))
    rows += [("t_wake_us", data["wake"][4]), ("t_ready_us", data["wake"][5])]
    for name, value in zip(("mean", "sigma", "low", "high"),
                           offset_statistics(data["offset"])):
        rows.append((f"offset_{name}_na", value))
    for c, (_, _, spot, rms) in data["noise"].items():
        rows += [(f"in_spot_pa_{c}", spot), (f"in_rms_na_{c}", rms)]
    return rows


def main(argv=None):
    def go():
        p = common._Parser(prog=f"{NAME}.py",
                           description=__doc__.strip().splitlines()[0])
        p.add_argument("--runs", default=os.path.join(ROOT, "build", "datasheet"))
        p.add_argument("--out", default=os.path.join(ROOT, "doc"))
        p.add_argument("--t0", type=float, default=1e-6,
                       help="power-down release in the wake run, s")
        p.add_argument("--samples", type=int, default=30,
                       help="mismatch samples of the offset run")
        p.add_argument("--limits", default=LIMITS,
                       help="the locked limits, for the corners' vdd and temp")
        args = p.parse_args(argv)
        if args.samples < 2:
            raise MeasureError(f"--samples {args.samples}: at least 2 are needed")
        if not os.path.isdir(args.out):
            raise MeasureError(f"{args.out}: no such folder")
        corners = corner_values(args.limits)
        data = {
            "transfer": load_transfer(args.runs),
            "ac": load_ac(args.runs),
            "stab": load_stab(args.runs),
            "wake": load_wake(args.runs, args.t0, corners["tt"][0]),
            "offset": load_offset(args.runs, args.samples),
            "noise": load_noise(args.runs, corners),
        }
        rows = figures(data)
        try:
            draw(data, args.out, corners)
        finally:
            for tmp in glob.glob(os.path.join(args.out, ".*.tmp.png")):
                os.remove(tmp)
        return rows
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
