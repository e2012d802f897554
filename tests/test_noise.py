"""noise.py: I(Z) noise density and band noise from the .noise bench's table."""

import importlib.util
import math
import os
import subprocess
import sys

import pytest

from conftest import MEASURE, case, drop_column, fails, garble, mutate, passes

KT4 = 4 * 1.380649e-23 * 300.15


def noise_case(name):
    return case(os.path.join("noise", name))


def test_records_are_what_the_generator_makes(tmp_path, monkeypatch):
    where = os.path.join(os.path.dirname(noise_case("noise_white.dat")), "make_cases.py")
    spec = importlib.util.spec_from_file_location("noise_make_cases", where)
    noise_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(noise_cases)
    monkeypatch.setattr(noise_cases, "OUT", str(tmp_path))
    noise_cases.main()
    names = sorted(n for n in os.listdir(tmp_path) if n.endswith(".dat"))
    assert len(names) == 10
    for name in names:
        with open(noise_case(name), "rb") as fh:
            assert (tmp_path / name).read_bytes() == fh.read(), name


def test_white(run):
    f = passes(run("noise", "--temp", "27", noise_case("noise_white.dat")))
    assert list(f) == ["in_spot_pa", "in_rms_na", "rz_kohm", "zload_pct"]
    assert f["in_spot_pa"] == pytest.approx(10.0, rel=1e-5)
    assert f["in_rms_na"] == pytest.approx(10.0 * math.sqrt(1 - 1e-3), rel=1e-5)
    assert f["rz_kohm"] == pytest.approx(15.0, rel=1e-5)
    assert f["zload_pct"] == pytest.approx(KT4 / 15e3 / 1e-22 * 100, rel=1e-5)


def test_flicker(run):
    f = passes(run("noise", "--temp", "27", noise_case("noise_flicker.dat")))
    assert f["in_spot_pa"] == pytest.approx(10.0, rel=1e-5)
    assert f["in_rms_na"] == pytest.approx(math.sqrt(1e-18 * math.log(1e3)) * 1e9,
                                           rel=1e-5)


def test_band_and_spot(run):
    f = passes(run("noise", "--temp", "27", "--band", "1e4:1e5", "--spot", "1e5",
                   noise_case("noise_flicker.dat")))
    assert f["in_spot_pa"] == pytest.approx(10.0 / math.sqrt(10), rel=1e-5)
    assert f["in_rms_na"] == pytest.approx(math.sqrt(1e-18 * math.log(10)) * 1e9,
                                           rel=1e-5)


def test_divides_by_transimpedance_magnitude(run):
    f = passes(run("noise", "--temp", "27", noise_case("noise_zt_pole.dat")))
    assert f["in_spot_pa"] == pytest.approx(10.0, rel=1e-5)
    assert f["in_rms_na"] == pytest.approx(10.0 * math.sqrt(1 - 1e-3), rel=1e-5)
    assert f["rz_kohm"] == pytest.approx(15.0 / math.sqrt(1 + 0.5e-3 ** 2), rel=1e-5)


@pytest.mark.parametrize("name, words", [
    ("noise_ccii_plus.dat", ["does not convey"]),
    ("noise_half_gain.dat", ["does not convey"]),
    ("noise_silent_load.dat", ["Z load resistor makes no noise"]),
    ("noise_load_double.dat", ["Z load resistor's noise is 2 times"]),
    ("noise_sense_double.dat", ["sense resistor's noise is 2 times"]),
    ("noise_sense_one_unit.dat", ["sense resistor's noise is 0.3333 times"]),
    ("noise_gain_off.dat", ["not the same operating point"]),
])
def test_faults(run, name, words):
    fails(run("noise", "--temp", "27", noise_case(name)), *words)


def test_temperature_in_kelvin_fails(run):
    fails(run("noise", "--temp", "300", noise_case("noise_white.dat")),
          "thermal noise")


def test_band_outside_sweep(run):
    fails(run("noise", "--temp", "27", "--band", "1e3:1e8",
              noise_case("noise_white.dat")), "outside the sweep")


def test_missing_file(run, tmp_path):
    fails(run("noise", "--temp", "27", str(tmp_path / "noise.dat")), "no such file")


def test_default_file(run, tmp_path):
    fails(run("noise", "--temp", "27", signoff_dir=tmp_path), "no such file")


def test_missing_temp(run):
    fails(run("noise", noise_case("noise_white.dat")), "bad arguments")


def test_missing_column(run, tmp_path):
    path = mutate(tmp_path, os.path.join("noise", "noise_white.dat"),
                  lambda ls: drop_column(ls, "vn_zl"), "noise.dat")
    fails(run("noise", "--temp", "27", path), "missing column vn_zl")


def test_missing_sense_column(run, tmp_path):
    path = mutate(tmp_path, os.path.join("noise", "noise_white.dat"),
                  lambda ls: drop_column(ls, "vn_rs"), "noise.dat")
    fails(run("noise", "--temp", "27", path), "missing column vn_rs")


def test_garbled_line(run, tmp_path):
    path = mutate(tmp_path, os.path.join("noise", "noise_white.dat"), garble,
                  "noise.dat")
    fails(run("noise", "--temp", "27", path), "unparsable line")


def test_command_fails_with_one_line():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    p = subprocess.run([sys.executable, os.path.join(MEASURE, "noise.py"), "--temp",
                        "27", noise_case("noise_silent_load.dat")],
                       capture_output=True, text=True, env=env, cwd="/", timeout=60)
    assert p.returncode == 1 and p.stdout == ""
    assert len(p.stderr.strip().splitlines()) == 1
