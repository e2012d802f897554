"""headroom.py: least Vds - Vdsat of the judged devices of the named blocks.

tests/cases/headroom_three_points.log is hand-written.  In block xdut.xcc, xma
has margins 400, 180, 130 mV (least at the last point), xmb 100, 250, 280 mV
(least at the first) and xmoff carries pA (left out).  In xdut.xoc, xmc has
350, -50, 400 mV (least at the middle point).  xdut.xbias.xmd sits in triode and
is never judged, since no test names its block.
"""

from conftest import case, fails, passes


def _copy(tmp_path, edit):
    text = open(case("headroom_three_points.log")).read()
    p = tmp_path / "log"
    p.write_text(edit(text))
    return str(p)


def test_known_margin_in_one_block(run):
    res = run("headroom", case("headroom_three_points.log"), "--block", "xdut.xcc")
    assert passes(res) == {"margin_mv": 100.0, "devices": 2.0, "left_out": 1.0}
    judged = [ln for ln in res.err.splitlines() if " margin " in ln]
    assert "xmb" in judged[0] and "at ipad=-20u" in judged[0]
    assert "xma" in judged[1] and "margin 130 mV  at ipad=+20u" in judged[1]
    left = [ln for ln in res.err.splitlines() if "left out" in ln]
    assert len(left) == 1 and "xmoff" in left[0]


def test_worst_over_blocks_in_either_order(run):
    for blocks in (("xdut.xcc", "xdut.xoc"), ("xdut.xoc", "xdut.xcc")):
        argv = [case("headroom_three_points.log")]
        for b in blocks:
            argv += ["--block", b]
        figs = passes(run("headroom", *argv))
        assert figs["margin_mv"] == -50.0
        assert figs["devices"] == 3.0


def test_worst_point_found_whichever_device_comes_first(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("m.xdut.xcc.xma.msky13 m.xdut.xcc.xmb.msky13",
                                               "m.xdut.xcc.xmb.msky13 m.xdut.xcc.xma.msky13"))
    figs = passes(run("headroom", path, "--block", "xdut.xcc"))
    # the columns now belong to the other device: xma 100 mV, xmb 130 mV
    assert figs["margin_mv"] == 100.0


def test_device_run_backwards_reads_negative(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("0.50              0.21", "-0.50              0.21", 1))
    figs = passes(run("headroom", path, "--block", "xdut.xcc"))
    assert figs["margin_mv"] == -600.0


def test_device_on_at_some_points_only_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("2.0e-12", "2.0e-06", 1))
    fails(run("headroom", path, "--block", "xdut.xcc"), "cannot be classified")


def test_block_without_devices_fails(run):
    fails(run("headroom", case("headroom_three_points.log"), "--block", "xdut.xcc",
              "--block", "xdut.xzz"), "no device of block xdut.xzz")


def test_block_with_every_device_off_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("1.0e-05           2.0e-06", "1.0e-12           2.0e-12")
                 .replace("1.5e-05           3.0e-06", "1.5e-12           3.0e-12")
                 .replace("2.0e-05           4.0e-06", "2.0e-12           4.0e-12"))
    fails(run("headroom", path, "--block", "xdut.xcc"), "nothing to judge")


def test_ccii_plus_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("iz=1.9950e-05", "iz=-1.9950e-05")
                 .replace("iz=-1.9960e-05", "iz=1.9960e-05"))
    fails(run("headroom", path, "--block", "xdut.xcc"), "does not convey")


def test_zero_gain_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("iz=1.9950e-05", "iz=1e-10")
                 .replace("iz=-1.9960e-05", "iz=-1e-10"))
    fails(run("headroom", path, "--block", "xdut.xcc"), "does not convey")


def test_half_gain_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("iz=1.9950e-05", "iz=1.0e-05")
                 .replace("iz=-1.9960e-05", "iz=-1.0e-05"))
    fails(run("headroom", path, "--block", "xdut.xcc"), "does not convey")


def test_pad_current_short_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("ipad=2.0001e-05", "ipad=1.9e-05"))
    fails(run("headroom", path, "--block", "xdut.xcc"), "off by more than 2%")


def test_missing_convey_line_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("CONVEY iset=0 ipad=1.0e-09 iz=-1.2e-09\n", ""))
    fails(run("headroom", path, "--block", "xdut.xcc"), "no CONVEY line at point ipad=0")


def test_garbled_convey_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("ipad=1.0e-09", "ipad=1.0e-0x9"))
    fails(run("headroom", path, "--block", "xdut.xcc"), "not a number")


def test_garbled_table_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("0.21", "0.2x1", 1))
    fails(run("headroom", path, "--block", "xdut.xcc"), "not a number")


def test_name_cut_to_a_repeat_fails(run, tmp_path):
    path = _copy(tmp_path, lambda t: t.replace("m.xdut.xcc.xmoff.msk", "m.xdut.xcc.xma.msky13"))
    fails(run("headroom", path, "--block", "xdut.xcc"), "named twice")


def test_no_block_given_fails(run):
    fails(run("headroom", case("headroom_three_points.log")), "bad arguments")


def test_missing_log_fails(run, tmp_path):
    fails(run("headroom", str(tmp_path / "absent.log"), "--block", "xdut.xcc"), "no such file")
