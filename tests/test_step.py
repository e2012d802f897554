"""step.py: settling of I(Z) after a full-scale step of either sign."""

import math
import shutil

import pytest

from conftest import case, drop_column, fails, garble, mutate, passes

ARGS = ["--edges", "2e-6,4e-6", "--iset", "20e-6"]
LN200 = math.log(200)


def test_known_answer(run):
    f = passes(run("step", *ARGS, case("step_good.dat")))
    assert f["settle_up_us"] == pytest.approx(0.1 * LN200, abs=0.003)
    assert f["settle_down_us"] == pytest.approx(0.15 * LN200, abs=0.003)
    assert f["settle_us"] == pytest.approx(0.15 * LN200, abs=0.003)
    assert list(f) == ["settle_us", "settle_up_us", "settle_down_us"]


def test_worst_in_either_order(run):
    f = passes(run("step", *ARGS, case("step_slow_up.dat")))
    assert f["settle_up_us"] == pytest.approx(0.15 * LN200, abs=0.003)
    assert f["settle_down_us"] == pytest.approx(0.1 * LN200, abs=0.003)
    assert f["settle_us"] == pytest.approx(0.15 * LN200, abs=0.003)


def test_default_file(run, tmp_path):
    shutil.copy(case("step_good.dat"), tmp_path / "step.dat")
    f = passes(run("step", *ARGS, signoff_dir=tmp_path))
    assert f["settle_us"] == pytest.approx(0.15 * LN200, abs=0.003)


@pytest.mark.parametrize("name,words", [
    ("step_ccii_plus.dat", ["does not convey"]),
    ("step_half_gain.dat", ["does not convey"]),
    ("step_zero_gain.dat", ["does not convey"]),
    ("step_unsettled.dat", ["has not settled"]),
])
def test_bad_records_fail(run, name, words):
    fails(run("step", *ARGS, case(name)), *words)


def test_edges_and_level_checked(run):
    # edges swapped, or the level halved (I(PAD) is then 100% off)
    fails(run("step", "--edges", "4e-6,2e-6", "--iset", "20e-6", case("step_good.dat")),
          "--edges")
    fails(run("step", "--edges", "2e-6,4e-6", "--iset", "10e-6", case("step_good.dat")),
          "off")
    # a wrong edge time moves the windows onto the wrong levels
    fails(run("step", "--edges", "1e-6,4e-6", "--iset", "20e-6", case("step_good.dat")))


def test_missing_and_garbled_input(run, tmp_path):
    fails(run("step", *ARGS, str(tmp_path / "none.dat")), "no such file")
    fails(run("step", *ARGS, mutate(tmp_path, "step_good.dat",
                                    lambda ls: drop_column(ls, "iz"))), "missing column iz")
    fails(run("step", *ARGS, mutate(tmp_path, "step_good.dat", garble)), "unparsable")
    fails(run("step", *ARGS), "SIGNOFF_DIR")
