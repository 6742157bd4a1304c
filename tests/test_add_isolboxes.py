import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import add_isolboxes  # noqa: E402
from add_isolboxes import LayoutError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "add_isolboxes"
NETLIST = (CASES / "magic.spice").read_text()


def box(cell, layout, pair, x1, y1, x2, y2):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layout, number, text, x, y):
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def gds(path, ring_net="b", well_net="a", substrate_net="vss", ring_contact=True, x=0.0, layout=None):
    """One isolbox 12 um wide and 8 um high at x, its ring and p-well tie each on a labelled Metal1 strap."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.create_cell("cell")
    cell = layout.top_cell()
    outer = db.DBox(x, 0, x + 12, 8)
    nwell = db.Region(outer.to_itype(layout.dbu)) - db.Region(outer.enlarged(-1.05, -1.05).to_itype(layout.dbu))
    cell.shapes(layout.layer(31, 0)).insert(nwell)
    box(cell, layout, (32, 0), x + 0.4, 0.4, x + 11.6, 7.6)
    ring = db.Region(outer.enlarged(-0.24, -0.24).to_itype(layout.dbu)) - db.Region(outer.enlarged(-0.81, -0.81).to_itype(layout.dbu))
    cell.shapes(layout.layer(1, 0)).insert(ring)
    if ring_contact:
        box(cell, layout, (6, 0), x + 4, 7.4, x + 4.16, 7.56)
        box(cell, layout, (8, 0), x + 3.9, 7.3, x + 4.3, 9.5)
        if ring_net:
            label(cell, layout, 8, ring_net, x + 4.1, 9.3)
    for left, net in ((x + 3, well_net), (x - 3, substrate_net)):  # taps inside and outside
        box(cell, layout, (1, 0), left, 3, left + 1, 4)
        box(cell, layout, (14, 0), left - 0.1, 2.9, left + 1.1, 4.1)
        box(cell, layout, (6, 0), left + 0.4, 3.4, left + 0.56, 3.56)
        box(cell, layout, (8, 0), left + 0.3, 3.3, left + 0.7, 3.7)
        box(cell, layout, (19, 0), left + 0.4, 3.4, left + 0.59, 3.59)
        box(cell, layout, (10, 0), left + 0.3, 3.3, left + 0.7, 3.7)
        label(cell, layout, 10, net, left + 0.5, 3.5)
    layout.write(str(path))
    return path


def core(path, ring3="nr3"):
    """The core's two isolboxes side by side: M2's ring up a via stack to vbat on Metal5, M3's on ring3."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    gds(path, ring_net="", well_net="d1", layout=layout)
    gds(path, ring_net=ring3, well_net="d2", x=20.0, layout=layout)
    for number, pair in enumerate([(19, 0), (29, 0), (49, 0), (66, 0)]):
        box(cell, layout, pair, 4.0, 9.0, 4.2, 9.2)
        box(cell, layout, [(10, 0), (30, 0), (50, 0), (67, 0)][number], 3.9, 8.9, 4.3, 9.3)
    box(cell, layout, (67, 0), 3.9, 8.9, 30.0, 10.0)
    label(cell, layout, 67, "vbat", 29.0, 9.5)
    layout.write(str(path))
    return path


def test_drawn(tmp_path):
    assert add_isolboxes.drawn(str(gds(tmp_path / "one.gds")), "cell") == [("a", "b", "vss", 8.0, 12.0)]


def test_added(tmp_path):
    output = tmp_path / "out.spice"
    assert add_isolboxes.main([str(gds(tmp_path / "one.gds")), str(CASES / "magic.spice"), str(output),
                               "--top", "cell", "--names", "xiso"]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == "* cell, extracted by Magic, with isolboxes added by layout/add_isolboxes.py"
    assert lines[-2:] == ["xiso a b vss isolbox w=8u l=12u", ".ends cell"]
    assert "Cw0 a b 1e-15" in lines


def test_core_ties(tmp_path):
    found = add_isolboxes.drawn(str(core(tmp_path / "core.gds")), "cell")
    assert found == [("d1", "vbat", "vss", 8.0, 12.0), ("d2", "nr3", "vss", 8.0, 12.0)]


def test_core_ring_on_source(tmp_path):
    with pytest.raises(LayoutError, match="isolbox 2 .* both on d2"):
        add_isolboxes.drawn(str(core(tmp_path / "core.gds", ring3="d2")), "cell")


def test_pmos_diffusion_is_no_substrate_tie(tmp_path):
    """A pMOS's p+ diffusion in an n-well of its own, on a net of its own, beside the isolbox."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    path = gds(tmp_path / "one.gds", layout=layout)
    box(cell, layout, (31, 0), 18, 1, 22, 6)
    box(cell, layout, (1, 0), 19, 2, 20, 5)
    box(cell, layout, (14, 0), 18.8, 1.8, 20.2, 5.2)
    box(cell, layout, (6, 0), 19.4, 3.4, 19.56, 3.56)
    box(cell, layout, (8, 0), 19.3, 3.3, 19.7, 3.7)
    label(cell, layout, 8, "t3", 19.5, 3.5)
    layout.write(str(path))
    assert add_isolboxes.drawn(str(path), "cell") == [("a", "b", "vss", 8.0, 12.0)]


def test_ring_on_the_wrong_net(tmp_path):
    assert add_isolboxes.drawn(str(gds(tmp_path / "one.gds", ring_net="g")), "cell")[0][:2] == ("a", "g")


@pytest.mark.parametrize("damage", ["shorted", "open_ring", "unlabelled", "no_isolbox", "wrong_top"])
def test_drawn_refuses(tmp_path, damage):
    path, top = tmp_path / "one.gds", "cell"
    if damage == "shorted":
        gds(path, ring_net="a")
    elif damage == "open_ring":
        gds(path, ring_contact=False)
    elif damage == "unlabelled":
        gds(path, well_net="")
    elif damage == "no_isolbox":
        layout = db.Layout()
        layout.create_cell("cell")
        layout.write(str(path))
    else:
        gds(path)
        top = "other"
    with pytest.raises(LayoutError):
        add_isolboxes.drawn(str(path), top)


@pytest.mark.parametrize("text", ["", "* cell\nX0 a b c sg13_hv_nmos\n", "* cell\n.subckt other a b\n.ends other\n",
                                  "* cell\n.subckt cell a b\nX0 a b c d sg13_hv_nmos\n"])
def test_add_refuses(text):
    with pytest.raises(LayoutError):
        add_isolboxes.add(text, "cell", [("a", "b", "vss", 8.0, 12.0)], ["xiso"])


def test_main_fails_on_missing_input(tmp_path):
    assert add_isolboxes.main([str(tmp_path / "absent.gds"), str(CASES / "magic.spice"), str(tmp_path / "out.spice"),
                               "--top", "cell", "--names", "xiso"]) == 1
    assert not (tmp_path / "out.spice").exists()
