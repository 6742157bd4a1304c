import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import wide_space  # noqa: E402

LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}


def gds(path, boxes, layer="M5"):
    """One top cell holding the boxes, in um, on one metal."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plates")
    for box in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path, capsys, *extra):
    code = wide_space.main([path, *extra])
    return code, capsys.readouterr()


def plates(gap, width=12.0, run_length=40.0):
    """Two plates one above the other, each width high and at least 20 um long, gap apart, the upper one
    shifted right so that they face each other over run_length."""
    length = max(20.0, run_length)
    shift = length - run_length
    return [(0, 0, length, width), (shift, width + gap, shift + length, 2 * width + gap)]


# KNOWN ANSWERS

def test_two_wide_plates_too_close(tmp_path, capsys):
    code, out = run(gds(tmp_path / "a.gds", plates(0.4)), capsys)
    assert code == 1
    assert "M5.f: 0.400 um, under 0.6 um beside a line wider than 10 um over 40.00 um, at (20.00, 12.20)" in out.out
    assert "1 below" in out.out


def test_two_wide_plates_at_the_rule(tmp_path, capsys):
    code, out = run(gds(tmp_path / "a.gds", plates(0.6)), capsys)
    assert code == 0, out.out
    assert "0 below" in out.out


@pytest.mark.parametrize("metal", ["M2", "M3", "M4", "M5"])
def test_every_upper_metal(tmp_path, capsys, metal):
    code, out = run(gds(tmp_path / "a.gds", plates(0.4), metal), capsys)
    assert code == 1
    assert f"{metal}.f: 0.400 um" in out.out
    assert out.out.count(" um, under ") == 1


def test_metal1_wide_rule(tmp_path, capsys):
    code, out = run(gds(tmp_path / "a.gds", plates(0.5), "M1"), capsys)
    assert code == 1
    assert "M1.f: 0.500 um, under 0.6 um" in out.out


# EITHER SIDE WIDE

@pytest.mark.parametrize("strip", [(0, 12.4, 40, 14.4), (0, -2.4, 40, -0.4)])
def test_narrow_strip_above_or_below_a_wide_plate(tmp_path, capsys, strip):
    code, out = run(gds(tmp_path / "a.gds", [(0, 0, 40, 12), strip]), capsys)
    assert code == 1
    assert "M5.f: 0.400 um" in out.out


# WIDTH AND RUN THRESHOLDS

@pytest.mark.parametrize("width, run_length, misses", [(9.0, 40.0, 0), (11.0, 40.0, 1), (12.0, 9.0, 0), (12.0, 11.0, 1)])
def test_width_and_run_thresholds(tmp_path, capsys, width, run_length, misses):
    code, out = run(gds(tmp_path / "a.gds", plates(0.4, width=width, run_length=run_length)), capsys)
    assert code == misses, out.out
    assert out.out.count("M5.f: 0.400 um") == misses


def test_narrower_rule_for_half_micron_lines(tmp_path, capsys):
    lines = [(0, 0, 5, 0.5), (0, 0.7, 5, 1.2)]
    code, out = run(gds(tmp_path / "a.gds", lines), capsys)
    assert code == 1
    assert "M5.e: 0.200 um, under 0.24 um beside a line wider than 0.39 um over 5.00 um" in out.out
    code, out = run(gds(tmp_path / "b.gds", [(0, 0, 5, 0.5), (0, 0.75, 5, 1.25)]), capsys)
    assert code == 0, out.out


# INPUTS THAT MUST FAIL

def test_missing_gds(tmp_path, capsys):
    code, out = run(str(tmp_path / "none.gds"), capsys)
    assert code == 2
    assert "no GDS" in out.err


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a stream file\n")
    code, out = run(str(path), capsys)
    assert code == 2


def test_empty_gds(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(path))
    code, out = run(str(path), capsys)
    assert code == 2
    assert "0 top cells" in out.err


def test_missing_rule_value(tmp_path, capsys):
    values = json.loads((Path(wide_space.os.environ.get("PDK_ROOT", "/opt/pdk")) / wide_space.RULE_FILE).read_text())
    del values["drc_rules"]["Mn_f_cr"]
    kit = tmp_path / "kit"
    rule_file = kit / wide_space.RULE_FILE
    rule_file.parent.mkdir(parents=True)
    rule_file.write_text(json.dumps(values))
    code, out = run(gds(tmp_path / "a.gds", plates(0.6)), capsys, "--pdk-root", str(kit))
    assert code == 2
    assert "Mn_f" in out.err


def test_missing_rule_file(tmp_path, capsys):
    code, out = run(gds(tmp_path / "a.gds", plates(0.6)), capsys, "--pdk-root", str(tmp_path))
    assert code == 2
    assert "no rule values" in out.err
