"""flow/v2spice.py: a small gate-level netlist with a known SPICE answer, and the
inputs it must refuse."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, case

SCRIPT = os.path.join(ROOT, "flow", "v2spice.py")
KIT = case("v2spice/kit.spice")
KIT_V = case("v2spice/kit.v")
TOP = case("v2spice/top.v")


def convert(tmp_path, text=None, ports="A B Y Q_0 Q_1 VDD VSS", extra=()):
    src = TOP
    if text is not None:
        src = tmp_path / "in.v"
        src.write_text(text)
    out = tmp_path / "out.spice"
    args = [sys.executable, SCRIPT, "--kit", KIT, "--kit-verilog", KIT_V, "--top", "top",
            "-o", str(out), *extra, str(src)]
    if ports:
        args[2:2] = ["--ports", ports]
    res = subprocess.run(args, capture_output=True, text=True, timeout=60)
    return res, out


def body(out):
    return [ln for ln in out.read_text().splitlines() if not ln.startswith("*")]


def edited(old, new):
    with open(TOP) as fh:
        text = fh.read()
    assert old in text
    return text.replace(old, new)


def test_known_netlist(tmp_path):
    res, out = convert(tmp_path)
    assert res.returncode == 0, res.stderr
    lines = body(out)
    assert lines[0] == ".subckt top A B Y Q_0 Q_1 VDD VSS"
    assert lines[-1] == ".ends top"
    # kit pin order A B VGND VNB VPB VPWR Y, whatever order the netlist gives
    assert "X_1_ A B VSS VSS VDD VDD _0_ sky130_fd_sc_hd__nand2_1" in lines
    assert "X_2_ _0_ VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1" in lines
    # the constant on Q[1] comes from one tie cell's HI pin
    ties = [ln for ln in lines if ln.endswith("sky130_fd_sc_hd__conb_1")]
    assert len(ties) == 1
    hi = ties[0].split()[1]
    inv3 = [ln for ln in lines if ln.endswith("inv_1") and ln.split()[0] not in ("X_2_",)]
    assert len(inv3) == 1 and inv3[0].split()[1] == hi
    assert inv3[0].split()[6] == "Q_0"
    assert len(lines) == 6


def test_port_order_follows_the_given_list(tmp_path):
    res, out = convert(tmp_path, ports="Q_1 Q_0 Y B A VDD VSS")
    assert res.returncode == 0, res.stderr
    assert body(out)[0] == ".subckt top Q_1 Q_0 Y B A VDD VSS"


@pytest.mark.parametrize("old,new,words", [
    ("sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__inv_9 _2_", "not in the kit"),
    (".B(B),", ".C(B),", "no pin C"),
    (".B(B),", "", "not connected"),
    ("assign Q[1] = 1'b1;", "assign Q[1] = 1'bx;", ""),
    (".Y(Y),", ".Y(Y),,", ""),
    ("endmodule", "", ""),
])
def test_refused(tmp_path, old, new, words):
    res, out = convert(tmp_path, edited(old, new))
    assert res.returncode == 1, (res.stdout, res.stderr)
    assert "v2spice:" in res.stderr and words in res.stderr
    assert not out.exists()


def test_ports_that_do_not_match(tmp_path):
    res, out = convert(tmp_path, ports="A B Y Q_0 VDD VSS")
    assert res.returncode == 1 and "do not match" in res.stderr
    assert not out.exists()


def test_missing_input(tmp_path):
    res, out = convert(tmp_path, extra=())
    assert res.returncode == 0
    args = [sys.executable, SCRIPT, "--kit", KIT, "-o", str(tmp_path / "x.spice"),
            str(tmp_path / "absent.v")]
    res = subprocess.run(args, capture_output=True, text=True, timeout=60)
    assert res.returncode == 1 and "absent.v" in res.stderr
    assert not (tmp_path / "x.spice").exists()
