import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent


def _drawn(tmp_path, name):
    target = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{name}.py"), str(target)], check=True)
    return gdstk.read_gds(target)


def test_limiter_layout_is_one_cell_with_its_ports_on_metal2(tmp_path):
    library = _drawn(tmp_path, "limiter")
    assert [cell.name for cell in library.top_level()] == ["limiter"]
    labels = {(label.text, label.layer, label.texttype) for label in library.top_level()[0].labels}
    assert labels == {("vstore", 69, 5), ("vss", 69, 5)}


def test_limiter_picture_is_small(tmp_path):
    target = tmp_path / "limiter.png"
    subprocess.run([sys.executable, str(ROOT / "layout" / "limiter.py"), str(target)], check=True)
    assert 5_000 < target.stat().st_size < 150_000


def test_multiplier_layout_is_one_cell_with_its_ports_on_metal(tmp_path):
    library = _drawn(tmp_path, "multiplier")
    assert [cell.name for cell in library.top_level()] == ["multiplier"]
    labels = {(label.text, label.layer, label.texttype) for label in library.top_level()[0].labels}
    assert labels == {("rf", 70, 5), ("vstore", 68, 5), ("vss", 68, 5)}


def test_multiplier_draws_every_capacitor_and_gate_of_the_chain(tmp_path):
    cell = _drawn(tmp_path, "multiplier").top_level()[0]
    capm = [p for p in cell.polygons if (p.layer, p.datatype) == (89, 44)]
    gates = [p for p in cell.polygons if (p.layer, p.datatype) == (66, 20)]
    assert len(capm) == 5
    assert len(gates) == 16 + 10
