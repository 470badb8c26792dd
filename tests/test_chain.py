import math
from pathlib import Path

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


def _knee(v):
    # as at tt and -10 dBm: the multiplier falls over tens of kohm and the limiter takes tens of
    # uA within 20 mV above the zero at 2.7938 V, where the slope is about 2.8 kohm
    return (2.7938 - v) / 30e3 + 2e-6 * (1 - math.exp((v - 2.7938) / 0.006))


def _knee_source():
    calls = []

    def run(name, preset, hold=True):
        calls.append((name, preset, hold))
        return {"preset": preset, "current": _knee(preset)}

    return run, calls


@pytest.mark.parametrize("offset", [-0.003, 0.003])
def test_search_brackets_a_clamped_point_in_few_runs(offset):
    root = 2.7938
    run, calls = _knee_source()
    made, settled = chain.search(run, root + offset, 12, "test", step=chain.KNEE_STEP)
    assert settled["vmult"] == pytest.approx(root, abs=0.5e-3)
    assert len(made) == 3
    assert calls[-1] == ("rf_final", settled["vmult"], False)


def test_a_wide_first_step_on_the_knee_costs_more_runs():
    run, _ = _knee_source()
    wide, _ = chain.search(run, 2.79, 12, "test")
    narrow, _ = chain.search(run, 2.79, 12, "test", step=chain.KNEE_STEP)
    assert len(wide) >= len(narrow) + 2


@pytest.mark.parametrize("first", [2.30, 2.39])
def test_search_far_from_the_clamp_with_the_knee_step(first):
    # the stretch point: storage near 2 V behind 110 kohm, the limiter off
    run, calls = _source(2.345, 110e3)
    made, settled = chain.search(run, first, 12, "test", step=chain.KNEE_STEP, final=False)
    assert settled["vmult"] == pytest.approx(2.345, abs=1e-4)
    assert settled["rout"] == pytest.approx(110e3, rel=1e-3)
    assert settled["final"] is None
    assert all(hold for _, _, hold in calls)
    assert len(made) <= 6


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


def test_chain_start_takes_the_nearest_load_and_interpolates_in_dbm():
    table = chain.CHAIN_SETTLED["tt"]
    assert chain.chain_start(-10, 2e-6, "tt") == (pytest.approx(table[(-10, 2)]), chain.KNEE_STEP)
    assert chain.chain_start(-10, 0.0, "tt")[0] == pytest.approx(table[(-10, 0)])
    assert chain.chain_start(3, 1.2e-6, "ss")[0] == pytest.approx(chain.CHAIN_SETTLED["ss"][(3, 2)])
    # -8.5 dBm lies half way from -10 to -7 dBm
    assert chain.chain_start(-8.5, 2e-6, "ff")[0] == pytest.approx(
        0.5 * (chain.CHAIN_SETTLED["ff"][(-10, 2)] + chain.CHAIN_SETTLED["ff"][(-7, 2)]))
    assert chain.chain_start(-10, 2e-6, "sf") == chain.chain_start(-10, 2e-6, "tt")


def test_chain_start_steps_wide_outside_the_table():
    assert chain.chain_start(-14, 2e-6, "tt")[1] == chain.KNEE_STEP
    assert chain.chain_start(-20, 2e-6, "tt") == (pytest.approx(chain.CHAIN_SETTLED["tt"][(-14, 2)]),
                                                   chain.WIDE_STEP)
    # the table holds no -14 dBm point at ss, nor any point above +3 dBm
    assert chain.chain_start(-14, 2e-6, "ss")[1] == chain.WIDE_STEP
    assert chain.chain_start(5, 0.0, "tt")[1] == chain.WIDE_STEP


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


# junctions on rf

CASES = Path(__file__).resolve().parent / "cases"


def test_rf_junctions_of_the_schematic():
    text = (ngspice.ROOT / "spice" / "multiplier.spice").read_text()
    found = chain.rf_junctions(text)
    assert [(j["device"], j["terminal"]) for j in found] == [("xd1a", "ibd")]
    assert found[0]["vector"] == "@m.xchip.xmult.xd1a.msky130_fd_pr__nfet_03v3_nvt[ibd]"


def test_rf_junctions_of_an_extracted_cell():
    found = chain.rf_junctions((CASES / "multiplier_extracted.spice").read_text(), path="xmult")
    # x0 has its source on rf, x6 its drain; gates and MIM plates on rf have no junction
    assert [(j["device"], j["terminal"]) for j in found] == [("x0", "ibs"), ("x6", "ibd")]
    assert found[0]["vector"] == "@m.xmult.x0.msky130_fd_pr__nfet_03v3_nvt[ibs]"


@pytest.mark.parametrize("old, new", [
    ("ad=1.24 pd=8.62 as=0.6 ps=4.3 w=4 l=0.9\nX7", "w=4 l=0.9\nX7"),
    ("X6 rf rf a_20000_800# vss sky130_fd_pr__nfet_03v3_nvt",
     "X6 rf rf a_20000_800# vss sky130_fd_pr__nfet_03v3_nvt m=2"),
    ("X6 rf rf a_20000_800# vss sky130_fd_pr__nfet_03v3_nvt", "D6 vss rf sky130_fd_pr__diode_pw2nd_05v5"),
    ("X9 n2 rf sky130_fd_pr__cap_mim_m3_1", "X9 n2 rf sky130_fd_pr__res_generic_nd"),
    (".subckt multiplier rf vstore vss", ".subckt multiplier in vstore vss"),
    (".subckt multiplier", ".subckt other"),
])
def test_rf_junctions_fail_where_a_current_cannot_be_read(old, new):
    text = (CASES / "multiplier_extracted.spice").read_text()
    assert old in text
    with pytest.raises(measure.MeasureError):
        chain.rf_junctions(text.replace(old, new))


def test_rf_junctions_fail_when_rf_has_none():
    text = """.subckt multiplier rf vstore vss
xc1 n1 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd1 n1 n1 vstore vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends multiplier"""
    with pytest.raises(measure.MeasureError):
        chain.rf_junctions(text)


def _junction_record():
    # half-wave pulses of 2 uA peak on one junction and 1 nA of reverse leakage on the other
    t = np.linspace(0, 200 / 900e6, 200 * 80 + 1)
    wave = np.sin(2 * np.pi * 900e6 * t)
    pulses = 2e-6 * np.maximum(-wave, 0.0)
    leak = np.full_like(t, -1e-9)
    junctions = [{"device": "x0", "terminal": "ibs", "vector": "@m.x0.m[ibs]"},
                 {"device": "x6", "terminal": "ibd", "vector": "@m.x6.m[ibd]"}]
    return t, {"@m.x0.m[ibs]": pulses, "@m.x6.m[ibd]": leak}, junctions


def test_junction_current_is_the_mean_forward_current():
    t, data, junctions = _junction_record()
    t0 = t[-1] - 100 / 900e6
    assert chain.junction_current(t, data, junctions, t0, t[-1]) == pytest.approx(2e-6 / np.pi - 1e-9, rel=1e-3)
    assert chain.junction_current(t, data, junctions[::-1], t0, t[-1]) == pytest.approx(2e-6 / np.pi - 1e-9,
                                                                                        rel=1e-3)


def test_junction_current_fails_on_a_missing_or_garbled_trace():
    t, data, junctions = _junction_record()
    t0 = t[-1] - 100 / 900e6
    with pytest.raises(measure.MeasureError):
        chain.junction_current(t, {"@m.x0.m[ibs]": data["@m.x0.m[ibs]"]}, junctions, t0, t[-1])
    with pytest.raises(measure.MeasureError):
        chain.junction_current(t, data, [], t0, t[-1])
    data["@m.x6.m[ibd]"][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        chain.junction_current(t, data, junctions, t0, t[-1])


def test_rf_deck_saves_rf_and_the_junction_currents(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    env = {"header": str(header), "netlist": "/x/cells.spice"}
    junctions = chain.rf_junctions((ngspice.ROOT / "spice" / "multiplier.spice").read_text())
    deck = chain.rf_deck(env, -10.0, 2e-6, 0, 2.0, [], [1, 2], "t.txt", junctions=junctions)
    vector = "@m.xchip.xmult.xd1a.msky130_fd_pr__nfet_03v3_nvt[ibd]"
    for line in ("save ", "wrdata t.txt "):
        found = next(row for row in deck.splitlines() if row.startswith(line))
        assert "v(rf)" in found.split() and vector in found.split()
    assert vector not in chain.rf_deck(env, -10.0, 2e-6, 0, 2.0, [], [1, 2], "t.txt", junctions=())
    assert "v(rf)" not in chain.rf_deck(env, -10.0, 2e-6, 0, 2.0, [], [1, 2], "t.txt")


def test_injected_output_falls_by_the_current_times_rout():
    assert chain.injected_output(2.0, 120e3, 1.5e-6) == pytest.approx(1.82)
    assert chain.injected_output(2.0, 120e3, -1e-9) == pytest.approx(2.00012)
    for vmult, rout, isub in ((2.0, -1e3, 1e-6), (2.0, 120e3, float("nan")), (float("inf"), 1e5, 0.0)):
        with pytest.raises(measure.MeasureError):
            chain.injected_output(vmult, rout, isub)


# source for the rail

def _runs(presets, source, alone, inchain=None):
    """Runs of a search: the chain's net current and the regulator-alone draw added back."""
    inchain = alone if inchain is None else inchain
    return [{"preset": v, "current": source(v) - inchain(v), "draw": alone(v)} for v in presets]


def test_rail_source_is_the_tangent_in_normal_operation():
    runs = _runs((2.04, 2.07, 2.10), lambda v: (2.4 - v) / 100e3, lambda v: 3.3e-6)
    voc, r, method = chain.rail_source(runs, 2.07, 95e3)
    assert method == 0
    assert voc == pytest.approx(2.4, rel=1e-6)
    assert r == pytest.approx(100e3, rel=1e-6)


def _starting(presets):
    # the multiplier gives 1.44 V behind 100 kohm, and the chain's regulator, already on, draws
    # a current that rises with storage. The regulator alone starts only at 1.26 V, where the
    # draw added back steps from 0.15 to 2.8 uA, just above the settled point at 1.25 V
    return _runs(presets, lambda v: (1.44 - v) / 100e3, lambda v: 0.15e-6 if v < 1.26 else 2.8e-6,
                 lambda v: 0.4e-6 + (v - 0.65) * 2.5e-6)


def test_rail_source_where_the_draw_steps_near_the_settled_point():
    runs = _starting((1.45, 1.35, 1.25, 1.30, 1.275, 1.2625, 1.25625))
    with pytest.raises(measure.MeasureError):
        chain.fitted_source(runs, 1.25)
    for order in (runs, runs[::-1]):
        voc, r, method = chain.rail_source(order, 1.25, 80e3)
        assert method == 1
        assert r == pytest.approx(288.4e3, rel=1e-3)
        # the source still passes through the settled point at the regulator's draw there
        assert voc == pytest.approx(1.25 + 0.15e-6 * r, rel=1e-9)


def test_rail_source_falls_back_on_the_chain_resistance():
    runs = _starting((1.30, 1.20, 1.25, 1.225, 1.2375, 1.24375))
    with pytest.raises(measure.MeasureError):
        chain.fitted_source(runs, 1.25, span=chain.WIDE_SPAN)
    for order in (runs, runs[::-1]):
        voc, r, method = chain.rail_source(order, 1.25, 80e3)
        assert method == 2
        assert r == 80e3
        assert voc == pytest.approx(1.25 + 0.15e-6 * 80e3, rel=1e-9)


def test_rail_source_fails_without_a_settled_point():
    runs = _runs((2.04, 2.07, 2.10), lambda v: (2.4 - v) / 100e3, lambda v: 3.3e-6)
    for vmult, rout in ((2.07, 0.0), (float("nan"), 1e5)):
        with pytest.raises(measure.MeasureError):
            chain.rail_source(runs, vmult, rout)
    with pytest.raises(measure.MeasureError):
        chain.rail_source(runs, 3.0, 1e5)


def test_search_reports_the_settled_point_before_the_final_run():
    run, calls = _source(2.345, 110e3)
    seen = []

    def found(vmult, rout, made):
        seen.append((vmult, rout, len(made), len(calls)))

    made, settled = chain.search(run, 2.0, 12, "test", found)
    assert seen == [(settled["vmult"], settled["rout"], len(made), len(calls) - 1)]


def test_search_without_an_output_resistance_fails_plainly():
    # net current that rises with storage on both sides of its zero
    def run(name, preset, hold=True):
        return {"preset": preset, "current": 1e-6 if preset < 1.5 else (-1e-6 if preset < 1.51 else 5e-6)}

    with pytest.raises(ngspice.SimulationError, match="no settled output"):
        chain.search(run, 1.45, 12, "test")


# carrier watch

STATE = {"time": 1.5e-4, "dc_rail": 0.0, "i(vsup)": -2.8e-6, "v(supply)": 2.794,
         "v(m.xreg.xamp.xev.msky130_fd_pr__pfet_g5v0d10v5#body)": 2.794,
         "v(vstore)": 2.794, "v(vrail)": 1.1953, "v(pg)": 1.1955, "v(trim0)": 3e-7,
         "v(xreg.vref)": 0.9916, "v(xreg.xamp.d1)": 0.91515193221885}


def test_regulator_nodes_pair_the_alone_and_chain_names():
    assert chain.regulator_nodes(STATE) == {
        "v(vstore)": "v(vstore)", "v(vrail)": "v(vrail)", "v(pg)": "v(pg)", "v(trim0)": "v(trim0)",
        "v(xreg.vref)": "v(xchip.xreg.vref)", "v(xreg.xamp.d1)": "v(xchip.xreg.xamp.d1)"}


def test_initial_conditions_keep_the_full_precision():
    line = chain.initial_conditions({"v(xreg.xamp.d1)": 0.91515193221885, "v(vrail)": 1.2})
    assert line == ".ic v(xreg.xamp.d1)=0.915151932219 v(vrail)=1.2"


def _env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    return {"header": str(header), "netlist": "/x/cells.spice"}


def test_rf_deck_prints_the_ends_and_keeps_them_out_of_the_table(tmp_path):
    env = _env(tmp_path)
    ends = ["v(xchip.xreg.vref)", "v(vrail)"]
    deck = chain.rf_deck(env, -10.0, 2e-6, 0, 2.0, [], [1, 2], "t.txt", ends=ends).splitlines()
    saved = next(row for row in deck if row.startswith("save ")).split()
    written = next(row for row in deck if row.startswith("wrdata t.txt ")).split()
    assert "v(xchip.xreg.vref)" in saved and "v(xchip.xreg.vref)" not in written
    assert written.count("v(vrail)") == 1
    assert "let end0 = v(xchip.xreg.vref)[last]" in deck and "print end1" in deck
    assert deck.index("let last = length(time) - 1") > deck.index(" ".join(written))
    plain = chain.rf_deck(env, -10.0, 2e-6, 0, 2.0, [], [1, 2], "t.txt")
    assert "let last" not in plain and "\nwrdata t.txt " in plain and "\n.endc" in plain


def test_end_values_read_the_printed_ends():
    text = "end0 = 9.915998351062e-01\nend1 = 1.195342577318e+00\nend10 = 3.0\n"
    assert chain.end_values(text, ["v(xchip.xreg.vref)", "v(vrail)"]) == {
        "v(xchip.xreg.vref)": pytest.approx(0.9915998351062), "v(vrail)": pytest.approx(1.195342577318)}
    with pytest.raises(ngspice.SimulationError):
        chain.end_values(text, ["a", "b", "c"])


def test_regulator_deck_takes_a_preset_line(tmp_path):
    env = _env(tmp_path)
    plain = chain.regulator_deck(env, "tran 1n 1u")
    preset = chain.regulator_deck(env, "tran 1n 1u", preset=".ic v(vrail)=1.2")
    assert preset.replace(".ic v(vrail)=1.2\n", "") == plain
    assert preset.index(".ic v(vrail)=1.2") < preset.index(".control")


def test_regulator_watch_holds_the_preset_without_uic(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name):
        decks.append((deck, name))
        return ""

    def table(path):
        return {"time": np.array([0.0, 1e-8]), "v(vrail)": np.array([1.2, 1.2])}

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(ngspice, "read_table", table)
    chain.regulator_watch(_env(tmp_path), tmp_path, "holdup", 0, 2e-6, {"v(vrail)": 1.19}, 60e-6)
    deck, name = decks[0]
    assert name == "holdup"
    assert ".ic v(vrail)=1.19" in deck and "uic" not in deck
    assert "vsup supply 0 dc 0" in deck and "rsup supply vstore 1e+12" in deck
    assert "tran 1e-08 6e-05 0 1e-08" in deck and "wrdata holdup.txt " in deck


def test_settle_tags_its_runs(tmp_path, monkeypatch):
    calls = []

    def run(env, folder, name, pin_dbm, iload, code, preset, gates, stages, hold=True, junctions=()):
        calls.append(name)
        return {"preset": preset, "current": (2.811 - preset) / 300.0}

    monkeypatch.setattr(chain, "chain_nets", lambda env: ([], [1]))
    monkeypatch.setattr(chain, "rf_run", run)
    _, settled = chain.settle({}, tmp_path, 3, 2e-6, 0, first=2.80, final=False, tag="return_")
    assert settled["vmult"] == pytest.approx(2.811, abs=1e-4)
    assert calls and all(name.startswith("return_rf") for name in calls)
