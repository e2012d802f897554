"""wake.py: power-down release to a valid Z, and READY after it."""

import shutil

import pytest

from conftest import case, drop_column, fails, garble, mutate, passes

ARGS = ["--t0", "2e-6", "--iset", "20e-6", "--vdd", "1.8"]


def test_known_answer(run):
    f = passes(run("wake", *ARGS, case("wake_good.dat")))
    # the last exit from the 0.5% band, not the first entry (~0.98 us)
    assert f["t_wake_us"] == pytest.approx(2.1, abs=0.002)
    assert f["t_ready_us"] == pytest.approx(3.001, abs=0.002)
    assert list(f) == ["t_wake_us", "t_ready_us"]


def test_t0_is_subtracted(run):
    # the same record timed from 1 us: both figures move by +1 us
    args = ["--t0", "1e-6", "--iset", "20e-6", "--vdd", "1.8"]
    f = passes(run("wake", *args, case("wake_good.dat")))
    assert f["t_wake_us"] == pytest.approx(3.1, abs=0.002)
    assert f["t_ready_us"] == pytest.approx(4.001, abs=0.002)


def test_default_file(run, tmp_path):
    shutil.copy(case("wake_good.dat"), tmp_path / "wake.dat")
    f = passes(run("wake", *ARGS, signoff_dir=tmp_path))
    assert f["t_wake_us"] == pytest.approx(2.1, abs=0.002)


@pytest.mark.parametrize("name,words", [
    ("wake_zero_gain.dat", ["does not convey"]),
    ("wake_ccii_plus.dat", ["does not convey"]),
    ("wake_half_gain.dat", ["does not convey"]),
    ("wake_ready_early.dat", ["before Z is valid"]),
    ("wake_no_ready.dat", ["READY never rises"]),
    ("wake_ready_stuck.dat", ["READY is high"]),
    ("wake_drifting.dat", ["not still"]),
])
def test_bad_records_fail(run, name, words):
    fails(run("wake", *ARGS, case(name)), *words)


def test_iset_checked(run):
    # I(PAD) is 20 uA: a 10 uA set value is 100% off
    args = ["--t0", "2e-6", "--iset", "10e-6", "--vdd", "1.8"]
    fails(run("wake", *args, case("wake_good.dat")), "off ISET")
    # and a negative set value (sign) as well
    args = ["--t0", "2e-6", "--iset=-20e-6", "--vdd", "1.8"]
    fails(run("wake", *args, case("wake_good.dat")), "off ISET")


def test_vdd_sets_the_ready_level(run):
    # READY swings to 1.8 V; with --vdd 4 its threshold (2 V) is never reached
    args = ["--t0", "2e-6", "--iset", "20e-6", "--vdd", "4"]
    fails(run("wake", *args, case("wake_good.dat")), "READY never rises")


def test_t0_outside_record(run):
    args = ["--t0", "20e-6", "--iset", "20e-6", "--vdd", "1.8"]
    fails(run("wake", *args, case("wake_good.dat")), "outside the record")


def test_t0_after_wake_shows_no_wakeup(run):
    # timed from 6 us, Z was already valid: no wake-up in the record
    args = ["--t0", "6e-6", "--iset", "20e-6", "--vdd", "1.8"]
    fails(run("wake", *args, case("wake_good.dat")), "no wake-up")


def test_missing_argument(run):
    fails(run("wake", "--t0", "2e-6", "--vdd", "1.8", case("wake_good.dat")),
          "bad arguments")


def test_missing_file(run, tmp_path):
    fails(run("wake", *ARGS, str(tmp_path / "wake.dat")), "no such file")


@pytest.mark.parametrize("col", ["iz", "ipad", "ready"])
def test_missing_column(run, tmp_path, col):
    path = mutate(tmp_path, "wake_good.dat", lambda ls: drop_column(ls, col))
    fails(run("wake", *ARGS, path), "missing column", col)


def test_garbled_line(run, tmp_path):
    fails(run("wake", *ARGS, mutate(tmp_path, "wake_good.dat", garble)),
          "unparsable")


def test_short_line(run, tmp_path):
    def short(ls):
        ls = list(ls)
        ls[40] = " ".join(ls[40].split()[:-1])
        return ls
    fails(run("wake", *ARGS, mutate(tmp_path, "wake_good.dat", short)), "fields")


def test_negative_current(run):
    args = ["--t0", "2e-6", "--iset=-20e-6", "--vdd", "1.8"]
    f = passes(run("wake", *args, case("wake_neg.dat")))
    assert f["t_wake_us"] == pytest.approx(2.1, abs=0.002)
    assert f["t_ready_us"] == pytest.approx(3.001, abs=0.002)
    # the +20 uA set value against a -20 uA record
    fails(run("wake", *ARGS, case("wake_neg.dat")), "off ISET")


def test_both_clock_ends(run):
    f = passes(run("wake", *ARGS, "--both-ends", case("wake_ends.dat")))
    assert f["t_wake_us"] == pytest.approx(2.1, abs=0.002)
    assert f["t_ready_us"] == pytest.approx(3.001, abs=0.002)
    assert f["t_wake_fast_us"] == pytest.approx(2.1, abs=0.002)
    assert f["t_ready_fast_us"] == pytest.approx(2.501, abs=0.002)
    assert list(f) == ["t_wake_us", "t_ready_us", "t_wake_fast_us",
                       "t_ready_fast_us"]


def test_ready_early_at_the_fast_end_fails(run):
    fails(run("wake", *ARGS, "--both-ends", case("wake_late.dat")),
          "fast clock", "before Z is valid")
    # the slow record alone passes
    passes(run("wake", *ARGS, case("wake_late.dat")))


def test_ready_early_at_the_slow_end_fails(run, tmp_path):
    shutil.copy(case("wake_ready_early.dat"), tmp_path / "wake.dat")
    shutil.copy(case("wake_ends_fast.dat"), tmp_path / "wake_fast.dat")
    fails(run("wake", *ARGS, "--both-ends", signoff_dir=tmp_path),
          "slow clock", "before Z is valid")


def test_fast_record_missing(run, tmp_path):
    shutil.copy(case("wake_good.dat"), tmp_path / "wake.dat")
    fails(run("wake", *ARGS, "--both-ends", signoff_dir=tmp_path),
          "fast clock", "no such file")
