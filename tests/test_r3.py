"""r3.py: least |Vds| - Vdsat a device over the R3 operating points.

tests/cases/r3_two_points.log is hand-written: device xa has margins 400 and
130 mV (least at the second point), xb 100 and 280 mV (least at the first, a
PMOS with negative vds), xc 350 and 400 mV.
"""

import shutil

from conftest import case, fails, passes

import r3


def test_known_margins_and_order(run, capsys):
    res = run("r3", case("r3_two_points.log"))
    figs = passes(res)
    assert figs == {"points": 2.0, "devices": 3.0}
    lines = [ln for ln in res.err.splitlines() if " margin " in ln]
    assert [ln.split()[1].split(".")[1] for ln in lines] == ["xb", "xa", "xc"]
    assert "margin 100 mV  at ipad=-20u  Id -2.000 uA" in lines[0]     # first point
    assert "margin 130 mV  at ipad=+20u  Id 20.000 uA" in lines[1]     # second point
    assert "margin 350 mV  at ipad=-20u" in lines[2]


def test_device_lines_stay_off_stdout(run):
    res = run("r3", case("r3_two_points.log"))
    passes(res)
    assert sorted(res.figures) == ["devices", "points"]


def _copy(tmp_path, edit):
    text = open(case("r3_two_points.log")).read()
    p = tmp_path / "log"
    p.write_text(edit(text))
    return str(p)


def test_device_missing_at_a_point_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t[:t.rindex("     device  m.xc")])
    fails(run("r3", path), "missing at point")


def test_garbled_number_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("0.25", "0.2x5", 1))
    fails(run("r3", path), "not a number")


def test_short_table_line_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("-0.50", "", 1))
    fails(run("r3", path), "values for")


def test_no_point_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("R3POINT", "POINT"))
    fails(run("r3", path), "no R3POINT")


def test_missing_log_fails(run, tmp_path):
    fails(run("r3", str(tmp_path / "absent.log")), "no such file")


def test_name_cut_to_a_repeat_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("m.xc.msky130_fd_pr__nfet_01v8",
                                               "m.xa.msky130_fd_pr__nfet_01v8", 1))
    fails(run("r3", path), "named twice")
