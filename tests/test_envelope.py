import math
import re
import subprocess

import numpy as np
import pytest

from carvest import envelope, measure
from carvest.measure import MeasureError

POWERS = [-14, -8, -2, 3]


def voc_of(powers, vi0, vd, n=4):
    return [n * (vi0 * 10 ** (p / 20) - vd) for p in powers]


# multiplier law

@pytest.mark.parametrize("vi0, vd", [(2.8, 0.05), (3.1, 0.12), (2.4, -0.02)])
def test_law_recovers_known_values(vi0, vd):
    found_vi0, found_vd, rms = envelope.law(POWERS, voc_of(POWERS, vi0, vd), 4)
    assert found_vi0 == pytest.approx(vi0, rel=1e-9)
    assert found_vd == pytest.approx(vd, abs=1e-9)
    assert rms < 1e-9


def test_law_takes_points_in_either_order():
    vocs = voc_of(POWERS, 2.9, 0.08)
    forward = envelope.law(POWERS, vocs, 4)
    backward = envelope.law(POWERS[::-1], vocs[::-1], 4)
    assert forward == pytest.approx(backward)


def test_law_stage_count_scales_vi0():
    # the same outputs read with twice the stages need half the amplitude
    vocs = voc_of(POWERS, 2.9, 0.08, n=4)
    vi0_4, _, _ = envelope.law(POWERS, vocs, n=4)
    vi0_8, _, _ = envelope.law(POWERS, vocs, n=8)
    assert vi0_8 == pytest.approx(vi0_4 / 2)


def test_law_weighs_relative_error():
    # one point 10% high at the low end pulls the fit less than the same error elsewhere would
    vocs = voc_of(POWERS, 2.9, 0.08)
    vocs[0] *= 1.10
    _, _, rms = envelope.law(POWERS, vocs, 4)
    assert 0 < rms < 0.2


@pytest.mark.parametrize("powers, vocs", [
    ([-14], [2.0]),
    ([-14, -14], [2.0, 2.1]),
    ([-14, -8], [2.0, float("nan")]),
    ([-14, -8, -2], [2.0, 4.0]),
    ([-14, -8], [4.0, 2.0]),
    ([-14, -8], [-1.0, 2.0]),
    (["a", -8], [2.0, 4.0]),
])
def test_law_refuses_garbled_points(powers, vocs):
    with pytest.raises(MeasureError):
        envelope.law(powers, vocs, 4)


def test_stage_count_from_nodes():
    assert envelope.stage_count([1, 2, 3]) == 4
    assert envelope.stage_count([3, 1, 2, 4, 5]) == 6
    for nodes in ([], [2, 3], [1, 1, 2]):
        with pytest.raises(MeasureError):
            envelope.stage_count(nodes)


def test_law_refuses_bad_stage_count():
    with pytest.raises(MeasureError):
        envelope.law(POWERS, voc_of(POWERS, 2.9, 0.08), n=2.5)


def test_output_resistance_recovers_its_law():
    amplitudes = [0.55, 1.1, 2.2, 3.9]
    routs = [90e3 + 6e3 / vi ** 2 for vi in amplitudes]
    rpump, rdiode, rms = envelope.output_resistance(amplitudes, routs)
    assert rpump == pytest.approx(90e3, rel=1e-9)
    assert rdiode == pytest.approx(6e3, rel=1e-9)
    assert rms < 1e-9
    assert envelope.output_resistance(amplitudes[::-1], routs[::-1])[:2] == pytest.approx((rpump, rdiode))


def test_output_resistance_refuses_negative():
    with pytest.raises(MeasureError):
        envelope.output_resistance([0.5, 1.0], [1e5, -1e5])
    with pytest.raises(MeasureError):
        envelope.output_resistance([0.5, 1.0], [1e5, 2e5])


# law presets under the clamp

def test_law_ladder_known_presets():
    assert envelope.law_ladder(2.2, 0.2, 0.2) == pytest.approx([2.2 - 0.2 * k for k in range(11)])
    assert envelope.law_ladder(2.0, 0.4, 0.3) == pytest.approx([2.0, 1.6, 1.2, 0.8, 0.4])
    assert max(envelope.law_ladder()) == envelope.LAW_CEILING < 3.3


@pytest.mark.parametrize("ceiling, step, floor", [(2.2, 0.0, 0.2), (2.2, -0.2, 0.2), (0.2, 0.2, 2.2),
                                                  (2.2, 0.2, 0.0)])
def test_law_ladder_refuses_garbled_bounds(ceiling, step, floor):
    with pytest.raises(MeasureError):
        envelope.law_ladder(ceiling, step, floor)


def linear_runs(voc, resistance, presets):
    return [(v, (voc - v) / resistance) for v in presets]


def test_law_pair_brackets_the_load():
    # 1.6 V behind 100 kohm holds 1.28 V into 400 kohm: 1.4 V does not hold, 1.2 V does
    runs = linear_runs(1.6, 100e3, [2.2, 2.0, 1.8, 1.6, 1.4, 1.2])
    assert envelope.law_pair(runs, 400e3) == (runs[4], runs[5])
    assert envelope.law_pair(runs[:5], 400e3) is None
    # half the load holds 1.07 V, one step lower
    more = linear_runs(1.6, 100e3, [2.2, 2.0, 1.8, 1.6, 1.4, 1.2, 1.0])
    assert envelope.law_pair(more, 200e3) == (more[5], more[6])


def test_law_pair_takes_the_top_two_when_the_load_sits_above_the_ladder():
    runs = linear_runs(6.0, 100e3, [2.2, 2.0])
    assert envelope.law_pair(runs, 400e3) == (runs[0], runs[1])
    assert envelope.law_pair(runs[:1], 400e3) is None


def test_law_pair_never_holds_with_the_sign_swapped():
    runs = [(v, -i) for v, i in linear_runs(6.0, 100e3, [2.2, 2.0, 1.8])]
    assert envelope.law_pair(runs, 400e3) is None


@pytest.mark.parametrize("runs, rload", [
    (linear_runs(6.0, 100e3, [2.0, 2.2]), 400e3),
    (linear_runs(6.0, 100e3, [2.2, 2.2]), 400e3),
    ([(2.2, 1e-6), (2.0, float("nan"))], 400e3),
    ([(2.2, 1e-6), (2.0, "a")], 400e3),
    (linear_runs(6.0, 100e3, [2.2, 2.0]), 0.0),
])
def test_law_pair_refuses_garbled_runs(runs, rload):
    with pytest.raises(MeasureError):
        envelope.law_pair(runs, rload)


def law_source(monkeypatch, vi0=1.05, vd=0.02, rpump=90e3, rdiode=3e3, n=5, sign=1.0):
    """The law itself as the multiplier alone, with the runs it was asked for."""
    calls = []

    def run(env, folder, name, pin_dbm, rload, preset, stages, hold=True, envelope=None, wires=False):
        calls.append((pin_dbm, preset, wires))
        vi = vi0 * 10 ** (pin_dbm / 20)
        return {"preset": preset, "current": sign * (n * (vi - vd) - preset) / (rpump + rdiode / vi ** 2)}

    monkeypatch.setattr(envelope.chain, "multiplier_run", run)
    return calls


def test_multiplier_points_stay_under_the_clamp_and_recover_the_law(monkeypatch):
    calls = law_source(monkeypatch)
    points = envelope.multiplier_points({}, "unused", [1, 2, 3, 4])
    assert sorted(points) == sorted(envelope.LAW_DBM)
    assert all(preset <= envelope.LAW_CEILING and wires for _, preset, wires in calls)
    for pin_dbm, pair in points.items():
        (upper, _), (lower, lower_current) = pair
        assert upper - lower == pytest.approx(envelope.LAW_STEP)
        assert lower_current > lower / envelope.DRIVE_LOAD
    volts = np.arange(0.2, 3.5, 0.2)
    leak = (volts, np.full_like(volts, 1e-15))
    fit = envelope.multiplier_fit(points, leak, 5)
    assert fit["vi0"] == pytest.approx(1.05, rel=1e-4)
    assert fit["vd"] == pytest.approx(0.02, abs=1e-4)
    assert fit["rpump"] == pytest.approx(90e3, rel=1e-3)
    assert fit["rdiode"] == pytest.approx(3e3, rel=1e-2)
    assert fit["law_rms_v"] < 1e-4


def test_multiplier_points_fail_where_no_preset_holds(monkeypatch):
    law_source(monkeypatch, sign=-1.0)
    with pytest.raises(MeasureError):
        envelope.multiplier_points({}, "unused", [1, 2, 3, 4])


def _ladder_source(voc, resistance):
    ladder = envelope.law_ladder()
    made = []

    def held(k):
        made.append(k)
        return ladder[k], (voc - ladder[k]) / resistance

    return ladder, held, made


@pytest.mark.parametrize("start", [0, 3, 5, 6, 9])
def test_ladder_walk_finds_the_pair_of_a_walk_from_the_top(start):
    # 4 V behind 200 kohm holds 400 kohm at 2.667 V, between the rungs at 2.8 and 2.6 V
    ladder, held, made = _ladder_source(4.0, 200e3)
    top = envelope.law_pair([held(k) for k in range(len(ladder))], 400e3)
    made.clear()
    assert envelope.ladder_walk(held, ladder, 400e3, start) == top
    assert top[0][0] == pytest.approx(2.8)


def test_ladder_walk_from_the_upper_rung_of_the_pair_runs_two_rungs():
    ladder, held, made = _ladder_source(4.0, 200e3)
    pair = envelope.ladder_walk(held, ladder, 400e3, ladder.index(2.8))
    assert [p for p, _ in pair] == pytest.approx([2.8, 2.6])
    assert sorted(made) == [1, 2]
    made.clear()
    # from below the pair the walk climbs one rung a run
    envelope.ladder_walk(held, ladder, 400e3, ladder.index(2.0))
    assert sorted(made) == [1, 2, 3, 4, 5]


def test_law_start_rungs_lie_on_the_ladder():
    ladder = envelope.law_ladder()
    for process in ("ss", "tt", "ff"):
        assert sorted(envelope.LAW_START[process]) == sorted(envelope.LAW_DBM)
        assert all(rung in ladder for rung in envelope.LAW_START[process].values())


def test_ladder_walk_where_the_ceiling_carries_the_load():
    ladder, held, _ = _ladder_source(9.0, 100e3)
    assert envelope.ladder_walk(held, ladder, 400e3, 4) == (held(0), held(1))


def test_ladder_walk_fails_where_no_rung_carries_the_load():
    ladder, held, _ = _ladder_source(0.1, 100e3)
    with pytest.raises(MeasureError):
        envelope.ladder_walk(held, ladder, 400e3, 2)
    with pytest.raises(MeasureError):
        envelope.ladder_walk(held, ladder, 400e3, len(ladder))


# leakage

def test_leak_law_recovers_power_law():
    volts = np.arange(0.2, 3.5, 0.2)
    currents = 0.8e-6 * volts ** 0.13
    currents[0] = 0.1e-6  # below the lowest point used, so it must not count
    ileak, mleak = envelope.leak_law(volts, currents)
    assert ileak == pytest.approx(0.8e-6, rel=1e-9)
    assert mleak == pytest.approx(0.13, abs=1e-9)


def test_leak_law_refuses_charging_current():
    with pytest.raises(MeasureError):
        envelope.leak_law([1.0, 2.0], [1e-7, -1e-7])


def test_leak_law_needs_two_points():
    with pytest.raises(MeasureError):
        envelope.leak_law([0.2, 1.0], [1e-7, 2e-7])


# limiter

def clamp_curve(v, glim=1e-8, vclamp=2.8, vsoft=0.007, gclamp=0.1):
    x = (v - vclamp) / vsoft
    return glim * v + gclamp * vsoft * np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30))))


def test_soft_clamp_recovers_clamp():
    v = np.linspace(2.0, 3.2, 2401)
    fit = envelope.soft_clamp(v, clamp_curve(v))
    assert fit["glim"] == pytest.approx(1e-8, rel=0.05)
    # both currents lie on the exponential part here, so vsoft comes back and the knee is at high
    assert fit["vsoft"] == pytest.approx(0.007, rel=0.02)
    assert fit["gclamp"] * fit["vsoft"] == pytest.approx(envelope.CLAMP_CURRENTS[1], rel=1e-6)
    knee = fit["vclamp"] + fit["vsoft"] * math.log(math.e - 1)
    assert np.interp(envelope.CLAMP_CURRENTS[1], clamp_curve(v), v) == pytest.approx(knee, abs=1e-3)


def test_soft_clamp_takes_points_in_either_order():
    v = np.linspace(2.0, 3.2, 1201)
    assert envelope.soft_clamp(v[::-1], clamp_curve(v)[::-1]) == pytest.approx(
        envelope.soft_clamp(v, clamp_curve(v)))


def test_soft_clamp_moves_with_the_clamp():
    v = np.linspace(2.0, 3.2, 2401)
    low = envelope.soft_clamp(v, clamp_curve(v, vclamp=2.5))
    high = envelope.soft_clamp(v, clamp_curve(v, vclamp=3.0))
    assert high["vclamp"] - low["vclamp"] == pytest.approx(0.5, abs=2e-3)


def test_soft_clamp_refuses_a_limiter_that_never_clamps():
    v = np.linspace(2.0, 3.2, 601)
    with pytest.raises(MeasureError):
        envelope.soft_clamp(v, 1e-8 * v)


def test_soft_clamp_refuses_nan():
    v = np.linspace(2.0, 3.2, 601)
    i = clamp_curve(v)
    i[100] = np.nan
    with pytest.raises(MeasureError):
        envelope.soft_clamp(v, i)


def test_quiescent_line():
    iq0, giq = envelope.quiescent([1.6, 2.4, 3.2], [0.80e-6, 0.84e-6, 0.88e-6], 2.0)
    assert iq0 == pytest.approx(0.82e-6)
    assert giq == pytest.approx(0.05e-6)
    with pytest.raises(MeasureError):
        envelope.quiescent([2.0, 2.05], [0.8e-6, 0.8e-6], 2.0)


# regulator

def regulator_record(start=10e-6, slope=0.05e6, final=1.2, pgon=0.96, pgoff=0.87, vdo=0.2):
    t = np.arange(0, 350e-6, 0.05e-6)
    vstore = np.where(t < 1e-6, 2.0 * t / 1e-6, 2.0)
    falling = t > 100e-6
    vstore = np.where(falling, 2.0 - (2.0 - 0.3) * (t - 100e-6) / 250e-6, vstore)
    vref = np.where(vstore > 0.9, 0.99, 0.99 * (vstore / 0.9) ** 2)
    vref = np.where(t < 5e-6, 0.0, vref)
    rail = np.clip((t - start) * slope, 0, final)
    rail = np.where(falling, np.minimum(final, vstore - vdo), rail)
    high = np.zeros_like(t, dtype=bool)
    state = False
    for k, r in enumerate(rail):
        state = r > (final * pgoff if state else final * pgon)
        high[k] = state
    pg = np.where(high, rail, 0.0)
    return t, vstore, rail, pg, vref


def test_regulator_dynamics_known_answers():
    t, vstore, rail, pg, vref = regulator_record()
    found = envelope.regulator_dynamics(t, vstore, rail, pg, vref, 100e-6)
    vstart = 0.9 * math.sqrt(0.9)
    begin = vstart / 2.0 * 1e-6
    assert found["vrail"] == pytest.approx(1.2, abs=1e-6)
    assert found["srate"] == pytest.approx(0.05e6, rel=1e-3)
    assert found["vstart"] == pytest.approx(vstart, abs=2e-3)
    assert found["tref"] == pytest.approx(10e-6 + 0.3 * 1.2 / 0.05e6 - begin, abs=0.05e-6)
    assert found["pgon"] == pytest.approx(0.96, abs=3e-3)
    assert found["pgoff"] == pytest.approx(0.87, abs=3e-3)
    assert found["vdo"] == pytest.approx(0.2, abs=1e-6)


def test_regulator_dynamics_follows_a_slower_slew():
    t, vstore, rail, pg, vref = regulator_record(slope=0.025e6)
    found = envelope.regulator_dynamics(t, vstore, rail, pg, vref, 100e-6)
    assert found["srate"] == pytest.approx(0.025e6, rel=1e-3)


def test_regulator_dynamics_refuses_stuck_power_good():
    t, vstore, rail, _, vref = regulator_record()
    with pytest.raises(MeasureError):
        envelope.regulator_dynamics(t, vstore, rail, np.zeros_like(t), vref, 100e-6)


def test_regulator_dynamics_refuses_hold_outside_run():
    t, vstore, rail, pg, vref = regulator_record()
    with pytest.raises(MeasureError):
        envelope.regulator_dynamics(t, vstore, rail, pg, vref, 400e-6)


def test_regulator_dynamics_refuses_short_trace():
    t, vstore, rail, pg, vref = regulator_record()
    with pytest.raises(MeasureError):
        envelope.regulator_dynamics(t, vstore, rail[:-5], pg, vref, 100e-6)


# wake and agreement

def test_wake_figures_known_answers():
    t = np.linspace(0, 120e-6, 6001)
    rail = 1.2 * (1 - np.exp(-np.clip(t - 20e-6, 0, None) / 4e-6))
    pg = np.where(t > 37e-6, rail, 0.0)
    found = envelope.wake_figures(t, rail, pg, 120e-6)
    # inside 2% once exp(-(t - 20 us)/4 us) < 0.02
    assert found["wake_rail_us"] == pytest.approx(20 + 4 * math.log(50), abs=0.05)
    assert found["wake_pg_us"] == pytest.approx(37, abs=0.05)


def test_wake_figures_leave_out_a_rail_that_never_settles():
    t = np.linspace(0, 120e-6, 6001)
    rail = 0.6 + 0.2 * np.sin(2 * np.pi * t / 10e-6)
    found = envelope.wake_figures(t, rail, np.zeros_like(t), 120e-6)
    assert "wake_rail_us" not in found
    assert "wake_pg_us" not in found


def test_agreement_in_both_directions():
    assert envelope.agreement_pct(2.10, 2.00) == pytest.approx(5.0)
    assert envelope.agreement_pct(1.90, 2.00) == pytest.approx(5.0)
    assert envelope.agreement_pct(2.00, 1.90) == pytest.approx(100 * 0.1 / 1.9)
    with pytest.raises(MeasureError):
        envelope.agreement_pct(2.0, float("nan"))
    with pytest.raises(MeasureError):
        envelope.agreement_pct(2.0, 0.0)


# decks

def test_pattern_gaps_and_pwl():
    keyed = envelope.pattern(gaps=((10e-6, 2e-6),), power=-6, end=20e-6)
    assert [p for _, p in keyed] == [-6, -6, None, None, -6, -6]
    text = envelope.envelope_pwl(keyed)
    assert text.split()[5] == f"{envelope.OFF_DBM}"
    with pytest.raises(MeasureError):
        envelope.envelope_pwl([(0.0, -6), (0.0, None)])
    with pytest.raises(MeasureError):
        envelope.envelope_pwl([])


def test_model_card_needs_every_parameter():
    params = {key: 1.0 for key in envelope.MODEL_KEYS}
    params["n"] = 4
    assert envelope.model_card(params).startswith(".model carvest_env carvest n=4 ")
    del params["fc"]
    with pytest.raises(MeasureError):
        envelope.model_card(params)


# the compiled model against its own equations

def test_model_settles_where_its_equations_do(tmp_path):
    params = {key: 0.0 for key in envelope.MODEL_KEYS}
    params.update(n=4, vi0=2.8, vd=0.05, rpump=90e3, rdiode=5e3, ileak=0.2e-6, mleak=0.1,
                  glim=0.0, vclamp=5.0, vsoft=0.01, gclamp=1e-6, vrail=1.2, iq0=0.8e-6,
                  giq=0.0, vq=2.0, vstart=0.9, tref=5e-6, jump=0.3, vdo=0.2, fc=100e3, srate=0.05e6,
                  pgon=0.96, pgoff=0.87, tpg=0.2e-6)
    deck = f"""* model check
vpin pin 0 dc -10
nchip pin vstore vrail pg 0 carvest_env
{envelope.model_card(params)}
cstore vstore 0 20p
rload vrail 0 600k
.control
pre_osdi {envelope.OSDI}
op
echo "vstore = $&v(vstore)"
echo "rail = $&v(vrail)"
echo "pg = $&v(pg)"
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"(?m)^(vstore|rail|pg) = (\S+)$", done.stdout))
    assert set(values) == {"vstore", "rail", "pg"}, done.stdout + done.stderr
    vstore = float(values["vstore"])
    # (Voc - V)/Rout = leakage + quiescent + load
    voc = 4 * (2.8 * 10 ** -0.5 - 0.05)
    rout = 90e3 + 5e3 / (2.8 * 10 ** -0.5) ** 2
    draw = 0.2e-6 * vstore ** 0.1 + 0.8e-6 + 1.2 / 600e3
    assert vstore == pytest.approx(voc - rout * draw, abs=2e-3)
    assert float(values["rail"]) == pytest.approx(1.2, abs=2e-3)
    assert float(values["pg"]) == pytest.approx(1.2, abs=2e-3)


def test_alone_deck_leaves_the_limiter_and_regulator_out(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    params = {key: 1.0 for key in envelope.MODEL_KEYS}
    params["n"] = 5
    deck = envelope.alone_deck({"header": str(header)}, params, -14)
    assert "vpin pin 0 dc -14" in deck
    assert re.search(r"(?m)^\.model carvest_env carvest n=5 .* alone=1$", deck)
    assert "rstore vstore 0 400000" in deck
    assert "rload" not in deck


def test_model_alone_is_the_multiplier_into_its_load(tmp_path):
    params = {key: 0.0 for key in envelope.MODEL_KEYS}
    params.update(n=5, vi0=1.05, vd=0.02, rpump=90e3, rdiode=3e3, ileak=0.0, mleak=0.1,
                  glim=1e-6, vclamp=1.0, vsoft=0.01, gclamp=1e-3, vrail=1.2, iq0=2e-6,
                  giq=0.0, vq=2.0, vstart=0.9, tref=5e-6, jump=0.3, vdo=0.2, fc=100e3, srate=0.05e6,
                  pgon=0.96, pgoff=0.87, tpg=0.2e-6)
    found = {}
    for alone in (1, 0):
        deck = f"""* model alone check
vpin pin 0 dc -10
nchip pin vstore vrail pg 0 carvest_env
{envelope.model_card(params)} alone={alone}
cstore vstore 0 20p
rstore vstore 0 400k
.control
pre_osdi {envelope.OSDI}
op
echo "vstore = $&v(vstore)"
.endc
.end
"""
        (tmp_path / "alone.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=tmp_path, capture_output=True, text=True)
        values = re.findall(r"(?m)^vstore = (\S+)$", done.stdout)
        assert values, done.stdout + done.stderr
        found[alone] = float(values[0])
    vi = 1.05 * 10 ** -0.5
    voc = 5 * (vi - 0.02)
    rout = 90e3 + 3e3 / vi ** 2
    assert found[1] == pytest.approx(voc * 400e3 / (400e3 + rout), abs=1e-3)
    # with the limiter and the regulator the same model sits at the clamp, far lower
    assert found[0] < 1.1
