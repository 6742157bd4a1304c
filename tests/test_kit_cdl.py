import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import kit_cdl  # noqa: E402

SCHEMATIC = """* core
.subckt core a b vss
xm1 a g vss vss sg13_hv_nmos w=10u l=0.45u ng=1   ; note
xr1 a b vss rppd w=1u l=20u
xc1 b vss cap_cmim w=5u l=5u
xiso a b vss isolbox w=8u l=12u
.ends
"""


def test_convert():
    lines = kit_cdl.convert(SCHEMATIC).splitlines()
    assert lines[2:6] == ["Mm1 a g vss vss sg13_hv_nmos w=10u l=0.45u ng=1", "Rr1 a b vss rppd w=1u l=20u",
                          "Cc1 b vss cap_cmim w=5u l=5u", "Diso a b vss isolbox w=8u l=12u"]


@pytest.mark.parametrize("text", ["* core\nxm1 a b c d sg13_hv_nmos\n", SCHEMATIC.replace("rppd", "myres")])
def test_convert_refuses(text):
    with pytest.raises(ValueError):
        kit_cdl.convert(text)


def test_main_fails_on_missing_file(tmp_path):
    assert kit_cdl.main([str(tmp_path / "absent.sp"), str(tmp_path / "out.cdl")]) == 1
