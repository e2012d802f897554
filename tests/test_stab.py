"""stab.py: Tian's loop gain from the stored ngspice probe tables.

The tables were made once by the decks beside them (tests/cases/stab_*.cir,
ngspice-45); this test runs no simulator.  Each deck's loop gain is also known
in closed form, written out here from the decks' element values; its phase
margin is found on a fine grid and compared with stab.py's reading of the
table (20 or 40 points a decade).
"""

import math
import shutil

import numpy as np
import pytest

from conftest import case, drop_column, fails, garble, mutate, passes

import stab

RP = 1 / (1 / 100e3 + 1 / 30e3)      # Ro || (Rf + Rin) of the decks


def one_pole(f):
    return 10e-3 * RP / 3 / (1 + 2j * np.pi * f * RP * 10e-12)


def two_pole(f):
    s = 2j * np.pi * f
    return 1e-3 * 100e3 / (1 + s * 100e3 * 100e-12) \
        * 1e-3 * RP / 3 / (1 + s * RP * 0.5e-12)


def notch(f):
    s = 2j * np.pi * f
    z1 = 1 / (1 / 100e3 + s * 100e-12 + 1 / (10 + s * 25.330e-6 + 1 / (s * 1e-9)))
    return 1e-3 * z1 * 1e-3 * RP / 3 / (1 + s * RP * 0.5e-12)


def lead(f):
    s = 2j * np.pi * f
    z1 = 1 / (1 / 100e3 + s * 10e-12 + 1 / (10 + s * 281.44e-6 + 1 / (s * 1e-9)))
    z2 = 1 / (1 / 100e3 + 1 / 30e3 + 1 / (3e3 + 1 / (s * 50e-12)))
    return 1e-3 * z1 * 1e-3 * z2 / 3


def two_way(f):
    ro, co, rf, rin, gm, gr = 100e3, 10e-12, 20e3, 10e3, 10e-3, 0.1e-3
    yo = 1 / ro + 2j * np.pi * f * co + 1 / rf
    return (gm / (rf * yo) + gr) / (1 / rf - 1 / (rf ** 2 * yo) + 1 / rin)


def crossings(tf):
    """[(pm_deg, ugf_mhz), ...] of a closed form, 1 kHz to 10 GHz."""
    f = np.logspace(3, 10, 400001)
    t = tf(f)
    db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    ks = np.nonzero((db[:-1] >= 0) != (db[1:] >= 0))[0]
    return [(180 + ph[k], f[k] / 1e6) for k in ks]


def t0_db(tf):
    return 20 * math.log10(abs(tf(1e3)))


@pytest.mark.parametrize("name,tf", [
    ("stab_one_pole.dat", one_pole),
    ("stab_two_pole.dat", two_pole),
    ("stab_notch.dat", notch),
    ("stab_lead.dat", lead),
    ("stab_two_way.dat", two_way),
])
def test_known_loop_gain(run, name, tf):
    pm, ugf = min(crossings(tf))
    f = passes(run("stab", "--loop", "x", case(name)))
    assert list(f) == ["x_pm_deg", "x_ugf_mhz", "x_t0_db"]
    assert f["x_pm_deg"] == pytest.approx(pm, abs=0.1)
    assert f["x_ugf_mhz"] == pytest.approx(ugf, rel=2e-3)
    assert f["x_t0_db"] == pytest.approx(t0_db(tf), abs=0.01)


def test_closed_forms_are_the_decks_comments():
    # the figures written in the decks' comments
    assert min(crossings(one_pole))[0] == pytest.approx(90.745, abs=0.01)
    assert min(crossings(two_pole))[0] == pytest.approx(54.330, abs=0.01)
    assert min(crossings(two_pole))[1] == pytest.approx(9.9343, rel=1e-4)
    pms = [pm for pm, _ in crossings(notch)]
    assert pms == pytest.approx([91.29, 258.52, 52.48], abs=0.01)
    pms = [pm for pm, _ in crossings(lead)]
    assert pms == pytest.approx([42.3, 216.7, 87.0], abs=0.05)


def test_one_sided_ratios_are_not_the_loop_gain():
    # the loops are loaded both ways: Middlebrook's voltage ratio alone (-V(a)/V(b)
    # in run 1: 1012) or current ratio alone (83.4) is off the loop gain (76.92)
    with open(case("stab_one_pole.dat")) as fh:
        row = [float(x) for x in fh.read().splitlines()[1].split()]
    vv, iv = complex(row[1], row[2]), complex(row[3], row[4])
    vi, ii = complex(row[5], row[6]), complex(row[7], row[8])
    t = stab.loop_gain(vv, iv, vi, ii)
    assert abs(t) == pytest.approx(76.92, rel=1e-3)
    tv = -(vv + 1) / vv
    ti = -ii / (ii + 1)
    assert abs(tv) > 10 * abs(t) and abs(ti) > 1.05 * abs(t)


@pytest.mark.parametrize("name,tf", [("stab_notch.dat", notch),
                                     ("stab_lead.dat", lead)])
def test_every_crossing_is_found(name, tf):
    # the notch's worst crossing is its last, the lead loop's its first
    found, t0 = stab.measure_file(case(name))
    want = crossings(tf)
    assert len(found) == 3
    for (pm, ugf), (pm_w, ugf_w) in zip(found, want):
        assert pm == pytest.approx(pm_w, abs=0.2)
        assert ugf / 1e6 == pytest.approx(ugf_w, rel=3e-3)


@pytest.mark.parametrize("name", ["stab_one_pole", "stab_two_way"])
def test_probe_orientation_does_not_matter(run, name):
    a = passes(run("stab", "--loop", "x", case(f"{name}.dat")))
    b = passes(run("stab", "--loop", "x", case(f"{name}_rev.dat")))
    for k in a:
        assert b[k] == pytest.approx(a[k], rel=1e-6, abs=1e-6)


@pytest.mark.parametrize("order", [
    ["stab_one_pole.dat", "stab_two_pole.dat", "stab_two_way.dat"],
    ["stab_two_way.dat", "stab_two_pole.dat", "stab_one_pole.dat"],
    ["stab_two_pole.dat", "stab_one_pole.dat"],
])
def test_worst_over_files_in_every_order(run, order):
    res = run("stab", "--loop", "oc", *[case(n) for n in order])
    f = passes(res)
    assert f["oc_pm_deg"] == pytest.approx(54.33, abs=0.1)
    assert f["oc_ugf_mhz"] == pytest.approx(9.934, rel=2e-3)
    assert f["oc_t0_db"] == pytest.approx(57.704, abs=0.01)   # the worst file's
    assert res.err.strip() == \
        f"stab: worst oc phase margin in {case('stab_two_pole.dat')}"


def test_default_files(run, tmp_path):
    shutil.copy(case("stab_one_pole.dat"), tmp_path / "stab_x_cpad0.dat")
    shutil.copy(case("stab_two_pole.dat"), tmp_path / "stab_x_cpad10p.dat")
    shutil.copy(case("stab_no_loop.dat"), tmp_path / "stab_oc_cpad0.dat")  # not read
    f = passes(run("stab", "--loop", "x", signoff_dir=tmp_path))
    assert f["x_pm_deg"] == pytest.approx(54.33, abs=0.1)
    fails(run("stab", "--loop", "oc", signoff_dir=tmp_path), "no loop")


def test_default_files_missing(run, tmp_path):
    fails(run("stab", "--loop", "x", signoff_dir=tmp_path), "no stab_x_*.dat")


def test_loop_name_required(run):
    fails(run("stab", case("stab_one_pole.dat")), "bad arguments")
    fails(run("stab", "--loop", "x y", case("stab_one_pole.dat")), "not a name")


def test_positive_feedback_fails(run):
    # a CCII+ turns the X loop's sign: the same as this loop
    fails(run("stab", "--loop", "x", case("stab_positive.dat")),
          "positive feedback")


def test_no_loop_fails(run):
    # a dead channel (zero gain) leaves no loop
    fails(run("stab", "--loop", "x", case("stab_no_loop.dat")), "no loop")


def test_no_crossing_fails(run, tmp_path):
    # the one-pole table cut at 10 MHz, below its 53 MHz unity crossing
    def cut(ls):
        return [ls[0]] + [ln for ln in ls[1:] if float(ln.split()[0]) <= 1e7]
    fails(run("stab", "--loop", "x", mutate(tmp_path, "stab_one_pole.dat", cut)),
          "does not cross 1")


def test_one_bad_file_fails_the_set(run):
    fails(run("stab", "--loop", "x", case("stab_one_pole.dat"),
              case("stab_positive.dat")), "positive feedback")


def test_missing_file(run, tmp_path):
    fails(run("stab", "--loop", "x", str(tmp_path / "stab_x_0.dat")),
          "no such file")


@pytest.mark.parametrize("col", ["vv_re", "iv_im", "vi_re", "ii_im"])
def test_missing_column(run, tmp_path, col):
    path = mutate(tmp_path, "stab_one_pole.dat", lambda ls: drop_column(ls, col))
    fails(run("stab", "--loop", "x", path), "missing column", col)


def test_garbled_line(run, tmp_path):
    fails(run("stab", "--loop", "x", mutate(tmp_path, "stab_one_pole.dat", garble)),
          "unparsable")


# ---- Nyquist: loop gains with right-half-plane poles (nested loops) ----

import importlib.util  # noqa: E402
import os  # noqa: E402

from conftest import CASES  # noqa: E402

_spec = importlib.util.spec_from_file_location(
    "make_cases", os.path.join(CASES, "make_cases.py"))
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


def _rhp_closed_loop_roots(k, fp, fz, f3):
    """Roots of 1 + T for T = K (1 + s/wz)^2 / ((1 - s/wp)^2 (1 + s/w3)^2)."""
    wz, wp, w3 = (2 * np.pi * x for x in (fz, fp, f3))
    num = k * np.polymul([1 / wz, 1], [1 / wz, 1])
    den = np.polymul(np.polymul([-1 / wp, 1], [-1 / wp, 1]),
                     np.polymul([1 / w3, 1], [1 / w3, 1]))
    return np.roots(np.polyadd(den, num))


def _rhp_margin(par):
    """The lag that moves the unity crossing onto -1, on a fine grid."""
    f = np.logspace(0, 10, 400001)
    t = make_cases.rhp_loop_gain(f, *par)
    ph = np.degrees(np.unwrap(np.angle(t)))
    k = np.nonzero((np.abs(t[:-1]) >= 1) & (np.abs(t[1:]) < 1))[0]
    assert len(k) == 1
    p = ph[k[0]]
    return p - (360 * math.floor((p + 180) / 360) - 180)


def test_rhp_records_are_what_they_claim():
    stable = make_cases.STAB_RHP["nyquist_rhp_stable.dat"]
    unstable = make_cases.STAB_RHP["nyquist_rhp_unstable.dat"]
    assert np.all(_rhp_closed_loop_roots(*stable).real < 0)
    assert np.any(_rhp_closed_loop_roots(*unstable).real > 0)


def test_rhp_stable_loop_with_its_poles_given(run):
    figs = passes(run("stab", "--loop", "x", "--rhp-poles", "2",
                      case("nyquist_rhp_stable.dat")))
    want = _rhp_margin(make_cases.STAB_RHP["nyquist_rhp_stable.dat"])
    assert 60 < want < 75                    # the phase at crossing is near +250 deg
    assert figs["x_pm_deg"] == pytest.approx(want, abs=0.3)


def test_rhp_loop_read_as_plain_fails(run):
    # the same stable record with P = 0: the phase passes +180 deg above unity
    fails(run("stab", "--loop", "x", case("nyquist_rhp_stable.dat")),
          "unstable by Nyquist")


def test_rhp_unstable_loop_fails(run):
    fails(run("stab", "--loop", "x", "--rhp-poles", "2",
              case("nyquist_rhp_unstable.dat")), "unstable by Nyquist")


def test_plain_loop_with_rhp_poles_claimed_fails(run):
    fails(run("stab", "--loop", "x", "--rhp-poles", "2",
              case("stab_one_pole.dat")), "unstable by Nyquist")


def test_negative_rhp_poles_is_refused(run):
    fails(run("stab", "--loop", "x", "--rhp-poles", "-2",
              case("stab_one_pole.dat")), "negative")


def _rhp_low_margin(par):
    """|T| in dB where the phase passes +180 deg, on a fine grid."""
    f = np.logspace(0, 10, 400001)
    t = make_cases.rhp_loop_gain(f, *par)
    ph = np.degrees(np.unwrap(np.angle(t)))
    k = np.nonzero((ph[:-1] < 180) & (ph[1:] >= 180))[0]
    assert len(k) == 1 and abs(t[k[0]]) > 1
    return 20 * math.log10(abs(t[k[0]]))


def test_rhp_low_side_gain_margin(run):
    figs = passes(run("stab", "--loop", "x", "--rhp-poles", "2",
                      case("nyquist_rhp_stable.dat")))
    want = _rhp_low_margin(make_cases.STAB_RHP["nyquist_rhp_stable.dat"])
    assert 25 < want < 35
    assert figs["x_gm_low_db"] == pytest.approx(want, abs=0.05)
    assert list(figs) == ["x_pm_deg", "x_ugf_mhz", "x_t0_db", "x_gm_low_db"]


@pytest.mark.parametrize("order", [
    ["nyquist_rhp_stable.dat", "nyquist_rhp_stable_low.dat"],
    ["nyquist_rhp_stable_low.dat", "nyquist_rhp_stable.dat"],
])
def test_rhp_least_gain_margin_in_every_order(run, order):
    res = run("stab", "--loop", "oc", "--rhp-poles", "2", *[case(n) for n in order])
    figs = passes(res)
    high = _rhp_low_margin(make_cases.STAB_RHP["nyquist_rhp_stable.dat"])
    low = _rhp_low_margin(make_cases.STAB_RHP["nyquist_rhp_stable_low.dat"])
    assert high - low == pytest.approx(20 * math.log10(3), abs=0.01)
    assert figs["oc_gm_low_db"] == pytest.approx(low, abs=0.05)
    assert f"low-side gain margin in {case('nyquist_rhp_stable_low.dat')}" in res.err


def test_plain_loop_has_no_low_side_margin(run):
    figs = passes(run("stab", "--loop", "x", case("stab_one_pole.dat")))
    assert "x_gm_low_db" not in figs
