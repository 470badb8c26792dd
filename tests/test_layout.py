import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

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
    # the schematic's odd count n: n - 1 capacitors and a stacked pair of gates a diode
    from carvest import chain
    count = len(chain.stage_nodes((ROOT / "spice" / "multiplier.spice").read_text())) + 1
    assert count == 7
    assert len(capm) == count - 1
    assert len(gates) == 2 * count


def _inside(inner, outer):
    (ix0, iy0), (ix1, iy1) = inner
    (ox0, oy0), (ox1, oy1) = outer
    return ox0 < ix0 and oy0 < iy0 and ix1 < ox1 and iy1 < oy1


def test_multiplier_rings_the_first_diode_apart_from_the_vstore_well(tmp_path):
    cell = _drawn(tmp_path, "multiplier").top_level()[0]
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    first = min(shapes[(66, 20)], key=lambda p: p.bounding_box()[0][0]).bounding_box()

    # n-well pieces round the first diode, the inner one first
    wells = gdstk.boolean(shapes[(64, 20)], [], "or")
    rings = sorted((w.bounding_box() for w in wells if _inside(first, w.bounding_box())),
                   key=lambda box: box[1][0] - box[0][0])
    assert len(rings) == 2
    inner, outer = rings
    assert _inside(inner, outer)

    # the first diode's own p+ ring and the guard ring lie between the two wells
    ptaps = gdstk.boolean(shapes[(65, 44)], shapes[(94, 20)], "and")
    between = [t for t in ptaps if _inside(inner, t.bounding_box()) and _inside(t.bounding_box(), outer)]
    assert len(between) == 2

    # the vstore well keeps its distance from the first diode
    (gx0, gy0), (gx1, gy1) = first
    (ox0, oy0), (ox1, oy1) = outer
    assert min(gx0 - ox0, gy0 - oy0, ox1 - gx1, oy1 - gy1) > 10.0


REGULATOR = ("reference", "amplifier", "follower", "divider", "comparator")
METAL_LABELS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def _ports(name):
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    line = next(raw for raw in text.splitlines() if raw.lower().startswith(f".subckt {name}"))
    return set(line.split()[2:])


@pytest.mark.parametrize("name", REGULATOR)
def test_regulator_block_is_one_cell_with_every_port_on_metal(tmp_path, name):
    library = _drawn(tmp_path, name)
    assert [cell.name for cell in library.top_level()] == [name]
    labels = library.top_level()[0].labels
    assert {label.text for label in labels} == _ports(name)
    assert all((label.layer, label.texttype) in METAL_LABELS for label in labels)


# a listed miss: the comparator's tap is in two pieces, one round its lower part and one round
# its upper part, and neither spans the cell
RINGS = [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="tap ring in two pieces"))
         if name == "comparator" else name for name in REGULATOR]


@pytest.mark.parametrize("name", RINGS)
def test_regulator_block_is_ringed_by_a_substrate_tap(tmp_path, name):
    cell = _drawn(tmp_path, name).top_level()[0]
    ptaps = [p for p in cell.polygons if (p.layer, p.datatype) == (65, 44)]
    (x0, y0), (x1, y1) = cell.bounding_box()
    # one joined piece of tap whose outline spans the cell, within a micron of each side
    pieces = [piece.bounding_box() for piece in gdstk.boolean(ptaps, [], "or")]
    assert any(px0 - x0 < 1.0 and x1 - px1 < 1.0 and py0 - y0 < 1.0 and y1 - py1 < 1.0
               for (px0, py0), (px1, py1) in pieces)


# the divider's first cut is not yet clean, so its schematic keeps its wire estimates
@pytest.mark.parametrize("name", [name for name in REGULATOR if name != "divider"])
def test_regulator_block_schematic_has_no_ideal_wire_loads(name):
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    assert not [raw for raw in text.splitlines() if raw.lower().startswith("cw_")]
