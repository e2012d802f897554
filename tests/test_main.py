"""main.py: the whole macro's error at settled steps after READY."""

import shutil

import pytest

from conftest import case, drop_column, fails, garble, mutate, passes

# the last 2 us of each step of the main_* records (see tests/cases/make_cases.py)
WINDOWS = ("12e-6:14e-6:-20e-6,16e-6:18e-6:-10e-6,20e-6:22e-6:0,"
           "24e-6:26e-6:10e-6,28e-6:30e-6:20e-6")
ARGS = ["--windows", WINDOWS, "--vdd", "1.8"]


def test_largest_error_first(run):
    f = passes(run("main", *ARGS, case("main_first_worst.dat")))
    assert f["err_pct"] == pytest.approx(0.75, rel=1e-3)
    assert f["t_ready_us"] == pytest.approx(5.001, abs=1e-3)
    assert f["connect_ua"] == pytest.approx(12.0, rel=1e-3)
    assert list(f) == ["err_pct", "t_ready_us", "connect_ua"]


def test_largest_error_last_and_negative(run):
    f = passes(run("main", *ARGS, case("main_last_worst.dat")))
    assert f["err_pct"] == pytest.approx(0.9, rel=1e-3)


def test_ringing_counts_at_its_peak(run):
    # window mean of the error ~0, but I(Z) swings +-1 uA about it: 2.5%
    f = passes(run("main", *ARGS, case("main_ringing.dat")))
    assert f["err_pct"] == pytest.approx(2.5, rel=1e-3)


def test_windows_choose_the_steps(run):
    # without the first step's window the largest error is the +10 uA step's
    w = WINDOWS.split(",", 1)[1]
    f = passes(run("main", "--windows", w, "--vdd", "1.8",
                   case("main_first_worst.dat")))
    assert f["err_pct"] == pytest.approx(0.5, rel=1e-3)


def test_default_file(run, tmp_path):
    shutil.copy(case("main_last_worst.dat"), tmp_path / "main.dat")
    f = passes(run("main", *ARGS, signoff_dir=tmp_path))
    assert f["err_pct"] == pytest.approx(0.9, rel=1e-3)


SEL = ["--sel-change", "14.5e-6"]


def test_sel_change_and_larger_spike_last(run):
    f = passes(run("main", *ARGS, *SEL, case("main_reselect.dat")))
    assert f["t_sel_ready_us"] == pytest.approx(1.301, abs=1e-3)
    assert f["connect_ua"] == pytest.approx(35.0, rel=1e-3)
    assert f["err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert list(f) == ["err_pct", "t_ready_us", "t_sel_ready_us", "connect_ua"]


def test_larger_spike_first(run):
    f = passes(run("main", *ARGS, *SEL, case("main_reselect_first.dat")))
    assert f["connect_ua"] == pytest.approx(40.0, rel=1e-3)


def test_ready_not_back_after_sel_change(run):
    fails(run("main", *ARGS, *SEL, case("main_no_return.dat")),
          "does not rise again")


def test_ready_not_dropped_at_sel_change(run):
    # no SEL change in the record: READY stays high past 14.5 us
    fails(run("main", *ARGS, *SEL, case("main_first_worst.dat")), "does not fall")


def test_sel_change_outside_record(run):
    fails(run("main", *ARGS, "--sel-change", "31e-6", case("main_reselect.dat")),
          "outside the record")


@pytest.mark.parametrize("name,words", [
    ("main_no_connect.dat", ["never closes"]),
    ("main_zero_gain.dat", ["does not convey"]),
    ("main_ccii_plus.dat", ["does not convey"]),
    ("main_half_gain.dat", ["does not convey"]),
    ("main_no_ready.dat", ["READY never rises"]),
    ("main_ready_glitch.dat", ["READY is low"]),
    ("main_ipad_short.dat", ["off its set value"]),
])
def test_bad_records_fail(run, name, words):
    fails(run("main", *ARGS, case(name)), *words)


def test_wrong_set_value_fails(run):
    # the first window's ISET given with the wrong sign
    w = WINDOWS.replace("12e-6:14e-6:-20e-6", "12e-6:14e-6:20e-6")
    fails(run("main", "--windows", w, "--vdd", "1.8", case("main_first_worst.dat")),
          "off its set value")


def test_zero_set_value_uses_20ua(run):
    # the 0 uA step read as a 1 uA one: 1 uA off, 5% of 20 uA
    w = WINDOWS.replace("20e-6:22e-6:0", "20e-6:22e-6:1e-6")
    fails(run("main", "--windows", w, "--vdd", "1.8", case("main_first_worst.dat")),
          "off its set value")


def test_too_few_levels(run):
    w = "12e-6:14e-6:-20e-6,16e-6:18e-6:-10e-6"
    fails(run("main", "--windows", w, "--vdd", "1.8", case("main_first_worst.dat")),
          "distinct ISET")


@pytest.mark.parametrize("w,words", [
    ("12e-6:14e-6", ["T1:T2:ISET"]),
    ("12e-6:14e-6:x,16e-6:18e-6:0,20e-6:22e-6:0", ["three numbers"]),
    ("14e-6:12e-6:-20e-6,16e-6:18e-6:-10e-6,20e-6:22e-6:0", ["ends before"]),
    ("12e-6:40e-6:-20e-6,16e-6:18e-6:-10e-6,20e-6:22e-6:0", ["outside"]),
    ("12e-6:12.05e-6:-20e-6,16e-6:18e-6:-10e-6,20e-6:22e-6:0", ["fewer than 2"]),
])
def test_bad_windows(run, w, words):
    fails(run("main", "--windows", w, "--vdd", "1.8", case("main_first_worst.dat")),
          *words)


def test_window_before_ready(run):
    w = "1e-6:3e-6:0," + WINDOWS
    fails(run("main", "--windows", w, "--vdd", "1.8", case("main_first_worst.dat")),
          "READY is low")


def test_missing_file(run, tmp_path):
    fails(run("main", *ARGS, str(tmp_path / "main.dat")), "no such file")


@pytest.mark.parametrize("col", ["iz", "ipad", "ready", "enf"])
def test_missing_column(run, tmp_path, col):
    path = mutate(tmp_path, "main_first_worst.dat", lambda ls: drop_column(ls, col))
    fails(run("main", *ARGS, path), "missing column", col)


def test_garbled_line(run, tmp_path):
    fails(run("main", *ARGS, mutate(tmp_path, "main_first_worst.dat", garble)),
          "unparsable")
