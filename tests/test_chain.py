import numpy as np
import pytest

from carvest import chain, measure, ngspice

NETLIST = """
* inverter pair
.subckt pair in out vdd vss
xp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ second stage
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
.subckt core a b vss
xhv b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xinv b y a vss pair
.ends core
.subckt carvest rf vss vstore
xc rf vstore vss core
.ends carvest
"""


def test_trim_bits_are_twos_complement():
    assert chain.trim_bits(0) == [0, 0, 0, 0]
    assert chain.trim_bits(-8) == [0, 0, 0, 1]
    assert chain.trim_bits(7) == [1, 1, 1, 0]
    assert chain.trim_bits(-1) == [1, 1, 1, 1]
    with pytest.raises(ValueError):
        chain.trim_bits(8)


def test_gate_nets_follow_the_hierarchy_to_ports():
    nets = chain.gate_nets_01v8(NETLIST)
    # the first inverter's gate is port `in`, bound to `b` of core, bound to `vstore` at the top
    assert nets == ["vstore", "xchip.xc.xinv.mid"]


def test_gate_nets_need_the_top_cell():
    with pytest.raises(measure.MeasureError):
        chain.gate_nets_01v8(NETLIST, top="nokit")


def test_fitted_source_adds_the_regulator_draw_back():
    # multiplier and limiter alone: 2.4 V behind 100 kohm; regulator and load take 3.3 uA
    runs = [{"preset": v, "current": (2.4 - v) / 100e3 - 3.3e-6, "draw": 3.3e-6}
            for v in (2.04, 2.07, 2.10)]
    voc, r = chain.fitted_source(runs, 2.07)
    assert voc == pytest.approx(2.4, rel=1e-6)
    assert r == pytest.approx(100e3, rel=1e-6)


def test_fitted_source_leaves_out_distant_runs():
    runs = [{"preset": v, "current": (2.05 - v) / 50e3 - 1e-6, "draw": 1e-6}
            for v in (1.96, 2.00, 2.04)]
    # far from the settled point, not on the line
    runs.append({"preset": 1.2, "current": 1e-3, "draw": 1e-6})
    voc, r = chain.fitted_source(runs, 2.00)
    assert voc == pytest.approx(2.05, rel=1e-6)
    assert r == pytest.approx(50e3, rel=1e-6)


def test_stage_nodes_of_the_multiplier():
    text = """.subckt multiplier rf vstore vss
xd1 rf rf n1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
xd2 n1 n1 n2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 $ n7 in a comment is no node
xd3 n2 n2 vstore vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
.ends multiplier
.subckt other a n9
.ends other"""
    assert chain.stage_nodes(text) == [1, 2]
    with pytest.raises(Exception):
        chain.stage_nodes(text, cell="nokit")


def test_fitted_source_is_the_tangent_at_a_clamp_knee():
    # net current bends sharply through zero at 2.97 V; the regulator takes 0.76 uA
    def net(v):
        return 1e-6 * (5.0 - 400 * (v - 2.95)) if v > 2.95 else 1e-6 * (5.0 - 200 * (v - 2.95))

    runs = [{"preset": v, "current": net(v), "draw": 0.76e-6} for v in (2.90, 2.95, 2.965, 2.972, 3.0)]
    voc, r = chain.fitted_source(runs, 2.9625)
    assert voc > 2.9625
    assert voc == pytest.approx(2.9625 + 0.76e-6 * r, rel=1e-9)


def test_fitted_source_below_the_settled_output_fails():
    runs = [{"preset": v, "current": (1.5 - v) / 50e3, "draw": -2e-6} for v in (1.90, 1.96, 2.02)]
    with pytest.raises(measure.MeasureError):
        chain.fitted_source(runs, 1.96)


def test_load_resistance_for_no_load_is_open():
    assert chain.load_resistance(0) >= 1e12
    assert chain.load_resistance(2e-6) == pytest.approx(600e3)


def test_a_rail_that_has_not_started_is_a_figure():
    # storage at 1.2 V is below the regulator's start, so a rail near 0 V is its answer
    assert chain.plausible_rail(0.0704, vstore=1.2, fb=0.058) == pytest.approx(0.0704)


def test_a_rail_above_storage_is_a_false_solution():
    with pytest.raises(ngspice.SimulationError):
        chain.plausible_rail(61.3, vstore=2.0, fb=50.6)
    with pytest.raises(ngspice.SimulationError):
        chain.plausible_rail(2.3, vstore=2.0)


def test_fb_outside_storage_is_a_false_solution():
    with pytest.raises(ngspice.SimulationError):
        chain.plausible_rail(1.2, vstore=2.0, fb=2.4)
    with pytest.raises(ngspice.SimulationError):
        chain.plausible_rail(1.2, vstore=2.0, fb=-0.5)


# lowest stage node

def test_nplus_min_takes_the_lowest_node_in_the_window():
    t = np.linspace(0, 10e-9, 1001)
    clamped = 1.2 + 1.5 * np.sin(2 * np.pi * 900e6 * t)
    held = np.full_like(t, 2.4)
    # a deeper dip before the window is the preset's transient and must not count
    clamped[:50] = -1.0
    assert chain.nplus_min(t, [clamped, held], 2e-9) == pytest.approx(-0.3, abs=2e-3)
    assert chain.nplus_min(t, [held, clamped], 2e-9) == pytest.approx(-0.3, abs=2e-3)
    assert chain.nplus_min(t, [held, -clamped], 2e-9) == pytest.approx(-2.7, abs=2e-3)


def test_nplus_min_rejects_missing_or_garbled_traces():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        chain.nplus_min(t, [], 0.0)
    with pytest.raises(measure.MeasureError):
        chain.nplus_min(t, [np.ones(10)], 0.0)
    bad = np.ones(11)
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        chain.nplus_min(t, [bad], 0.0)
    with pytest.raises(measure.MeasureError):
        chain.nplus_min(t, [np.ones(11)], 2e-9)


# preset search

def _source(voc, resistance):
    calls = []

    def run(name, preset, hold=True):
        calls.append((name, preset, hold))
        return {"preset": preset, "current": (voc - preset) / resistance}

    return run, calls


@pytest.mark.parametrize("first", [1.2, 3.1])
def test_search_finds_the_settled_output_from_either_side(first):
    run, calls = _source(2.345, 110e3)
    made, settled = chain.search(run, first, 12, "test")
    assert settled["vmult"] == pytest.approx(2.345, abs=1e-4)
    assert settled["rout"] == pytest.approx(110e3, rel=1e-3)
    assert calls[-1] == ("rf_final", settled["vmult"], False)
    assert all(hold for _, _, hold in calls[:-1])


def test_search_without_a_crossing_fails():
    from carvest import ngspice
    run, _ = _source(9.0, 100e3)
    with pytest.raises(ngspice.SimulationError):
        chain.search(run, 1.9, 6, "test")


def test_multiplier_deck_presets_and_load(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    env = {"header": str(header), "netlist": "/x/multiplier.spice"}
    deck = chain.multiplier_deck(env, -10.0, 400e3, 2.0, [1, 2, 3], "t.txt")
    assert ".include /x/multiplier.spice" in deck
    assert "rload vstore 0 400000" in deck
    assert "v(xmult.n1)=0.50000 v(xmult.n2)=1.00000 v(xmult.n3)=1.50000" in deck
    # -10 dBm into 50 ohm is an open-circuit amplitude of 0.2 V
    assert "sin(0 0.2 9e+08)" in deck
    assert "w=1000 l=1000" in deck
    assert "w=1000 l=1000" not in chain.multiplier_deck(env, -10.0, 400e3, 2.0, [1], "t.txt", hold=False)


def test_first_preset_follows_the_process_corner_and_power():
    assert chain.first_preset(-10, "ss") == pytest.approx(3.05)
    assert chain.first_preset(-10, "ff") == pytest.approx(2.46)
    # -7 dBm lies a fifth of the way from -10 to +3 dBm
    assert chain.first_preset(-7, "tt") == pytest.approx(2.79 + 3 / 13 * (2.81 - 2.79))
    assert chain.first_preset(-10, "sf") == chain.first_preset(-10, "tt")


def test_settle_alone_tags_its_runs_and_keeps_the_wires(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt multiplier rf vstore vss\nd1 rf n1 x\nd2 n1 vstore x\n.ends\n")
    calls = []

    def run(env, folder, name, pin_dbm, rload, preset, stages, hold=True, envelope=None, wires=False):
        calls.append((name, wires, stages))
        # 3 V behind 200 kohm into the load
        return {"preset": preset, "current": (3.0 - preset) / 200e3 - preset / rload}

    monkeypatch.setattr(chain, "multiplier_run", run)
    env = {"netlist": str(netlist)}
    _, settled = chain.settle_alone(env, tmp_path, -10, 400e3, first=1.5, wires=True, tag="alone-10_")
    assert settled["vmult"] == pytest.approx(2.0, abs=1e-3)
    assert all(name.startswith("alone-10_rf") for name, _, _ in calls)
    assert all(wires and stages == [1] for _, wires, stages in calls)
