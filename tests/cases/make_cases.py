"""Writes the synthetic test records of the measurement scripts' tests.

Usage: python3 tests/cases/make_cases.py      (writes beside this file)

Each record is a wrdata table as the benches write it (a header line of column
names, then one row of numbers a point), built from piecewise-linear or
closed-form waveforms whose figures are known exactly; the expected figures
are stated beside each case here and checked in tests/test_*.py.  The stab_*
tables are not made here: ngspice makes them from tests/cases/stab_*.cir.
"""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = HERE              # where write() puts the records (tests point it elsewhere)
US = 1e-6
UA = 1e-6


def write(name, columns):
    """Write columns (name -> array, the first being the scale) as wrdata."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    with open(os.path.join(OUT, name), "w", encoding="ascii") as fh:
        fh.write(" ".join(names) + "\n")
        for row in data:
            fh.write(" ".join(f"{v: .7e}" for v in row) + "\n")


def grid(t_end, step, breaks):
    """A time grid of `step` with every breakpoint added, so that linear
    interpolation of a piecewise-linear waveform is exact."""
    t = np.concatenate([np.arange(0.0, t_end + step / 2, step), breaks])
    return np.unique(np.round(t, 15))


def pwl(t, points):
    xs, ys = zip(*points)
    return np.interp(t, xs, ys)


# startup
# VDD 0 V at 1 us to 1.8 V at 11 us: it reaches 1.62 V at 10 us (ramp event).
# ENA is low until 10.1 us, rises (2 ns edges, swinging to 1.8 V), falls at 20 us
# and rises again at 25 us; end 30 us.  ib is 0 until ENA crosses half (1 ns into
# its edge), then rises linearly to I_RUN in RAMP_RISE; it drops to 0 with the ENA
# fall and rises again linearly from the ENA rise in PD_RISE.  So the 95% points
# are t_ramp = 0.101 us + 0.95 * RAMP_RISE (from the ramp event) and
# t_pd = 0.95 * PD_RISE exactly.  With ena_with_vdd, ENA tracks VDD through the
# ramp instead (ib as before).

def startup_record(name, ramp_rise, pd_rise, i_ramp=10 * UA, i_pd=10 * UA,
                   ena_rises=True, ripple=0.0, ena_with_vdd=False):
    e = 2e-9
    on = 10.1 * US
    ena_pts = [(0, 0), (1 * US, 0), (11 * US, 1.8)] if ena_with_vdd else \
        [(0, 0), (on, 0), (on + e, 1.8)]
    ena_pts += [(20 * US, 1.8), (20 * US + e, 0)]
    ena_pts += [(25 * US, 0), (25 * US + e, 1.8), (30 * US, 1.8)] if ena_rises \
        else [(30 * US, 0)]
    ib_pts = [(0, 0), (on + e / 2, 0), (on + e / 2 + ramp_rise, i_ramp),
              (20 * US, i_ramp), (20 * US + e, 0), (25 * US + e / 2, 0),
              (25 * US + e / 2 + pd_rise, i_pd), (30 * US, i_pd)]
    if not ena_rises:
        ib_pts = ib_pts[:5] + [(30 * US, 0)]
    breaks = [p[0] for p in ena_pts + ib_pts]
    t = grid(30 * US, 100e-9, breaks)
    vdd = pwl(t, [(0, 0), (1 * US, 0), (11 * US, 1.8), (30 * US, 1.8)])
    ib = pwl(t, ib_pts)
    if ripple:
        ib = ib * (1 + ripple * np.sin(2 * math.pi * t / 0.3e-6))
    write(name, {"time": t, "ib": ib, "ena": pwl(t, ena_pts), "vdd": vdd})


def startup_cases():
    # ramp slower: t_start = t_ramp = 0.101 + 0.95 us, t_pd = 0.475 us
    startup_record("startup_ramp_slow.dat", 1.0 * US, 0.5 * US)
    # release slower: t_start = t_pd = 1.14 us, t_ramp = 0.101 + 0.38 us
    startup_record("startup_pd_slow.dat", 0.4 * US, 1.2 * US)
    # a bias stuck at zero
    startup_record("startup_stuck.dat", 1.0 * US, 0.5 * US, i_ramp=0.0,
                   i_pd=0.0)
    # running currents 10 and 9 uA: 10% apart
    startup_record("startup_mismatch.dat", 1.0 * US, 0.5 * US, i_pd=9 * UA)
    # 3% ripple: unsettled
    startup_record("startup_ripple.dat", 1.0 * US, 0.5 * US, ripple=0.03)
    # ENA never rises again
    startup_record("startup_no_release.dat", 1.0 * US, 0.5 * US,
                   ena_rises=False)
    # ENA raised with VDD, which the macro never does
    startup_record("startup_ena_with_vdd.dat", 1.0 * US, 0.5 * US,
                   ena_with_vdd=True)


# wake
# PD released at T0 = 2 us; record 0 to 12 us; I(PAD) held at +20 uA from the
# mux closing at T0 + 0.3 us.  I(Z) leaves 0 at T0 + 0.5 us, overshoots to
# -1.03 * 20 uA at T0 + 1 us, comes back to -0.99 * 20 uA at T0 + 1.6 us and
# then linearly to -20 uA at T0 + 2.6 us: it last leaves the 0.5% band at
# t_wake = 2.1 us (it first enters it near 0.98 us).  READY rises at
# T0 + ready_at through a 2 ns edge: t_ready = ready_at + 1 ns.

WAKE_T0 = 2 * US
WAKE_I = 20 * UA


def wake_record(name, gain=-1.0, ready_at=3.0 * US, ready_high_at_t0=False,
                tail_ramp=0.0, i=WAKE_I):
    t0 = WAKE_T0
    iz_pts = [(0, 0), (t0 + 0.5 * US, 0), (t0 + 1.0 * US, 1.03 * i * gain),
              (t0 + 1.6 * US, 0.99 * i * gain), (t0 + 2.6 * US, i * gain),
              (9.6 * US, i * gain * (1 - tail_ramp)),
              (12 * US, i * gain * (1 + tail_ramp))]
    ipad_pts = [(0, 0), (t0 + 0.3 * US, 0), (t0 + 0.302 * US, i), (12 * US, i)]
    if ready_at is None:
        ready_pts = [(0, 0), (12 * US, 0)]
    else:
        ready_pts = [(0, 0), (t0 + ready_at, 0), (t0 + ready_at + 2e-9, 1.8),
                     (12 * US, 1.8)]
    if ready_high_at_t0:
        ready_pts = [(0, 1.8), (12 * US, 1.8)]
    breaks = [p[0] for p in iz_pts + ipad_pts + ready_pts]
    t = grid(12 * US, 50e-9, breaks)
    write(name, {"time": t, "iz": pwl(t, iz_pts), "ipad": pwl(t, ipad_pts),
                 "ready": pwl(t, ready_pts)})


def wake_cases():
    wake_record("wake_good.dat")                      # t_wake 2.1, t_ready 3.001
    wake_record("wake_zero_gain.dat", gain=0.0)       # dead channel
    wake_record("wake_ccii_plus.dat", gain=+1.0)      # I(Z) = +I(PAD)
    wake_record("wake_half_gain.dat", gain=-0.5)      # halved channel
    wake_record("wake_ready_early.dat", ready_at=1.5 * US)   # before Z valid
    wake_record("wake_no_ready.dat", ready_at=None)
    wake_record("wake_ready_stuck.dat", ready_high_at_t0=True)
    # -0.4% to +0.4% over the last fifth (9.6 to 12 us): mean still -20 uA
    wake_record("wake_drifting.dat", tail_ramp=0.004)
    # held at -20 uA: the same figures
    wake_record("wake_neg.dat", i=-WAKE_I)
    # both ends of the clock's tolerance: at the fast end READY comes at 2.5 us
    # (t_ready 2.501), still after Z (2.1); then a pair whose fast end is early
    wake_record("wake_ends.dat")
    wake_record("wake_ends_fast.dat", ready_at=2.5 * US)
    wake_record("wake_late.dat")
    wake_record("wake_late_fast.dat", ready_at=1.8 * US)


# main
# READY rises at 5 us (2 ns edge: t_ready = 5.001 us).  I(PAD) steps -20, -10,
# 0, +10, +20 uA at 10, 14, 18, 22, 26 us (100 ns edges), end 30 us; the tests'
# windows are the last 2 us of each step.  I(Z) = gain * I(PAD) + err[k] in
# step k, so err_pct = max |err| / 40 uA * 100 for gain -1.  The pad's switch
# enable rises at 4 us (2 ns edge: through half at 4.001 us) with a triangular
# I(PAD) spike of -12 uA peaking 50 ns later, so connect_ua = 12.
# With a SEL change at 14.5 us: READY falls at 14.6 us and returns at 15.8 us
# (t_sel_ready_us = 1.301), the enable falls at 14.7 us and rises again at
# 14.9 us with its own spike added to the -10 uA step.

MAIN_STEPS = [-20 * UA, -10 * UA, 0.0, 10 * UA, 20 * UA]
MAIN_WINDOWS = ",".join(f"{(12 + 4 * k) * 1e-6:g}:{(14 + 4 * k) * 1e-6:g}:{i:g}"
                        for k, i in enumerate(MAIN_STEPS))
MAIN_SEL = 14.5 * US


def spike(t, at, peak):
    return pwl(t, [(0, 0), (at, 0), (at + 50e-9, peak), (at + 100e-9, 0),
                   (30 * US, 0)])


def main_record(name, errs_ua, gain=-1.0, ready_at=5 * US, ready_glitch=None,
                ipad_scale=1.0, ripple=None, connects=((4 * US, -12 * UA),),
                ready_fall=14.6 * US, ready_back=15.8 * US, enf_back=True):
    e = 100e-9
    ipad_pts, iz_pts = [(0, 0)], [(0, 0)]
    for k, (i, err) in enumerate(zip(MAIN_STEPS, errs_ua)):
        t1 = (10 + 4 * k) * US
        ipad_pts += [(t1, ipad_pts[-1][1]), (t1 + e, i * ipad_scale)]
        iz_pts += [(t1, iz_pts[-1][1]), (t1 + e, gain * i * ipad_scale + err * UA)]
    ipad_pts.append((30 * US, ipad_pts[-1][1]))
    iz_pts.append((30 * US, iz_pts[-1][1]))
    ready_pts = [(0, 0), (30 * US, 0)] if ready_at is None else \
        [(0, 0), (ready_at, 0), (ready_at + 2e-9, 1.8), (30 * US, 1.8)]
    if ready_glitch is not None:
        ready_pts = ready_pts[:3] + [(ready_glitch, 1.8), (ready_glitch + 2e-9, 0),
                                     (ready_glitch + 52e-9, 0),
                                     (ready_glitch + 54e-9, 1.8), (30 * US, 1.8)]
    enf_pts = [(0, 0), (30 * US, 0)]
    if connects:
        enf_pts = [(0, 0), (connects[0][0], 0), (connects[0][0] + 2e-9, 1.8),
                   (30 * US, 1.8)]
    if len(connects) > 1:
        # a SEL change: READY and the enable drop, the new pad's enable rises
        at = connects[1][0]
        ready_pts = ready_pts[:3] + [(ready_fall, 1.8), (ready_fall + 2e-9, 0)]
        if ready_back is not None:
            ready_pts += [(ready_back, 0), (ready_back + 2e-9, 1.8)]
        ready_pts.append((30 * US, ready_pts[-1][1]))
        enf_pts = enf_pts[:3] + [(at - 200e-9, 1.8), (at - 198e-9, 0)]
        if enf_back:
            enf_pts += [(at, 0), (at + 2e-9, 1.8)]
        enf_pts.append((30 * US, enf_pts[-1][1]))
    bumps = [(at, at + 50e-9, at + 100e-9) for at, _ in connects]
    breaks = [p[0] for p in ipad_pts + iz_pts + ready_pts + enf_pts] + \
        [x for b in bumps for x in b]
    t = grid(30 * US, 100e-9, breaks)
    iz = pwl(t, iz_pts)
    if ripple is not None:
        # a ringing I(Z): amp * sin(2 pi t / period) over t1..t2, sampled at its peaks
        t1, t2, amp, period = ripple
        on = (t >= t1) & (t <= t2)
        iz = iz + np.where(on, amp * np.sin(2 * np.pi * (t - t1) / period), 0.0)
    ipad = pwl(t, ipad_pts)
    for at, peak in connects:
        ipad = ipad + spike(t, at, peak)
    write(name, {"time": t, "iz": iz, "ipad": ipad, "ready": pwl(t, ready_pts),
                 "enf": pwl(t, enf_pts)})


def main_cases():
    # largest error first (0.3 uA: 0.75%), then largest last (-0.36 uA: 0.9%)
    main_record("main_first_worst.dat", [0.3, 0.1, 0.05, 0.2, 0.1])
    main_record("main_last_worst.dat", [0.1, 0.2, 0.05, 0.1, -0.36])
    main_record("main_zero_gain.dat", [0] * 5, gain=0.0)
    main_record("main_ccii_plus.dat", [0] * 5, gain=+1.0)
    main_record("main_half_gain.dat", [0] * 5, gain=-0.5)
    main_record("main_no_ready.dat", [0] * 5, ready_at=None)
    main_record("main_ready_glitch.dat", [0] * 5, ready_glitch=25 * US)
    # the source falls 5% short of every set value
    main_record("main_ipad_short.dat", [0] * 5, ipad_scale=0.95)
    # no static error, but I(Z) rings +-1 uA (period 400 ns) through the +10 uA step:
    # its window mean is ~0, its largest settled |I(Z) + I(PAD)| 1 uA = 2.5%
    main_record("main_ringing.dat", [0] * 5, ripple=(22 * US, 26 * US, 1 * UA, 400e-9))
    # the switch never closes
    main_record("main_no_connect.dat", [0] * 5, connects=())
    # SEL change: the second connect's spike the larger (-10 - 25 uA: 35 uA), then
    # the first (-40 uA against -10 - 5 uA: 40 uA)
    main_record("main_reselect.dat", [0] * 5,
                connects=((4 * US, -12 * UA), (14.9 * US, -25 * UA)))
    main_record("main_reselect_first.dat", [0] * 5,
                connects=((4 * US, -40 * UA), (14.9 * US, -5 * UA)))
    # READY does not return after the SEL change
    main_record("main_no_return.dat", [0] * 5,
                connects=((4 * US, -12 * UA), (14.9 * US, -25 * UA)), ready_back=None)


# ac
# 100 Hz to 1 GHz, 40 points a decade.  I(PAD) = 1 uA / (1 + j f / 16 MHz)
# (the source's 10 kOhm into 10 pF), I(Z) = h * I(PAD) with
#   one pole:  h = g / (1 + j f/fp)              bw = fp * sqrt(10^0.3 - 1)
#   two poles: h = g / (1 + j f/(Q f0) - (f/f0)^2), Q = 1:
#              bw = f0 * sqrt((1 + sqrt(5)) / 2) = 1.27202 f0,
#              peak = 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 1.2494 dB.

AC_ONE_POLE_BW = math.sqrt(10 ** 0.3 - 1)     # 0.997629 of fp


def ac_record(name, gain, fp=None, f0=None, q=None, f_lo=100.0, phase_deg=0.0):
    f = 10 ** (np.arange(round(math.log10(f_lo) * 40), 9 * 40 + 1) / 40.0)
    ipad = 1e-6 / (1 + 1j * f / 16e6)
    if fp is not None:
        h = gain / (1 + 1j * f / fp)
    else:
        h = gain / (1 + 1j * f / (q * f0) - (f / f0) ** 2)
    h = h * np.exp(1j * math.radians(phase_deg))
    iz = h * ipad
    write(name, {"frequency": f, "iz_re": iz.real, "iz_im": iz.imag,
                 "ipad_re": ipad.real, "ipad_im": ipad.imag})


def ac_cases():
    # a passing set: bw 8 * 0.99763, 12.7202 and 6 * 0.99763 MHz; h1k 0.98,
    # 1.0, 1.03; peak 0, 1.2494, 0 dB.  Lowest bw: ac_set_p20 (h1k 1.03);
    # highest peak: ac_set_0.
    ac_record("ac_set_m20.dat", -0.98, fp=8e6)
    ac_record("ac_set_0.dat", -1.0, f0=10e6, q=1.0)
    ac_record("ac_set_p20.dat", -1.03, fp=6e6)
    ac_record("ac_zero_gain.dat", 0.0, fp=8e6)
    ac_record("ac_ccii_plus.dat", +1.0, fp=8e6)
    ac_record("ac_half_gain.dat", -0.5, fp=8e6)
    ac_record("ac_phase_off.dat", -1.0, fp=8e6, phase_deg=15.0)
    ac_record("ac_no_1k.dat", -1.0, fp=8e6, f_lo=2e3)
    ac_record("ac_no_fall.dat", -1.0, fp=10e9)


# transfer
# iset -20 to +20 uA in 1 uA steps, I(PAD) = iset * ipad_scale,
# I(Z) = gain * I(PAD) + spikes (two interior points off the line), V(Y) 0.9 V,
# V(X) - V(Y) = vxy0 + vxy1 * iset / 20 uA, V(PAD) - V(Y) = rpad * I(PAD),
# V(Z) = 0.9 V - 15 kOhm * I(Z).  The end points carry no spike, so the
# end-point line is gain * I(PAD) and inl_pct = max |spike| / 40 uA * 100.

def transfer_record(name, gain=-1.003, spikes=((-13, 0.12), (7, -0.08)),
                    vxy=(-0.1e-3, 0.6e-3), rpad=500.0, ipad_scale=1.0, span=20):
    iset = np.arange(-span, span + 1) * UA
    ipad = iset * ipad_scale
    iz = gain * ipad
    for at, d in spikes:
        iz[np.argmin(np.abs(iset - at * UA))] += d * UA
    vy = np.full_like(iset, 0.9)
    write(name, {"v-sweep": iset * 1e4, "iset": iset, "ipad": ipad, "iz": iz,
                 "vx": vy + vxy[0] + vxy[1] * iset / (20 * UA),
                 "vy": vy, "vpad": vy + rpad * ipad, "vz": 0.9 - 15e3 * iz})


def transfer_cases():
    # A: inl 0.3% (spike at -13 uA), vxy 0.7 mV (at -20 uA), vpad 10 mV
    transfer_record("transfer_a.dat")
    # B: inl 0.35% (spike at +7 uA), vxy 0.9 mV (at +20 uA), vpad 6 mV
    transfer_record("transfer_b.dat", spikes=((-13, 0.06), (7, -0.14)),
                    vxy=(0.1e-3, 0.8e-3), rpad=300.0)
    transfer_record("transfer_zero_gain.dat", gain=0.0, spikes=())
    transfer_record("transfer_ccii_plus.dat", gain=+1.0, spikes=())
    transfer_record("transfer_half_gain.dat", gain=-0.5, spikes=())
    transfer_record("transfer_ipad_short.dat", ipad_scale=0.95)
    transfer_record("transfer_narrow.dat", spikes=(), span=15)   # +-15 uA


# offset
# Three points, iset 0, +20, -20 uA; I(PAD) = iset; I(Z) = gain * I(PAD) + off.

def offset_record(name, off_na, gain=-1.0, order=(0, 20, -20), ipad_scale=1.0):
    iset = np.array(order, dtype=float) * UA
    ipad = iset * ipad_scale
    iz = gain * ipad + off_na * 1e-9
    write(name, {"i-sweep": iset, "iset": iset, "ipad": ipad, "iz": iz})


def offset_cases():
    offset_record("offset_pos.dat", 37.0)      # iz_na = +37
    offset_record("offset_neg.dat", -52.0)     # iz_na = -52
    offset_record("offset_zero_gain.dat", 0.0, gain=0.0)
    offset_record("offset_ccii_plus.dat", 0.0, gain=+1.0)
    offset_record("offset_half_gain.dat", 0.0, gain=-0.5)
    offset_record("offset_order.dat", 0.0, order=(0, -20, 20))
    offset_record("offset_four.dat", 0.0, order=(0, 20, -20, 10))
    offset_record("offset_ipad_short.dat", 0.0, ipad_scale=0.95)


# ---- stab: synthetic probe tables of a loop gain with right-half-plane poles ----
# T(s) = K (1 + s/wz)^2 / ((1 - s/wp)^2 (1 + s/w3)^2), two right-half-plane poles; written
# as probe readings vv = iv = 0, vi = 1, ii = -T/(1 + T), for which stab.py's
# D = 2 (iv vi - vv ii) - vv - ii = T/(1 + T) gives back T.  The closed loop's roots and
# the expected margin are computed in tests/test_stab.py from the same expression.
STAB_RHP = {
    # name: (K, fp, fz, f3); _stable: a stable closed loop; _unstable: too little
    # gain for the phase to pass 180 deg above unity (unstable)
    "nyquist_rhp_stable.dat": (300.0, 1e4, 1e5, 1e7),
    # a third of the gain: less low-side margin (about 9.5 dB less)
    "nyquist_rhp_stable_low.dat": (100.0, 1e4, 1e5, 1e7),
    "nyquist_rhp_unstable.dat": (3.0, 1e4, 1e5, 1e7),
}


def rhp_loop_gain(f, k, fp, fz, f3):
    s = 2j * np.pi * f
    return k * (1 + s / (2 * np.pi * fz)) ** 2 / (
        (1 - s / (2 * np.pi * fp)) ** 2 * (1 + s / (2 * np.pi * f3)) ** 2)


def stab_rhp_cases():
    f = np.logspace(0, 10, 401)
    for name, par in STAB_RHP.items():
        t = rhp_loop_gain(f, *par)
        ii = -t / (1 + t)
        zero = np.zeros_like(f)
        write(name, {"frequency": f, "vv_re": zero, "vv_im": zero, "iv_re": zero,
                     "iv_im": zero, "vi_re": zero + 1.0, "vi_im": zero,
                     "ii_re": ii.real, "ii_im": ii.imag})


# step: I(PAD) from -20 to +20 uA at 2 us and back at 4 us (2 ns edges), I(Z) a
# first-order response of time constant tau from each edge, so that it stays out of
# 0.5% of the step for exactly tau * ln(200) (0.5298 us at 0.1 us, 0.7948 us at 0.15 us)
def step_record(name, tau_up=0.1 * US, tau_down=0.15 * US, gain=-1.0):
    t = grid(6 * US, 5e-9, [2 * US, 2.002 * US, 4 * US, 4.002 * US])
    ipad = pwl(t, [(0, -20 * UA), (2 * US, -20 * UA), (2.002 * US, 20 * UA),
                   (4 * US, 20 * UA), (4.002 * US, -20 * UA), (6 * US, -20 * UA)])
    iz = np.full_like(t, -gain * 20 * UA)
    up = t >= 2 * US
    iz[up] = gain * 20 * UA + (-2 * gain * 20 * UA) * np.exp(-(t[up] - 2 * US) / tau_up)
    down = t >= 4 * US
    start = iz[np.searchsorted(t, 4 * US)]
    iz[down] = -gain * 20 * UA + (start + gain * 20 * UA) * np.exp(-(t[down] - 4 * US) / tau_down)
    write(name, {"time": t, "iz": iz, "ipad": ipad})


def step_cases():
    step_record("step_good.dat")                                  # 0.5298 up, 0.7948 down
    step_record("step_slow_up.dat", tau_up=0.15 * US, tau_down=0.1 * US)
    step_record("step_ccii_plus.dat", gain=+1.0)
    step_record("step_half_gain.dat", gain=-0.5)
    step_record("step_zero_gain.dat", gain=0.0)
    step_record("step_unsettled.dat", tau_down=0.5 * US)          # 2.65 us > 1.7 us


def all_cases():
    startup_cases()
    wake_cases()
    main_cases()
    ac_cases()
    transfer_cases()
    offset_cases()
    stab_rhp_cases()
    step_cases()


if __name__ == "__main__":
    all_cases()
