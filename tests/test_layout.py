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


@pytest.mark.parametrize("block", ["bias", "ccii_oc"])
def test_block_scripts_write_their_gds(tmp_path, block):
    gds = tmp_path / f"{block}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{block}.py"), str(gds)], check=True)
    layout = klayout.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [block]
