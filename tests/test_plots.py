import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.raw import write_raw

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

PNG = b"\x89PNG\r\n\x1a\n"


def write_sweeps(root, corners=plots.CORNERS):
    pin = np.arange(-30.0, 7.0, 3.0)
    for corner in corners:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        for offset, name in ((0.0, "high"), (-9.0, "low")):
            gain = 15.0 + offset - 0.1 * np.maximum(pin + 10.0, 0.0) ** 1.5
            lines = ["# pin_dbm pout_dbm gain_db phase_deg istack_ma idrv_ma eff_pct overdrive"]
            lines += [f"point {p:.4f} {p + g:.6f} {g:.6f} {280.0 + 0.5 * (p + 30):.6f} 2.5 2.8 {1.0 + p + 30:.6f} 0"
                      for p, g in zip(pin, gain)]
            (folder / f"sweep_{name}.txt").write_text("\n".join(lines) + "\n")


def write_log(root, corner, rotation_line):
    folder = root / "spec" / "high" / corner
    folder.mkdir(parents=True)
    path = folder / "post.log"
    path.write_text(f"# vpeak_v from vds of xpa.xdrv.xcas\n{rotation_line}pout_dbm = 15.24\n")
    return path


# MODEL SWEEPS

def test_power_and_ampm_pictures(tmp_path):
    write_sweeps(tmp_path / "sweeps")
    tables, folders = plots.read_sweeps(str(tmp_path / "sweeps"))
    assert len(folders) == 5
    for draw, name in ((plots.draw_power, "plot_power.png"), (plots.draw_ampm, "plot_ampm.png")):
        draw(tables, str(tmp_path / name))
        assert (tmp_path / name).read_bytes().startswith(PNG)


def test_missing_corner_stops_everything(tmp_path, capsys):
    write_sweeps(tmp_path / "sweeps", plots.CORNERS[:-1])
    with pytest.raises(MeasureError, match="ff_hot"):
        plots.read_sweeps(str(tmp_path / "sweeps"))

    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["--sweeps", str(tmp_path / "sweeps"), "--run", str(tmp_path / "run"), "--out", str(out)]) == 1
    assert "ff_hot" in capsys.readouterr().err
    assert not list(out.iterdir())


# S-PARAMETERS

def test_sparams_need_every_corner(tmp_path):
    folder = tmp_path / "run" / "spec" / "stability" / "tt"
    folder.mkdir(parents=True)
    frequency = np.geomspace(1e8, 1e10, 41)
    constant = np.ones_like(frequency, dtype=complex)
    write_raw(str(folder / "sp_high.raw"), ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"],
              [frequency + 0j, 0.3 * constant, 0.05j * constant, -3.0 * constant, 0.2 * constant], "AC Analysis")

    with pytest.raises(MeasureError, match="ss_cold"):
        plots.read_sparams(str(tmp_path / "run"))
    curves, _ = plots.read_sparams(str(tmp_path / "run"), ["tt"])
    plots.draw_sparams(curves, str(tmp_path / "plot_sparams.png"))
    assert (tmp_path / "plot_sparams.png").read_bytes().startswith(PNG)


# STAGE ROTATIONS

def test_rotations_read_from_exact_corner_folder(tmp_path):
    for corner in plots.CORNERS:
        write_log(tmp_path, corner, "# stage rotations -36.68 -38.06 21.08 deg\n")
    write_log(tmp_path, "tt_vdd_3.6", "# stage rotations 1 2 3 deg\n")
    rotations, _ = plots.read_rotations(str(tmp_path))
    assert list(rotations) == plots.CORNERS
    assert rotations["tt"] == [-36.68, -38.06, 21.08]


def test_log_without_rotation_line_fails(tmp_path):
    path = write_log(tmp_path, "tt", "")
    with pytest.raises(MeasureError, match="0 stage rotation lines"):
        plots.stage_rotations(str(path))


@pytest.mark.parametrize("line", ["# stage rotations -36.68 -38.06 deg", "# stage rotations -36.68 x 21.08 deg",
                                  "# stage rotations -36.68 -38.06 21.08"])
def test_garbled_rotation_line_fails(tmp_path, line):
    path = write_log(tmp_path, "tt", line + "\n")
    with pytest.raises(MeasureError, match="unreadable line"):
        plots.stage_rotations(str(path))
