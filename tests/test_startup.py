"""startup.py: bias start-up time from one record holding both cases."""

import pytest

from conftest import case, drop_column, fails, garble, mutate, passes


def test_ramp_case_slower(run):
    f = passes(run("startup", case("startup_ramp_slow.dat")))
    # timed from VDD reaching 1.62 V, ENA's delay included
    assert f["t_ramp_us"] == pytest.approx(1.051, abs=0.002)
    assert f["t_pd_us"] == pytest.approx(0.475, abs=0.002)
    assert f["t_start_us"] == pytest.approx(1.051, abs=0.002)
    assert f["ib_final_ua"] == pytest.approx(10.0, rel=1e-3)


def test_release_case_slower(run):
    # the worst is the other case here: max() in both orders
    f = passes(run("startup", case("startup_pd_slow.dat")))
    assert f["t_ramp_us"] == pytest.approx(0.481, abs=0.002)
    assert f["t_pd_us"] == pytest.approx(1.14, abs=0.002)
    assert f["t_start_us"] == pytest.approx(1.14, abs=0.002)


def test_figures_in_order(run):
    res = run("startup", case("startup_ramp_slow.dat"))
    names = [ln.split(" = ")[0] for ln in res.out.splitlines()]
    assert names == ["t_start_us", "t_ramp_us", "t_pd_us", "ib_final_ua"]


def test_default_file_from_signoff_dir(run, tmp_path):
    import shutil
    shutil.copy(case("startup_pd_slow.dat"), tmp_path / "startup.dat")
    f = passes(run("startup", signoff_dir=tmp_path))
    assert f["t_start_us"] == pytest.approx(1.14, abs=0.002)


def test_no_file_and_no_signoff_dir(run):
    fails(run("startup"), "SIGNOFF_DIR")


def test_stuck_at_zero_fails(run):
    fails(run("startup", case("startup_stuck.dat")), "below 5 uA")


def test_min_ua_option(run):
    # a 10 uA bias fails a 12 uA floor
    fails(run("startup", "--min-ua", "12", case("startup_ramp_slow.dat")),
          "below 12 uA")


def test_running_currents_differ(run):
    fails(run("startup", case("startup_mismatch.dat")), "differ")


def test_unsettled(run):
    fails(run("startup", case("startup_ripple.dat")), "unsettled")


def test_ena_raised_with_vdd_fails(run):
    fails(run("startup", case("startup_ena_with_vdd.dat")), "ENA is high",
          "before VDD reaches")


def test_ena_never_raised(run, tmp_path):
    # ENA held at 0 after the ramp: no case to time
    def low(ls):
        names = ls[0].split()
        k = names.index("ena")
        out = [ls[0]]
        for ln in ls[1:]:
            f = ln.split()
            f[k] = "0"
            out.append(" ".join(f))
        return out
    fails(run("startup", mutate(tmp_path, "startup_ramp_slow.dat", low)),
          "ENA never rises above 0 V")


def test_no_release(run):
    fails(run("startup", case("startup_no_release.dat")), "never rises again")


def test_missing_file(run, tmp_path):
    fails(run("startup", str(tmp_path / "nothing.dat")), "no such file")


@pytest.mark.parametrize("col", ["ib", "ena", "vdd"])
def test_missing_column(run, tmp_path, col):
    path = mutate(tmp_path, "startup_ramp_slow.dat", lambda ls: drop_column(ls, col))
    fails(run("startup", path), "missing column", col)


def test_garbled_line(run, tmp_path):
    path = mutate(tmp_path, "startup_ramp_slow.dat", garble)
    fails(run("startup", path), "unparsable")


def test_nan(run, tmp_path):
    def nan(ls):
        ls = list(ls)
        f = ls[100].split()
        f[1] = "nan"
        ls[100] = " ".join(f)
        return ls
    fails(run("startup", mutate(tmp_path, "startup_ramp_slow.dat", nan)), "nan")


def test_truncated_record(run, tmp_path):
    # cut before the power-down release: no release case
    path = mutate(tmp_path, "startup_ramp_slow.dat", lambda ls: ls[:150])
    fails(run("startup", path), "ENA never falls")
