"""Each script as a command, as signoff runs it: figures on stdout and status 0,
or one line on stderr, nothing on stdout, and status 1."""

import os
import subprocess
import sys

import pytest

from conftest import MEASURE, case

GOOD = {
    "transfer": [case("transfer_a.dat")],
    "offset": [case("offset_pos.dat")],
    "ac": [case("ac_set_m20.dat"), case("ac_set_0.dat")],
    "stab": ["--loop", "x", case("stab_two_pole.dat")],
    "wake": ["--t0", "2e-6", "--iset", "20e-6", "--vdd", "1.8",
             case("wake_good.dat")],
    "main": ["--windows", "12e-6:14e-6:-20e-6,20e-6:22e-6:0,28e-6:30e-6:20e-6",
             "--vdd", "1.8", case("main_first_worst.dat")],
    "startup": [case("startup_ramp_slow.dat")],
    "headroom": ["--block", "xdut.xcc", case("headroom_three_points.log")],
    "step": ["--edges", "2e-6,4e-6", "--iset", "20e-6", case("step_good.dat")],
}
BAD = {
    "transfer": [case("transfer_ccii_plus.dat")],
    "offset": [case("offset_ccii_plus.dat")],
    "ac": [case("ac_ccii_plus.dat")],
    "stab": ["--loop", "x", case("stab_positive.dat")],
    "wake": ["--t0", "2e-6", "--iset", "20e-6", "--vdd", "1.8",
             case("wake_ccii_plus.dat")],
    "main": ["--windows", "12e-6:14e-6:-20e-6,20e-6:22e-6:0,28e-6:30e-6:20e-6",
             "--vdd", "1.8", case("main_ccii_plus.dat")],
    "startup": [case("startup_stuck.dat")],
    "headroom": ["--block", "xdut.xzz", case("headroom_three_points.log")],
    "step": ["--edges", "2e-6,4e-6", "--iset", "20e-6", case("step_ccii_plus.dat")],
}


def command(script, args):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, os.path.join(MEASURE, f"{script}.py"),
                           *args], capture_output=True, text=True, env=env,
                          cwd="/", timeout=60)


@pytest.mark.parametrize("script", sorted(GOOD))
def test_passing_command(script):
    p = command(script, GOOD[script])
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert lines
    for ln in lines:
        name, eq, value = ln.partition(" = ")
        assert eq and name.isidentifier(), ln
        float(value)


@pytest.mark.parametrize("script", sorted(BAD))
def test_failing_command(script):
    p = command(script, BAD[script])
    assert p.returncode == 1
    assert p.stdout == ""
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{script}: FAIL: "), p.stderr
