"""Tests of the implant enclosure check, on the drawn line and on a copy with a planted bug."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import implant_check  # noqa: E402

FAULTS = Path(__file__).parent / "faults"
CASES = Path(__file__).parent / "cases"


def draw(root, out):
    """Run the layout script of the tree at root; returns the paths of the line and the half-cell."""
    gds = out / "delay_line.gds"
    subprocess.run([sys.executable, str(root / "layout" / "delay_line.py"), str(gds)], check=True,
                   capture_output=True)
    return gds, out / "delay_line_half.gds"


def test_drawn_line_has_no_miss(tmp_path):
    line, half = draw(ROOT, tmp_path)
    for path in (line, half):
        found = implant_check.misses(str(path))
        assert set(found) == {"nsd.5a", "psd.5a"}
        assert all(rows == [] for rows in found.values()), found
    assert implant_check.main([str(line), str(half)]) == 0


def test_planted_short_implant_is_found(tmp_path):
    # Copy the layout script and the half-cell it reads, then apply the deliberate test bug
    tree = tmp_path / "tree"
    (tree / "layout").mkdir(parents=True)
    (tree / "cells").mkdir()
    shutil.copy(ROOT / "layout" / "delay_line.py", tree / "layout")
    shutil.copy(ROOT / "cells" / "delay_line_half.sp", tree / "cells")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tree), "-i", str(FAULTS / "implant_short.patch")],
                   check=True)
    line, half = draw(tree, tmp_path)
    line_found, half_found = implant_check.misses(str(line)), implant_check.misses(str(half))
    assert len(line_found["nsd.5a"]) == 16
    assert len(half_found["nsd.5a"]) == 1
    x, y, gap = half_found["nsd.5a"][0]
    assert gap == pytest.approx(0.115, abs=0.002)
    assert 2.37 < y < 2.485          # between the diffusion's top and the implant's
    for found in (line_found, half_found):
        assert found["psd.5a"] == []
    assert implant_check.main([str(half)]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        implant_check.misses(str(tmp_path / "none.gds"))
    assert implant_check.main([str(tmp_path / "none.gds")]) == 2
    assert implant_check.main([]) == 2


def test_garbled_file_fails():
    path = CASES / "garbled_layout.txt"
    with pytest.raises(ValueError, match="not readable"):
        implant_check.misses(str(path))
    assert implant_check.main([str(path)]) == 2


def test_layout_without_diffusion_fails(tmp_path):
    import klayout.db as kdb
    layout = kdb.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(93, 44)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "no_diff.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no diffusion"):
        implant_check.misses(str(path))
