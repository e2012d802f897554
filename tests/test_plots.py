"""doc/plots.py: the datasheet's curves from a tree of bench runs."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

from conftest import ROOT, case, fails, garble, passes

sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import make_cases  # noqa: E402
import plots  # noqa: E402
from test_stab import _rhp_margin  # noqa: E402

ONE_POLE = 0.997629
CPADS = {"0.0": "ac_set_m20.dat", "2e-12": "ac_set_0.dat", "1e-11": "ac_set_p20.dat"}
LIMITS = """
[[corner]]
name = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss"
vdd = 1.62
temp = 27
[[corner]]
name = "ff"
vdd = 1.98
temp = 27
"""
PNGS = ["ac.png", "noise.png", "offset.png", "stab.png", "transfer.png", "wake.png"]


def tree(tmp_path):
    """{path in the run tree: test record}, as `make datasheet` lays the runs."""
    files = {
        "transfer-tt/spec/transfer/tt/transfer.dat": "transfer_a.dat",
        "transfer-ss/spec/transfer/ss/transfer.dat": "transfer_b.dat",
        "transfer-ff/spec/transfer/ff/transfer.dat": "transfer_a.dat",
        "wake-tt/spec/wake/tt/wake.dat": "wake_good.dat",
        "offset-tt/spec/offset/tt_sample_1/offset.dat": "offset_pos.dat",
        "offset-tt/spec/offset/tt_sample_2/offset.dat": "offset_neg.dat",
        "offset-tt/spec/offset/tt_sample_3/offset.dat": "offset_pos.dat",
        "noise-tt/spec/noise/tt/noise.dat": "noise/noise_white.dat",
        "noise-ss/spec/noise/ss/noise.dat": "noise/noise_flicker.dat",
        "noise-ff/spec/noise/ff/noise.dat": "noise/noise_zt_pole.dat",
    }
    for cpad, name in CPADS.items():
        files[f"ac-tt/spec/ac/tt_cpad_{cpad}/ac_0.dat"] = name
    for cpad in ("0", "2e-12", "1e-11"):
        files[f"stab-tt/spec/stab/tt_cpad_{cpad}/stab_x_2.dat"] = "nyquist_rhp_stable.dat"
    return files


def lay(tmp_path, files):
    runs = tmp_path / "runs"
    for where, name in files.items():
        dst = runs / where
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(case(name), dst)
    out = tmp_path / "out"
    out.mkdir()
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS, encoding="ascii")
    return ["--runs", str(runs), "--out", str(out), "--t0", "2e-6", "--samples", "3",
            "--limits", str(limits)], out


@pytest.fixture
def good(tmp_path):
    return lay(tmp_path, tree(tmp_path))


def test_known_figures(run, good):
    args, out = good
    f = passes(run("plots", *args))
    assert f["inl_pct_tt"] == pytest.approx(0.3, rel=1e-4)
    assert f["inl_pct_ss"] == pytest.approx(0.35, rel=1e-4)
    assert f["bw_mhz_0"] == pytest.approx(8 * ONE_POLE, rel=2e-3)
    assert f["bw_mhz_2"] == pytest.approx(12.7202, rel=2e-3)
    assert f["bw_mhz_10"] == pytest.approx(6 * ONE_POLE, rel=2e-3)
    want = _rhp_margin(make_cases.STAB_RHP["nyquist_rhp_stable.dat"])
    assert f["x_pm_deg_10"] == pytest.approx(want, abs=0.3)
    assert f["t_wake_us"] == pytest.approx(2.1, abs=0.002)
    assert f["t_ready_us"] == pytest.approx(3.001, abs=0.002)
    values = [37.0, -52.0, 37.0]
    sigma = float(np.std(values, ddof=1))
    assert f["offset_mean_na"] == pytest.approx(22.0 / 3, abs=0.01)
    assert f["offset_sigma_na"] == pytest.approx(sigma, abs=0.01)
    assert f["offset_low_na"] == pytest.approx(22.0 / 3 - 3 * sigma, abs=0.03)
    assert f["offset_high_na"] == pytest.approx(22.0 / 3 + 3 * sigma, abs=0.03)
    assert f["in_spot_pa_tt"] == pytest.approx(10.0, rel=1e-5)
    assert f["in_rms_na_ss"] == pytest.approx(math.sqrt(1e-18 * math.log(1e3)) * 1e9,
                                              rel=1e-5)
    assert sorted(os.listdir(out)) == PNGS


def test_pngs_are_small_pngs(run, good):
    args, out = good
    passes(run("plots", *args))
    for name in PNGS:
        data = (out / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n", name
        assert len(data) < 100_000, name


def test_inl_curve_sign_and_size():
    ipad = np.linspace(-20e-6, 20e-6, 41)
    bow = 0.2e-6 * (1 - (ipad / 20e-6) ** 2)          # +0.5% of 40 uA at the middle
    curve = plots.inl_curve(ipad, -1.002 * ipad + 3e-9 + bow)
    assert curve[20] == pytest.approx(0.5, rel=1e-9)
    assert curve[0] == pytest.approx(0.0, abs=1e-12)
    assert curve[-1] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("crossings", [[(50.0, 2e6), (45.0, 7e6)],
                                       [(45.0, 7e6), (50.0, 2e6)]])
def test_lowest_margin_in_both_orders(crossings):
    assert plots.lowest_margin(crossings) == (45.0, 7e6)


def test_offset_statistics():
    mean, sigma, low, high = plots.offset_statistics([10.0, 30.0])
    assert (mean, low, high) == pytest.approx((20.0, 20.0 - 3 * math.sqrt(200),
                                               20.0 + 3 * math.sqrt(200)))
    assert sigma == pytest.approx(math.sqrt(200))


@pytest.mark.parametrize("gone", [
    "transfer-ff/spec/transfer/ff/transfer.dat",
    "ac-tt/spec/ac/tt_cpad_1e-11/ac_0.dat",
    "stab-tt/spec/stab/tt_cpad_0/stab_x_2.dat",
    "wake-tt/spec/wake/tt/wake.dat",
    "offset-tt/spec/offset/tt_sample_2/offset.dat",
    "noise-ss/spec/noise/ss/noise.dat",
])
def test_missing_table_fails_and_draws_nothing(run, tmp_path, gone):
    files = tree(tmp_path)
    del files[gone]
    args, out = lay(tmp_path, files)
    fails(run("plots", *args))
    assert os.listdir(out) == []


@pytest.mark.parametrize("where, name, words", [
    ("transfer-ss/spec/transfer/ss/transfer.dat", "transfer_ccii_plus.dat",
     ["does not convey"]),
    ("ac-tt/spec/ac/tt_cpad_2e-12/ac_0.dat", "ac_half_gain.dat", ["does not convey"]),
    ("wake-tt/spec/wake/tt/wake.dat", "wake_zero_gain.dat", ["does not convey"]),
    ("offset-tt/spec/offset/tt_sample_3/offset.dat", "offset_ccii_plus.dat",
     ["does not convey"]),
    ("noise-tt/spec/noise/tt/noise.dat", "noise/noise_ccii_plus.dat",
     ["does not convey"]),
    ("stab-tt/spec/stab/tt_cpad_2e-12/stab_x_2.dat", "nyquist_rhp_unstable.dat",
     ["unstable by Nyquist"]),
])
def test_faulty_record_fails(run, tmp_path, where, name, words):
    files = tree(tmp_path)
    files[where] = name
    args, out = lay(tmp_path, files)
    fails(run("plots", *args), *words)
    assert os.listdir(out) == []


def test_garbled_table_fails(run, tmp_path):
    args, out = lay(tmp_path, tree(tmp_path))
    runs = tmp_path / "runs"
    target = runs / "transfer-tt/spec/transfer/tt/transfer.dat"
    target.write_text("\n".join(garble(target.read_text().splitlines())) + "\n")
    fails(run("plots", *args), "unparsable line")
    assert os.listdir(out) == []


def test_crossing_points_are_left_out(run, tmp_path, good):
    # the crossing rows' points of the same run (tt_cpad_C_temp_T_vdd_V) hold a dead
    # channel here: the figures must still be those of the corner's own points
    args, _ = good
    expected = passes(run("plots", *args))
    files = tree(tmp_path / "second")
    files["ac-tt/spec/ac/tt_cpad_1e-11_temp_-40_vdd_1.62/ac_0.dat"] = "ac_zero_gain.dat"
    files["stab-tt/spec/stab/tt_cpad_1e-11_temp_-40/stab_x_2.dat"] = "nyquist_rhp_unstable.dat"
    args, out = lay(tmp_path / "second", files)
    assert passes(run("plots", *args)) == expected


def test_extra_pad_capacitance_fails(run, tmp_path):
    files = tree(tmp_path)
    files["ac-tt/spec/ac/tt_cpad_5e-12/ac_0.dat"] = "ac_set_0.dat"
    args, out = lay(tmp_path, files)
    fails(run("plots", *args), "pad capacitances")


def test_sample_count(run, good):
    args, out = good
    args = args[:args.index("--samples") + 1] + ["30"] + args[args.index("--samples") + 2:]
    fails(run("plots", *args), "samples")
    assert os.listdir(out) == []


def test_corner_temperatures_are_used(run, good):
    # the locked limits put ss at -40 C and ff at 85 C: the 27 C noise records'
    # resistors then do not make the thermal noise of those temperatures
    args, out = good
    k = args.index("--limits")
    fails(run("plots", *(args[:k] + args[k + 2:])), "thermal noise")
    assert os.listdir(out) == []
