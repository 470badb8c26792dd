import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent


def test_limiter_layout_is_one_cell_with_its_ports_on_metal2(tmp_path):
    target = tmp_path / "limiter.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "limiter.py"), str(target)], check=True)
    library = gdstk.read_gds(target)
    assert [cell.name for cell in library.top_level()] == ["limiter"]
    labels = {(label.text, label.layer, label.texttype) for label in library.top_level()[0].labels}
    assert labels == {("vstore", 69, 5), ("vss", 69, 5)}


def test_limiter_picture_is_small(tmp_path):
    target = tmp_path / "limiter.png"
    subprocess.run([sys.executable, str(ROOT / "layout" / "limiter.py"), str(target)], check=True)
    assert 5_000 < target.stat().st_size < 150_000
