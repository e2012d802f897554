"""transfer.py: DC transfer figures (INL, X-Y offset, pad voltage, gain, Z range)."""

import shutil

import pytest

from conftest import case, drop_column, fails, garble, mutate, passes

SUM_X2 = 2 * sum(k * k for k in range(1, 21)) * 1e-12   # sum of iset^2, A^2


def gain_err(gain, spikes):
    """|least-squares slope + 1| * 100 for I(Z) = gain * I(PAD) + spikes."""
    shift = sum(at * 1e-6 * d * 1e-6 for at, d in spikes) / SUM_X2
    return abs(gain + shift + 1) * 100


def test_record_a(run):
    f = passes(run("transfer", case("transfer_a.dat")))
    assert list(f) == ["inl_pct", "vxy_mv", "vpad_mv", "rx_ohm", "rx_pad_ohm",
                       "gain_err_pct", "vz_min", "vz_max"]
    assert f["inl_pct"] == pytest.approx(0.3, rel=1e-4)
    assert f["vxy_mv"] == pytest.approx(0.7, rel=1e-4)     # negative, at -20 uA
    assert f["vpad_mv"] == pytest.approx(10.0, rel=1e-4)
    assert f["rx_ohm"] == pytest.approx(0.6e-3 / 20e-6, rel=1e-4)   # 30 Ohm
    assert f["rx_pad_ohm"] == pytest.approx(500.0, rel=1e-4)
    assert f["gain_err_pct"] == pytest.approx(
        gain_err(-1.003, [(-13, 0.12), (7, -0.08)]), rel=1e-4)
    assert f["vz_min"] == pytest.approx(0.9 - 15e3 * 20.06e-6, rel=1e-5)
    assert f["vz_max"] == pytest.approx(0.9 + 15e3 * 20.06e-6, rel=1e-5)


def test_record_b(run):
    # the largest INL and X-Y offset sit at the other end of the sweep
    f = passes(run("transfer", case("transfer_b.dat")))
    assert f["inl_pct"] == pytest.approx(0.35, rel=1e-4)
    assert f["vxy_mv"] == pytest.approx(0.9, rel=1e-4)     # positive, at +20 uA
    assert f["vpad_mv"] == pytest.approx(6.0, rel=1e-4)
    assert f["rx_ohm"] == pytest.approx(0.8e-3 / 20e-6, rel=1e-4)   # 40 Ohm
    assert f["rx_pad_ohm"] == pytest.approx(300.0, rel=1e-4)
    assert f["gain_err_pct"] == pytest.approx(
        gain_err(-1.003, [(-13, 0.06), (7, -0.14)]), rel=1e-4)


def test_sweep_order_does_not_matter(run, tmp_path):
    # the sweep run from +20 down to -20 uA gives the same figures
    path = mutate(tmp_path, "transfer_a.dat", lambda ls: [ls[0]] + ls[1:][::-1])
    a = passes(run("transfer", case("transfer_a.dat")))
    b = passes(run("transfer", path))
    for k in a:
        assert b[k] == pytest.approx(a[k], rel=1e-6)


def mirrored(column):
    """An edit that reflects one voltage column about V(Y)."""
    def edit(lines):
        names = lines[0].split()
        k, ky = names.index(column), names.index("vy")
        out = [lines[0]]
        for ln in lines[1:]:
            f = ln.split()
            f[k] = repr(2 * float(f[ky]) - float(f[k]))
            out.append(" ".join(f))
        return out
    return edit


def test_rx_sign(run, tmp_path):
    # V(X) falling as current enters reads as a negative resistance
    f = passes(run("transfer", mutate(tmp_path, "transfer_a.dat", mirrored("vx"))))
    assert f["rx_ohm"] == pytest.approx(-30.0, rel=1e-4)
    assert f["rx_pad_ohm"] == pytest.approx(500.0, rel=1e-4)


def test_rx_pad_sign(run, tmp_path):
    # V(PAD) falling as current enters reads as a negative resistance, and the slope is
    # taken from V(PAD), not from V(XS)
    f = passes(run("transfer", mutate(tmp_path, "transfer_a.dat", mirrored("vpad"))))
    assert f["rx_pad_ohm"] == pytest.approx(-500.0, rel=1e-4)
    assert f["rx_ohm"] == pytest.approx(30.0, rel=1e-4)


def test_default_file(run, tmp_path):
    shutil.copy(case("transfer_b.dat"), tmp_path / "transfer.dat")
    f = passes(run("transfer", signoff_dir=tmp_path))
    assert f["inl_pct"] == pytest.approx(0.35, rel=1e-4)


@pytest.mark.parametrize("name,words", [
    ("transfer_zero_gain.dat", ["does not convey"]),
    ("transfer_ccii_plus.dat", ["does not convey"]),
    ("transfer_half_gain.dat", ["does not convey"]),
    ("transfer_ipad_short.dat", ["does not convey", "off its set value"]),
    ("transfer_narrow.dat", ["spans"]),
])
def test_bad_records_fail(run, name, words):
    fails(run("transfer", case(name)), *words)


def test_too_few_points(run, tmp_path):
    path = mutate(tmp_path, "transfer_a.dat", lambda ls: ls[:1] + ls[1::3])
    fails(run("transfer", path), "at least 21")


def test_no_file_and_no_signoff_dir(run):
    fails(run("transfer"), "SIGNOFF_DIR")


def test_missing_file(run, tmp_path):
    fails(run("transfer", str(tmp_path / "transfer.dat")), "no such file")


@pytest.mark.parametrize("col", ["iset", "ipad", "iz", "vx", "vy", "vpad", "vz"])
def test_missing_column(run, tmp_path, col):
    path = mutate(tmp_path, "transfer_a.dat", lambda ls: drop_column(ls, col))
    fails(run("transfer", path), "missing column", col)


def test_garbled_line(run, tmp_path):
    fails(run("transfer", mutate(tmp_path, "transfer_a.dat", garble)),
          "unparsable")


def test_no_header(run, tmp_path):
    fails(run("transfer", mutate(tmp_path, "transfer_a.dat", lambda ls: ls[1:])),
          "no header")
