import subprocess
import sys
from pathlib import Path

import klayout.db as klayout
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import devices  # noqa: E402


def test_cuts_centred_at_their_pitch():
    assert devices.cuts(0, 1.0) == pytest.approx([0.055, 0.415, 0.775])
    assert devices.cuts(2.0, 2.42, margin=0.06) == pytest.approx([2.125])


def test_cuts_keep_the_margin():
    low = devices.cuts(0, 1.12, margin=0.06)
    assert low[0] >= 0.06 and 1.12 - (low[-1] + devices.CUT) >= 0.06


def test_nets_closer_than_their_spacing_are_found():
    drawing = devices.Drawing("near")
    drawing.rect("m1", 0, 0, 1, 0.3, "a")
    drawing.rect("m1", 0, 0.4, 1, 0.7, "b")
    drawing.rect("m1", 0, 0.84, 1, 1.1, "c")
    drawing.rect("m1", 0, 1.1, 1, 1.4, "c")
    found = drawing.shorts()
    assert len(found) == 1 and "a and b" in found[0]


def test_other_layers_do_not_clash():
    drawing = devices.Drawing("apart")
    drawing.rect("m1", 0, 0, 1, 1, "a")
    drawing.rect("m2", 0, 0, 1, 1, "b")
    assert drawing.shorts() == []


def test_diode_joins_gate_and_drain_only():
    drawing = devices.Drawing("diode")
    device = devices.Mos(drawing, "nfet_01v8", 0, 0, 2, 4, ("d", "d", "s"), gate="bottom", diode=True)
    metal = klayout.Region(drawing.cell.shapes(drawing.layout.layer(68, 20))).merged()
    dbu = drawing.layout.dbu
    pieces = {n: piece for n, piece in enumerate(metal.each())}

    def piece_at(x, y):
        point = klayout.DPoint(x, y).to_itype(dbu)
        return next(n for n, piece in pieces.items() if piece.inside(point))

    gate = piece_at(device.gate.x, (device.gate.y1 + device.gate.y2) / 2)
    assert piece_at(device.drain.x, 1.0) == gate
    assert piece_at(device.source.x, 1.0) != gate
    assert drawing.shorts() == []


def test_row_takes_a_gap_after_each_device():
    drawing = devices.Drawing("gaps")
    spec = (1, 0.5, ("d", "g", "s"), False)
    placed = devices.row(drawing, "nfet_01v8", 0, 0, [spec] * 3, "bottom", [1.2, 0.6, 0.6])
    lefts = [device.diff_box.left for device in placed]
    assert lefts == pytest.approx([0, 1.08 + 1.2, 2 * 1.08 + 1.8])


def test_tap_strip_keeps_its_own_implant():
    drawing = devices.Drawing("holes")
    spec = (4, 1, ("d", "g", "s"), False)
    placed = devices.row(drawing, "nfet_01v8", 0, 0, [spec] * 2, "bottom", [1.2, 0.6])
    middle = (placed[0].diff_box.right + placed[1].diff_box.left) / 2
    strip = devices.tap(drawing, "VSS", "p", middle - 0.145, -1.2, middle + 0.145, 4)
    devices.implants(drawing, "nfet_01v8", placed, [strip])

    def region(layer):
        return klayout.Region(drawing.cell.shapes(drawing.layout.layer(*devices.LAYERS[layer]))).merged()

    assert (region("nsdm") & region("psdm")).is_empty()
    assert (region("tap") - region("psdm")).is_empty()
    assert (region("diff") - region("nsdm")).is_empty()


def test_ring_without_metal_is_joined_by_its_terminal():
    drawing = devices.Drawing("bare")
    box = devices.ring(drawing, "VB", 0, 0, 4, 6, "n", metal=False)
    assert klayout.Region(drawing.cell.shapes(drawing.layout.layer(68, 20))).is_empty()
    assert klayout.Region(drawing.cell.shapes(drawing.layout.layer(67, 44))).is_empty()
    terminal = devices.ring_terminal(drawing, "VB", box)
    terminal.to(box.top + 1.0)
    metal = klayout.Region(drawing.cell.shapes(drawing.layout.layer(68, 20))).merged()
    contacts = klayout.Region(drawing.cell.shapes(drawing.layout.layer(67, 44)))
    assert metal.count() == 1 and not contacts.is_empty()
    assert (contacts - klayout.Region(drawing.cell.shapes(drawing.layout.layer(67, 20)))).is_empty()


@pytest.mark.parametrize("block", ["bias", "ccii_oc", "ccii"])
def test_block_scripts_write_their_gds(tmp_path, block):
    gds = tmp_path / f"{block}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{block}.py"), str(gds)], check=True)
    layout = klayout.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [block]
