import sys
import types
from pathlib import Path

import numpy as np
import pytest

from carvest import ook
from carvest.measure import MeasureError
from carvest.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
US = 1e-6

# transistor rail: a 50 mV dip in gap 1, a 60 mV overshoot and a deeper 70 mV undershoot after
# return 1, a 100 mV dip in gap 2 and a 40 mV overshoot after return 2
TRANSISTOR_RAIL = [(0, 1.20), (2, 1.20), (3.5, 1.15), (4, 1.20), (4.5, 1.26), (5, 1.20), (6, 1.13),
                   (7, 1.20), (9, 1.20), (13, 1.10), (14, 1.20), (14.5, 1.24), (15, 1.20), (20, 1.20)]
MODEL_RAIL = [(0, 1.20), (2, 1.20), (3.5, 1.17), (4, 1.20), (4.5, 1.21), (5, 1.20), (6, 1.19),
              (7, 1.20), (9, 1.20), (13, 1.14), (14, 1.20), (14.5, 1.22), (15, 1.20), (20, 1.20)]
STORAGE = [(0, 2.8), (2, 2.8), (4, 2.3), (4.5, 2.8), (9, 2.8), (14, 1.8), (15, 2.8), (20, 2.8)]
PG_HIGH = [(0, 1.2), (20, 1.2)]
# power-good crosses 0.6 V at 12.00 us going down and at 14.20 us going up
PG_DROP = [(0, 1.2), (11.99, 1.2), (12.01, 0.0), (14.19, 0.0), (14.21, 1.2), (20, 1.2)]


def _trace(rail, vstore=STORAGE, pg=PG_HIGH, fine=True):
    knots = sorted({t for t, _ in rail} | {t for t, _ in vstore} | {t for t, _ in pg})
    t = np.union1d(np.linspace(0, 20, 4001), knots) if fine else np.array(knots, dtype=float)

    def at(points):
        return np.interp(t, [p[0] for p in points], [p[1] for p in points])

    return {"time": t * US, "vstore": at(vstore), "rail": at(rail), "pg": at(pg)}


def _transistors():
    return _trace(TRANSISTOR_RAIL, pg=PG_DROP)


def _model():
    return _trace(MODEL_RAIL, fine=False)


# the pattern

def _flat(pairs):
    return [value for pair in pairs for value in pair]


def test_pattern_keys_the_carrier_off_twice_in_20_us():
    times = [0, 2, 2.01, 4, 4.01, 9, 9.01, 14, 14.01, 20]
    assert [t for t, _ in ook.ENVELOPE] == pytest.approx([t * US for t in times])
    assert [p for _, p in ook.ENVELOPE] == [-6, -6, None, None, -6, -6, None, None, -6, -6]
    assert ook.STOP == pytest.approx(20 * US)
    assert round(ook.STOP * 900e6) == 18000
    assert _flat(ook.gaps(ook.ENVELOPE)) == pytest.approx([2 * US, 4 * US, 9 * US, 14 * US])
    assert _flat(ook.windows(ook.ENVELOPE)) == pytest.approx([2 * US, 4 * US, 9 * US, 9 * US, 14 * US, 20 * US])


@pytest.mark.parametrize("segments", [
    ((False, 2 * US), (True, 2 * US)),
    ((True, 2 * US), (False, 2 * US)),
    ((True, 2 * US), (False, 5e-9), (True, 2 * US)),
    (),
])
def test_pattern_must_start_and_end_on_with_segments_longer_than_an_edge(segments):
    with pytest.raises(MeasureError):
        ook.keyed(segments)


@pytest.mark.parametrize("envelope", [
    [(0, -6), (1 * US, -6), (1.01 * US, None)],
    [(0, None), (1 * US, None), (1.01 * US, -6)],
    [(0, -6), (2 * US, -6), (1 * US, None), (3 * US, -6)],
    [],
])
def test_gaps_reject_an_envelope_off_at_an_end_or_running_backwards(envelope):
    with pytest.raises(MeasureError):
        ook.gaps(envelope)


# figures of one trace

def test_figures_of_a_known_transistor_trace():
    found = ook.figures(_transistors())
    assert found["rail_before"] == pytest.approx(1.20, abs=1e-9)
    first, second = found["gaps"]
    assert first["rail_min"] == pytest.approx(1.15, abs=1e-9)
    assert first["vstore_min"] == pytest.approx(2.3, abs=1e-9)
    assert first["rail_peak"] == pytest.approx(1.26, abs=1e-9)
    assert first["rail_after"] == pytest.approx(1.13, abs=1e-9)
    assert first["pg_low"] == 0
    assert second["rail_min"] == pytest.approx(1.10, abs=1e-9)
    assert second["vstore_min"] == pytest.approx(1.8, abs=1e-9)
    assert second["rail_peak"] == pytest.approx(1.24, abs=1e-9)
    assert second["rail_after"] == pytest.approx(1.20, abs=1e-9)
    assert second["pg_low"] == pytest.approx(2.2 * US, rel=1e-6)
    assert _flat(found["pg_low"]) == pytest.approx([12 * US, 14.2 * US], rel=1e-6)


def test_coarse_trace_gives_its_extremes_between_samples():
    # the model's samples are only its corners, so the windows' ends are interpolated
    found = ook.figures(_model())
    assert [g["rail_min"] for g in found["gaps"]] == pytest.approx([1.17, 1.14], abs=1e-9)
    assert [g["rail_peak"] for g in found["gaps"]] == pytest.approx([1.21, 1.22], abs=1e-9)
    assert [g["rail_after"] for g in found["gaps"]] == pytest.approx([1.19, 1.20], abs=1e-9)


def test_bench_prints_a_gap_low_time_only_where_pg_falls():
    printed = ook.bench_figures(_transistors())
    assert "gap1_pg_low_us" not in printed
    assert printed["gap2_pg_low_us"] == pytest.approx(2.2, rel=1e-6)
    assert printed["return1_rail_peak"] == pytest.approx(1.26, abs=1e-9)
    assert printed["return1_rail_min"] == pytest.approx(1.13, abs=1e-9)
    assert printed["gap1_rail_min"] == pytest.approx(1.15, abs=1e-9)
    assert printed["gap2_vstore_min"] == pytest.approx(1.8, abs=1e-9)


def test_pg_low_at_either_end_of_a_trace():
    t = np.array([0, 1, 2, 3, 4, 5]) * US
    pg = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    intervals = ook.low_intervals(t, pg)
    assert len(intervals) == 2
    assert intervals[0] == pytest.approx((0, 1.5 * US))
    assert intervals[1][0] == pytest.approx(3.5 * US) and intervals[1][1] is None
    assert ook.low_time(intervals, 1 * US, 5 * US) == pytest.approx(2 * US)


# model against transistors

def test_comparison_of_known_traces():
    result = ook.compare(_model(), _transistors())
    first, second = result["gaps"]
    assert first["rail_min"]["difference"] == pytest.approx(0.020, abs=1e-9)
    assert first["rail_peak"]["difference"] == pytest.approx(-0.050, abs=1e-9)
    assert first["rail_after"]["difference"] == pytest.approx(0.060, abs=1e-9)
    assert second["rail_min"]["difference"] == pytest.approx(0.040, abs=1e-9)
    assert second["rail_peak"]["difference"] == pytest.approx(-0.020, abs=1e-9)
    assert second["rail_min"]["model"] == pytest.approx(1.14, abs=1e-9)
    assert second["rail_min"]["transistors"] == pytest.approx(1.10, abs=1e-9)
    assert second["pg_low"]["difference"] == pytest.approx(-2.2 * US, rel=1e-6)
    assert result["pg_low"]["model"] == []
    assert result["largest"] == pytest.approx({"difference": 0.060, "time": 6 * US})


def test_largest_difference_keeps_its_sign_in_either_order():
    assert ook.compare(_transistors(), _model())["largest"] == pytest.approx(
        {"difference": -0.060, "time": 6 * US})
    # a lower model peak after return 1 (-80 mV) outweighs the +60 mV undershoot
    flat = [(t, 1.18) if t == 4.5 else (t, v) for t, v in MODEL_RAIL]
    assert ook.compare(_trace(flat), _transistors())["largest"] == pytest.approx(
        {"difference": -0.080, "time": 4.5 * US})
    assert ook.compare(_transistors(), _trace(flat))["largest"] == pytest.approx(
        {"difference": 0.080, "time": 4.5 * US})


def test_misses_name_the_overshoot_and_the_pg_drop():
    found = ook.misses(ook.compare(_model(), _transistors()))
    text = " ".join(found)
    assert "After return 1 at 4.00 us" in text and "misses the rail's overshoot" in text
    assert "60.0 mV above its level before the gaps" in text
    assert "In gap 2 the model's rail falls to 1.1400 V and the transistors' to 1.1000 V, 40.0 mV above" in text
    assert "In gap 2 power-good is low for 0.00 us in the model and 2.20 us" in text
    assert "After return 1 the model's rail falls to 1.1900 V and the transistors' to 1.1300 V" in text
    assert "In gap 1 the model's rail" not in text and "return 2 at" not in text
    assert ook.misses(ook.compare(_transistors(), _transistors())) == []


def _garbled(kind):
    model = _model()
    if kind == "nan":
        model["rail"][3] = np.nan
    elif kind == "lengths":
        model["pg"] = model["pg"][:-1]
    elif kind == "backwards":
        model["time"][[2, 3]] = model["time"][[3, 2]]
    elif kind == "empty":
        model = {key: np.array([]) for key in model}
    elif kind == "short":
        keep = model["time"] <= 15 * US
        model = {key: value[keep] for key, value in model.items()}
    elif kind == "missing":
        del model["pg"]
    return model


@pytest.mark.parametrize("kind", ["nan", "lengths", "backwards", "empty", "short", "missing"])
def test_comparison_rejects_a_garbled_trace_on_either_side(kind):
    with pytest.raises(MeasureError):
        ook.compare(_garbled(kind), _transistors())
    with pytest.raises(MeasureError):
        ook.compare(_transistors(), _garbled(kind))


# the transistor trace on file

def test_trace_file_round_trip(tmp_path):
    path = tmp_path / ook.TRACE
    ook.write_trace(_transistors(), path)
    assert path.read_text().splitlines()[0] == "time,vstore,vrail,pg"
    back = ook.read_trace(path)
    for key, value in _transistors().items():
        assert back[key] == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("name", ["ook_short_row.csv", "ook_header.csv", "ook_text.csv", "ook_backwards.csv",
                                  "ook_no_samples.csv", "no_such_file.csv"])
def test_trace_file_rejects_garbled_input(name):
    with pytest.raises(SimulationError):
        ook.read_trace(CASES / name)


# the record

CELLS = """* The cells of bench ook
* multiplier, extracted by Magic
.subckt multiplier rf vstore vss
.ends
* limiter, extracted by Magic
.subckt limiter vstore vss
.ends
* reference
.subckt reference vstore vss vref nbias
.ends
"""


def _run(tmp_path, corners=("tt",)):
    for corner in corners:
        folder = tmp_path / "run" / "spec" / "ook" / corner
        folder.mkdir(parents=True)
        ook.write_trace(_transistors(), folder / ook.TRACE)
        (folder / "command.log").write_text("code = -1\nvmult = 2.80123\ngap1_rail_min = 1.15\n")
        (folder / "header.spice").write_text(f"* {corner}\n.temp 27\n")
        (folder / "cells.spice").write_text(CELLS)
    return tmp_path / "run"


def _model_run(tmp_path, corner="tt"):
    folder = tmp_path / "model" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "params.json").write_text("{}\n")
    (folder / "header.spice").write_text(f"* {corner}\n.temp 27\n")
    return tmp_path / "model"


@pytest.fixture
def model(monkeypatch):
    calls = []
    module = types.ModuleType("carvest.envelope")

    def pattern_trace(folder, envelope):
        calls.append((Path(folder), envelope))
        return _model()

    module.pattern_trace = pattern_trace
    monkeypatch.setitem(sys.modules, "carvest.envelope", module)
    monkeypatch.setattr(ook.sweeps, "_commit", lambda: "abc1234")
    return calls


def test_record_sets_model_and_transistors_side_by_side(tmp_path, model):
    run = _run(tmp_path)
    out, copy = tmp_path / "ook.md", tmp_path / "build" / "ook.csv"
    ook.record(run, _model_run(tmp_path), out, copy)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("Generated by `make ook` (`carvest/ook.py`) at commit abc1234.")
    text = " ".join(" ".join(lines).split())
    assert "at corner tt (trim code -1, settled storage 2.8012 V)" in text
    assert "the multiplier and limiter extracted by Magic (capacitance only) and the reference on" in text
    assert "| Rail peak after return 1 (4.00 to 9.00 us) | 1.2100 V | 1.2600 V | -50.0 mV |" in lines
    assert "| Rail minimum after return 1 (4.00 to 9.00 us) | 1.1900 V | 1.1300 V | +60.0 mV |" in lines
    assert "| Rail minimum in gap 2 (9.00 to 14.00 us) | 1.1400 V | 1.1000 V | +40.0 mV |" in lines
    assert "| Power-good low, 9.00 to 20.00 us | 0.00 us | 2.20 us | -2.20 us |" in lines
    assert "| Largest rail difference | | | +60.0 mV at 6.00 us |" in lines
    assert "| Transistors | 12.00 to 14.20 us |" in lines
    assert "misses the rail's overshoot" in text
    assert copy.read_bytes() == (run / "spec" / "ook" / "tt" / ook.TRACE).read_bytes()
    assert model[0][0] == tmp_path / "model" / "spec" / "model" / "tt"
    assert model[0][1] == ook.ENVELOPE


def test_record_fails_without_a_model_run_and_writes_nothing(tmp_path, model, capsys):
    run = _run(tmp_path)
    out, copy = tmp_path / "ook.md", tmp_path / "build" / "ook.csv"
    with pytest.raises(SimulationError, match="params.json"):
        ook.record(run, tmp_path / "nothing", out, copy)
    assert not out.exists() and not copy.exists()
    assert ook.main(["ook", "record", str(run), str(tmp_path / "nothing"), str(out)]) == 1
    assert "params.json" in capsys.readouterr().err
    assert not out.exists()


def test_record_refuses_a_model_of_another_corner(tmp_path, model):
    out = tmp_path / "ook.md"
    with pytest.raises(SimulationError, match="another corner"):
        ook.record(_run(tmp_path), _model_run(tmp_path, "ff_hot"), out, tmp_path / "ook.csv")
    assert not out.exists()


def test_record_fails_on_a_garbled_model_trace(tmp_path, model, monkeypatch):
    monkeypatch.setattr(sys.modules["carvest.envelope"], "pattern_trace", lambda folder, envelope: _garbled("nan"))
    out, copy = tmp_path / "ook.md", tmp_path / "ook.csv"
    with pytest.raises(MeasureError):
        ook.record(_run(tmp_path), _model_run(tmp_path), out, copy)
    assert not out.exists() and not copy.exists()


def test_record_needs_one_run_folder_and_its_logs(tmp_path, model):
    with pytest.raises(SimulationError):
        ook.record(_run(tmp_path, corners=("tt", "ss_cold")), _model_run(tmp_path), tmp_path / "ook.md",
                   tmp_path / "ook.csv")
    with pytest.raises(SimulationError):
        ook.record(tmp_path / "nothing", tmp_path / "model", tmp_path / "ook.md", tmp_path / "ook.csv")
    run = _run(tmp_path / "again")
    (run / "spec" / "ook" / "tt" / "command.log").write_text("code = -1\n")
    with pytest.raises(SimulationError, match="vmult"):
        ook.record(run, tmp_path / "model", tmp_path / "ook.md", tmp_path / "ook.csv")
    assert not (tmp_path / "ook.md").exists()


def test_run_setup_reads_which_cells_are_extracted(tmp_path):
    setup = ook.run_setup(_run(tmp_path) / "spec" / "ook" / "tt")
    assert setup == {"corner": "tt", "code": -1, "vmult": 2.80123,
                     "extracted": ["multiplier", "limiter"], "schematic": ["reference"]}
    cells = tmp_path / "run" / "spec" / "ook" / "tt" / "cells.spice"
    cells.write_text(".subckt multiplier rf vstore vss\n.ends\n")
    with pytest.raises(SimulationError):
        ook.run_setup(cells.parent)
