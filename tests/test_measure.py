import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from carvest import measure, ngspice
from carvest.ngspice import SimulationError, printed, read_table

CASES = Path(__file__).parent / "cases"


# crossings

def test_crossing_rise_and_fall_of_a_known_ramp():
    t = np.linspace(0, 10e-6, 101)
    y = np.where(t < 5e-6, t / 5e-6, 2 - t / 5e-6)  # up to 1 V at 5 us, back to 0 at 10 us
    assert measure.crossing(t, y, 0.25, "rise") == pytest.approx(1.25e-6, rel=1e-6)
    assert measure.crossing(t, y, 0.25, "fall") == pytest.approx(8.75e-6, rel=1e-6)


def test_crossing_after_skips_earlier_edges():
    t = np.linspace(0, 4, 401)
    y = np.sin(2 * np.pi * t)
    assert measure.crossing(t, y, 0.0, "rise", after=0.5) == pytest.approx(1.0, abs=1e-9)


def test_crossing_absent_gives_none():
    t = np.linspace(0, 1, 11)
    assert measure.crossing(t, 0.2 * t, 0.5, "rise") is None
    assert measure.crossing(t, t, 0.5, "fall") is None


@pytest.mark.parametrize("t, y", [
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([0, 1, 2], [0, float("nan"), 1]),
    ([0, 2, 1], [0, 1, 2]),
])
def test_crossing_rejects_garbled_traces(t, y):
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, y, 0.5)


def test_crossing_rejects_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 1], [0, 1], 0.5, "up")


# settling

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 50e-6, 5001)
    tau = 5e-6
    y = 1.2 * (1 - np.exp(-t / tau))
    expected = -tau * math.log(0.02)  # 19.56 us into a 2% band
    assert measure.settle_time(t, y, 1.2, 0.024) == pytest.approx(expected, rel=2e-3)


def test_settle_time_counts_the_last_entry_after_ringing():
    t = np.linspace(0, 10, 10001)
    y = 1 + np.exp(-t) * np.cos(2 * np.pi * t)
    answer = measure.settle_time(t, y, 1.0, 0.05)
    tail = t >= answer
    assert np.all(np.abs(y[tail] - 1) <= 0.05 + 1e-9)
    assert np.any(np.abs(y[t < answer - 0.01] - 1) > 0.05)


def test_settle_time_none_when_it_ends_outside():
    t = np.linspace(0, 1, 11)
    assert measure.settle_time(t, t, 0.2, 0.05) is None


def test_settle_time_needs_a_positive_band():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1], [1, 1], 1, 0)


# means

def test_window_mean_of_a_sine_and_an_offset():
    t = np.linspace(0, 3e-9, 3001)
    y = 0.7 + np.sin(2 * np.pi * 1e9 * t)
    assert measure.window_mean(t, y, 1e-9, 3e-9) == pytest.approx(0.7, abs=1e-5)


def test_window_mean_of_a_ramp_on_uneven_steps():
    t = np.array([0.0, 0.1, 0.5, 0.6, 2.0])
    assert measure.window_mean(t, 3 * t, 0.0, 2.0) == pytest.approx(3.0)
    assert measure.window_mean(t, 3 * t, 0.5, 2.0) == pytest.approx(3.75)


def test_window_mean_outside_trace_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_mean([0, 1], [0, 1], 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.window_mean([0, 1], [0, 1], 0.5, 0.5)



def test_window_min_of_a_swing_below_ground():
    # rf swings 0.9 V about 0.05 V; an earlier, deeper dip lies before the window
    t = np.linspace(0, 4e-9, 4001)
    y = 0.05 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    y[:500] = -2.0
    assert measure.window_min(t, y, 1e-9, 4e-9) == pytest.approx(-0.85, abs=1e-5)
    assert measure.window_min(t, -y, 1e-9, 4e-9) == pytest.approx(-0.95, abs=1e-5)


def test_window_min_takes_the_lower_dip_in_either_order():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert measure.window_min(t, [0.0, -0.3, 0.0, -0.5, 0.0], 0.5, 4.0) == pytest.approx(-0.5)
    assert measure.window_min(t, [0.0, -0.5, 0.0, -0.3, 0.0], 0.5, 4.0) == pytest.approx(-0.5)
    # the window's ends are interpolated, not taken from the nearest sample
    assert measure.window_min(t, 0.1 * t, 1.5, 4.0) == pytest.approx(0.15)


def test_window_min_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.window_min([0, 1], [0, 1], 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.window_min([0, 1, 2], [0, float("nan"), 1], 0.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.window_min([0, 1, 2], [0, 1], 0.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.window_min([0, 1, 2], [0, 1, 2], 1.0, 1.0)

# source fit

def _source(voc, r, volts):
    return [(v, (voc - v) / r) for v in volts]


@pytest.mark.parametrize("order", [1, -1])
def test_line_through_recovers_a_thevenin_source(order):
    points = _source(2.3, 80e3, [1.70, 1.76, 1.83, 1.90])[::order]
    voc, r = measure.line_through(points)
    assert voc == pytest.approx(2.3, rel=1e-9)
    assert r == pytest.approx(80e3, rel=1e-9)


def test_line_through_rejects_close_points_and_negative_resistance():
    with pytest.raises(measure.MeasureError):
        measure.line_through(_source(2.0, 50e3, [1.80, 1.81]))
    with pytest.raises(measure.MeasureError):
        measure.line_through([(1.8, -1e-6), (1.9, 1e-6)])
    with pytest.raises(measure.MeasureError):
        measure.line_through([(1.8, 1e-6)])
    with pytest.raises(measure.MeasureError):
        measure.line_through([(1.8, float("nan")), (1.9, 1e-6)])


def test_secant_converges_on_a_bent_source():
    def current(v):
        return 4e-6 * (1 - math.exp((v - 2.05) / 0.4))  # zero at 2.05 V

    points = [(1.6, current(1.6))]
    for _ in range(8):
        if measure.bracket(points, 0.010):
            break
        v = measure.secant_preset(points)
        points.append((v, current(v)))
    root, r = measure.settled_output(points)
    assert root == pytest.approx(2.05, abs=2e-3)
    assert r == pytest.approx(0.4 / 4e-6, rel=0.15)


def _searched(current, first, runs=11):
    """Presets and currents of a zero search on a known current law, until it is bracketed."""
    points = [(first, current(first))]
    for _ in range(runs):
        if measure.bracket(points, 0.010):
            break
        v = measure.secant_preset(points)
        points.append((v, current(v)))
    assert measure.bracket(points, 0.010) is not None
    return points


def test_search_on_a_clamp_knee_is_quick():
    def current(v):
        # multiplier falling gently, limiter rising steeply, zero near 3.206 V
        return 25e-6 - 8e-6 * (v - 2.9) - 1e-9 * math.exp((v - 2.9) / 0.03)

    root = 2.9 + 0.03 * math.log((25e-6 - 8e-6 * 0.306) / 1e-9)
    points = _searched(current, 2.9)
    assert len(points) <= 9
    found, r = measure.settled_output(points + [(root - 0.03, current(root - 0.03))])
    assert found == pytest.approx(root, abs=3e-3)


def test_search_on_a_sharp_knee_does_not_creep():
    def current(v):
        # as at ss and 0 C at -10 dBm: nearly flat, then the limiter takes tens of uA in 40 mV
        return 8.2e-6 - 5.8e-6 * (v - 1.9) - 36e-6 * math.exp((v - 3.15) / 0.008)

    assert len(_searched(current, 1.9)) <= 10


def test_search_from_above_a_knee_does_not_creep():
    def current(v):
        # as at ff and 70 C at -10 dBm: settled near 2.10 V, the limiter's knee above 2.4 V
        return 5.7e-6 * (2.1 - v) - 320e-6 * math.exp((v - 2.6) / 0.06)

    assert len(_searched(current, 2.6)) <= 11


def test_bracketed_step_stays_inside_the_bracket():
    points = [(3.0, 20e-6), (3.4, -140e-6), (3.05, 19e-6)]
    v = measure.secant_preset(points)
    assert 3.05 < v < 3.4


def test_secant_first_step_goes_the_way_of_the_current():
    assert measure.secant_preset([(1.8, 1e-6)]) == pytest.approx(1.9)
    assert measure.secant_preset([(1.8, -1e-6)]) == pytest.approx(1.7)


def test_bracket_needs_opposite_signs_in_order():
    assert measure.bracket([(1.80, 1e-6), (1.85, 2e-7)]) is None
    assert measure.bracket([(1.80, -1e-6), (1.805, 1e-6)]) is None  # current rising with voltage
    pair = measure.bracket([(1.805, -1e-7), (1.80, 1e-7), (1.7, 2e-6)])
    assert pair == ((1.80, 1e-7), (1.805, -1e-7))


def test_settled_output_fails_without_a_bracket():
    with pytest.raises(measure.MeasureError):
        measure.settled_output([(1.8, 1e-6), (1.9, 5e-7)])


def test_settled_output_fails_on_points_under_20_mv():
    with pytest.raises(measure.MeasureError):
        measure.settled_output([(1.800, 1e-7), (1.805, -1e-7)])


# trim

def test_pick_trim_nearest_in_both_orders():
    codes = [-2, -1, 0, 1]
    rails = [1.17, 1.183, 1.195, 1.207]
    assert measure.pick_trim(codes, rails) == 0
    assert measure.pick_trim(codes[::-1], rails[::-1]) == 0


def test_pick_trim_tie_goes_to_the_code_nearer_zero():
    assert measure.pick_trim([-3, 2], [1.19, 1.21]) == 2
    assert measure.pick_trim([2, -3], [1.21, 1.19]) == 2


def test_pick_trim_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.pick_trim([0, 1], [1.2])
    with pytest.raises(measure.MeasureError):
        measure.pick_trim([0, 1], [1.2, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.pick_trim([], [])


def test_step_max_finds_the_largest_step_in_any_order():
    codes = list(range(-8, 8))
    rails = [1.2 * (1 + 0.01 * c) for c in codes]
    rails[10] += 0.006  # one step of 1.5% and the next of 0.5%
    assert measure.step_max_pct(codes, rails) == pytest.approx(1.5, rel=1e-6)
    assert measure.step_max_pct(codes[::-1], rails[::-1]) == pytest.approx(1.5, rel=1e-6)


def test_step_max_needs_consecutive_codes():
    with pytest.raises(measure.MeasureError):
        measure.step_max_pct([0, 2], [1.2, 1.22])


def test_worst_error_is_the_largest_either_side():
    assert measure.worst_error_pct([1.19, 1.23, 1.20]) == pytest.approx(2.5)
    assert measure.worst_error_pct([1.23, 1.19, 1.14]) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_error_pct([])


# loop

def _two_pole(f, dc=1000.0, p1=100.0, p2=300e3):
    s = 1j * f
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_loop_figures_of_a_two_pole_loop():
    f = np.logspace(0, 8, 801)
    pm, ugf, gm = measure.loop_figures(f, _two_pole(f))
    # unity near 100 kHz; the second pole at 300 kHz leaves about 72 degrees
    w = ugf
    expected = 180 - math.degrees(math.atan(w / 100.0) + math.atan(w / 300e3))
    assert abs(_two_pole(np.array([ugf]))[0]) == pytest.approx(1.0, rel=0.01)
    assert pm == pytest.approx(expected, abs=0.5)
    assert 60 < pm < 80
    assert gm is None


def test_loop_figures_gain_margin_with_a_third_pole():
    f = np.logspace(0, 9, 901)
    def third(x):
        return _two_pole(x) / (1 + 1j * x / 200e3)

    pm, ugf, gm = measure.loop_figures(f, third(f))
    fine = np.logspace(3, 7, 400001)
    mag = np.abs(third(fine))
    phase = np.degrees(np.unwrap(np.angle(third(fine))))
    f_unity = fine[np.argmin(np.abs(mag - 1))]
    f_180 = fine[np.argmin(np.abs(phase + 180))]
    assert ugf == pytest.approx(f_unity, rel=0.01)
    assert pm == pytest.approx(180 + np.interp(f_unity, fine, phase), abs=0.5)
    assert gm == pytest.approx(-20 * np.log10(np.interp(f_180, fine, mag)), abs=0.2)
    assert 0 < gm < 20


def test_loop_figures_sign_slip_is_caught():
    f = np.logspace(0, 8, 801)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(f, -_two_pole(f))


def test_loop_figures_rejects_garbled_input():
    f = np.logspace(0, 8, 801)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(f[::-1], _two_pole(f))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(f, 0.5 * np.ones_like(f))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(f[:2], _two_pole(f[:2]))


# tables

def test_read_table_of_a_wrdata_file():
    data = read_table(CASES / "table_ok.txt")
    assert list(data) == ["time", "v(vrail)", "v(pg)"]
    assert data["v(vrail)"][2] == pytest.approx(1.19)


def test_read_table_rejects_a_short_row():
    with pytest.raises(SimulationError):
        read_table(CASES / "table_short_row.txt")


def test_read_table_rejects_a_missing_file():
    with pytest.raises(SimulationError):
        read_table(CASES / "no_such_table.txt")


def test_cpu_seconds_counts_a_finished_simulation():
    before = ngspice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert ngspice.cpu_seconds() > before >= 0


def test_printed_takes_the_last_value_and_fails_when_absent():
    text = "rail = 1.1\nrail = 1.2\nother = 3\n"
    assert printed(text, "rail") == pytest.approx(1.2)
    with pytest.raises(SimulationError):
        printed(text, "vmult")


# carrier gap and return

def _keyed(dip=0.08, peak=0.05, order=1):
    t = np.linspace(0, 10e-6, 10001)
    rail = np.full_like(t, 1.20)
    gap, back = 1e-6, 6e-6
    sag = (t > gap) & (t < back)
    rail[sag] -= dip * np.sin(np.pi * (t[sag] - gap) / (back - gap))
    bump = t >= back
    rail[bump] += peak * np.exp(-(t[bump] - back) / 0.5e-6) * order
    vstore = np.where(t < gap, 2.5, np.where(t < back, 2.5 - 0.15e6 * (t - gap), 3.25))
    pg = np.where(rail > 1.10, 1.2, 0.0)
    return t, rail, vstore, pg, gap, back


def test_keyed_figures_of_a_known_gap():
    figures = measure.keyed_figures(*_keyed())
    assert figures["rail_before"] == pytest.approx(1.20)
    assert figures["rail_min"] == pytest.approx(1.12, abs=1e-4)
    assert figures["rail_peak"] == pytest.approx(1.25, abs=1e-4)
    assert figures["vstore_gap_min"] == pytest.approx(1.75, abs=1e-3)
    assert figures["vstore_peak"] == pytest.approx(3.25)
    assert figures["pg_min"] == pytest.approx(1.2)
    # 2% of 1.20 V is 24 mV, reached when 50 mV has decayed by ln(50/24) time constants
    assert figures["t_back_us"] == pytest.approx(0.5 * math.log(50 / 24), rel=0.01)


def test_keyed_figures_take_the_peak_and_dip_whichever_is_larger():
    low = measure.keyed_figures(*_keyed(dip=0.15, peak=0.01))
    high = measure.keyed_figures(*_keyed(dip=0.01, peak=0.15))
    assert low["rail_min"] < high["rail_min"]
    assert high["rail_peak"] > low["rail_peak"]
    below = measure.keyed_figures(*_keyed(dip=0.01, peak=0.15, order=-1))
    assert below["rail_min"] == pytest.approx(1.05, abs=1e-4)
    assert below["pg_min"] == 0.0


def test_keyed_figures_need_the_gap_inside_the_run():
    t, rail, vstore, pg, gap, back = _keyed()
    with pytest.raises(measure.MeasureError):
        measure.keyed_figures(t, rail, vstore, pg, back, gap)
    with pytest.raises(measure.MeasureError):
        measure.keyed_figures(t, rail, vstore, pg, gap, 20e-6)
    rail[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.keyed_figures(t, rail, vstore, pg, gap, back)


def test_keyed_figures_give_the_watch_after_the_return():
    assert measure.keyed_figures(*_keyed())["watch_us"] == pytest.approx(4.0)


# keyed run joined to the regulator alone

def _watch(offset=0.0):
    # keyed run to 8 us with the return at 6 us, then the regulator alone for 20 us
    t = np.linspace(0, 8e-6, 8001)
    gap, back = 1e-6, 6e-6
    rail = np.full_like(t, 1.20)
    rail[(t > gap) & (t < back)] -= 0.02
    rail[t >= back] += 0.05 * np.cos(2 * np.pi * (t[t >= back] - back) / 10e-6)
    keyed = {"time": t, "v(vrail)": rail, "v(vstore)": np.where(t < back, 2.5, 2.9),
             "v(pg)": np.full_like(t, 1.2)}
    # the loop's undershoot of 60 mV over the first 10 us, then the rail before the gap
    later = np.linspace(0, 20e-6, 2001)
    sag = 0.06 * np.sin(np.pi * later / 10e-6) * (later < 10e-6)
    rest = 1.20 + (rail[-1] - 1.20) * np.exp(-later / 1e-6) - sag - offset * (later > 0)
    watch = {"time": later + t[-1], "v(vrail)": rest, "v(vstore)": np.full_like(later, 2.9),
             "v(pg)": np.full_like(later, 1.2)}
    return keyed, watch, gap, back


def _joined_figures(keyed, watch, gap, back):
    trace, _ = measure.joined(keyed, watch, ("v(vrail)", "v(vstore)", "v(pg)"))
    return measure.keyed_figures(trace["time"], trace["v(vrail)"], trace["v(vstore)"],
                                 trace["v(pg)"], gap, back)


def test_joined_trace_is_one_run_without_the_repeated_point():
    keyed, watch, _, _ = _watch()
    trace, jump = measure.joined(keyed, watch, ("v(vrail)", "v(pg)"))
    assert len(trace["time"]) == 8001 + 2000
    assert np.all(np.diff(trace["time"]) > 0)
    assert jump == 0.0
    assert set(trace) == {"time", "v(vrail)", "v(pg)"}
    watch["v(vrail)"][0] += 0.003
    assert measure.joined(keyed, watch, ("v(vrail)",))[1] == pytest.approx(0.003)


def test_joined_figures_take_the_minimum_inside_the_continuation():
    keyed, watch, gap, back = _watch()
    figures = _joined_figures(keyed, watch, gap, back)
    assert figures["rail_min"] == pytest.approx(1.14, abs=1e-3)
    assert figures["watch_us"] == pytest.approx(22.0)


def test_joined_figures_take_the_peak_in_the_keyed_part():
    keyed, watch, gap, back = _watch()
    figures = _joined_figures(keyed, watch, gap, back)
    assert figures["rail_peak"] == pytest.approx(1.25)
    assert figures["vstore_peak"] == pytest.approx(2.9)


def test_joined_figures_settle_only_in_the_continuation():
    keyed, watch, gap, back = _watch()
    figures = _joined_figures(keyed, watch, gap, back)
    # the rail is inside 2% of 1.20 V at the keyed run's end, and leaves it in the undershoot
    # until sin(pi t / 10 us) falls back to 0.4
    end = 10e-6 * (math.pi - math.asin(0.4)) / math.pi
    assert figures["t_back_us"] == pytest.approx(2.0 + end * 1e6, abs=0.02)


def test_joined_figures_give_no_time_back_when_the_rail_never_settles():
    keyed, watch, gap, back = _watch(offset=0.03)
    assert _joined_figures(keyed, watch, gap, back)["t_back_us"] is None


@pytest.mark.parametrize("shift", [-1e-9, 1e-9, -8e-6])
def test_join_rejects_a_continuation_that_does_not_start_at_the_run_end(shift):
    keyed, watch, _, _ = _watch()
    watch["time"] = watch["time"] + shift
    with pytest.raises(measure.MeasureError):
        measure.joined(keyed, watch, ("v(vrail)",))


def test_join_rejects_columns_that_do_not_match_their_times():
    keyed, watch, _, _ = _watch()
    watch["v(vrail)"] = watch["v(vrail)"][:-1]
    with pytest.raises(measure.MeasureError):
        measure.joined(keyed, watch, ("v(vrail)",))
    with pytest.raises(measure.MeasureError):
        measure.joined(keyed, {"time": watch["time"][:1], "v(vrail)": [1.2]}, ("v(vrail)",))


# hold-up

def test_holdup_of_a_draining_rail():
    t = np.linspace(0, 60e-6, 6001)
    # rail holds 1.20 V to 10 us, then falls 0.1 V/us; power-good follows it and drops at 14 us
    rail = np.where(t < 10e-6, 1.20, 1.20 - 0.1e6 * (t - 10e-6))
    pg = np.where(t < 14e-6, rail, 0.0)
    figures = measure.holdup(t, rail, pg, 1.116)
    assert figures["holdup_us"] == pytest.approx(10.84, abs=1e-6)
    assert figures["holdup_pg_us"] == pytest.approx(14.0, abs=0.011)


def test_holdup_counts_from_the_run_start():
    t = np.linspace(5e-6, 65e-6, 6001)
    rail = 1.20 - 0.01e6 * (t - 5e-6)
    figures = measure.holdup(t, rail, rail, 1.116)
    assert figures["holdup_us"] == pytest.approx(8.4)
    # power-good equal to the rail never falls below half of it
    assert figures["holdup_pg_us"] is None


def test_holdup_none_when_the_rail_stays_up_and_zero_when_it_starts_low():
    t = np.linspace(0, 60e-6, 601)
    up = np.full_like(t, 1.19)
    assert measure.holdup(t, up, up, 1.116) == {"holdup_us": None, "holdup_pg_us": None}
    low = measure.holdup(t, np.full_like(t, 1.0), np.zeros_like(t), 1.116)
    assert low == {"holdup_us": 0.0, "holdup_pg_us": 0.0}
    up[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.holdup(t, up, up, 1.116)
