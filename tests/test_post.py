from pathlib import Path

import numpy as np
import pytest

from carvest import measure, post
from carvest.ngspice import SimulationError, read_table

CASES = Path(__file__).resolve().parent / "cases"


def _startup_trace(pg_follows_rail=False, fall_at=0.87):
    t = np.linspace(0, 280e-6, 28001)
    rail = np.clip(1.2 * (1 - np.exp(-(t - 2e-6) / 4e-6)), 0, None)
    down = t > 80e-6
    rail[down] = 1.2 - 0.002e6 * (t[down] - 80e-6)  # falls 2 mV/us in the brown-out
    rail = np.clip(rail, 0, None)
    if pg_follows_rail:
        pg = rail.copy()
    else:
        # rises once the rail passes 92%, falls when it passes the given fraction on the way down
        pg = np.zeros_like(t)
        up = np.nonzero(rail >= 0.92 * 1.2)[0][0]
        fall = np.nonzero(down & (rail <= fall_at * 1.2))[0][0]
        pg[up + 20:fall + 20] = rail[up + 20:fall + 20]
    return {"time": t, "v(vrail)": rail, "v(pg)": pg}


def test_startup_known_answers():
    figures = post.startup(_startup_trace())
    expected = 2e-6 - 4e-6 * np.log(0.02)
    assert figures["t_rail_us"] == pytest.approx(expected * 1e6, abs=0.05)
    assert figures["pg_rise_pct"] == pytest.approx(92.2, abs=0.5)
    assert figures["pg_fall_pct"] == pytest.approx(86.6, abs=0.5)
    assert figures["t_pg_us"] > figures["t_rail_us"] - 10
    assert figures["peak_mv"] == pytest.approx(0, abs=1)


def test_startup_pg_stuck_high_gives_no_pg_time():
    figures = post.startup(_startup_trace(pg_follows_rail=True))
    assert "t_pg_us" not in figures
    assert figures["pg_rise_pct"] < 60


def test_startup_pg_late_to_fall_gives_no_pg_time():
    figures = post.startup(_startup_trace(fall_at=0.70))
    assert "t_pg_us" not in figures


def test_startup_rail_off_nominal_gives_no_rail_time():
    trace = _startup_trace()
    trace["v(vrail)"] = 0.8 * trace["v(vrail)"]
    assert "t_rail_us" not in post.startup(trace)


def test_startup_slow_rise_reads_the_trip():
    trace = _startup_trace()
    t = np.linspace(280e-6 + 1e-8, 540e-6, 26000)
    # storage back from 0.8 V at 5 mV/us, the rail 0.25 V below it until it regulates
    rail = np.clip(np.minimum(0.8 + 5e3 * np.clip(t - 300e-6, 0, None) - 0.25, 1.2), 0, None)
    pg = np.where(rail >= 0.91 * 1.2, rail, 0.0)
    trace = {"time": np.concatenate([trace["time"], t]), "v(vrail)": np.concatenate([trace["v(vrail)"], rail]),
             "v(pg)": np.concatenate([trace["v(pg)"], pg])}
    figures = post.startup(trace)
    assert figures["pg_rise_slow_pct"] == pytest.approx(91.0, abs=0.2)
    assert figures["pg_rise_pct"] == pytest.approx(92.2, abs=0.5)


def test_startup_without_a_slow_rise_gives_no_slow_trip():
    assert "pg_rise_slow_pct" not in post.startup(_startup_trace())


def _reframp_trace(slow_starts=True, fast_starts=True):
    t = np.linspace(0, 1.1e-3, 11001)
    fast = np.full_like(t, 1.0 if fast_starts else 0.02)
    slow = np.where(t < 1.03e-3, 0.02, 1.0) if slow_starts else np.full_like(t, 0.02)
    current = np.full_like(t, -80e-9)
    return {"time": t, "v(xfast.vref)": fast, "v(xslow.vref)": slow, "i(vref)": current}


def test_reframp_settles_after_the_ramp():
    figures = post.reframp(_reframp_trace())
    assert figures["settle_us"] == pytest.approx(30, abs=0.2)
    assert figures["iref_na"] == pytest.approx(80)


def test_reframp_stuck_references_give_nothing():
    assert "settle_us" not in post.reframp(_reframp_trace(slow_starts=False))
    assert "settle_us" not in post.reframp(_reframp_trace(slow_starts=False, fast_starts=False))


def _quiescent_trace(vref=1.0, rail=1.2):
    t = np.linspace(0, 150e-6, 1501)
    return {"time": t, "v(vrail)": np.full_like(t, rail), "v(xreg.vref)": np.full_like(t, vref),
            "i(vsup)": np.full_like(t, -1.3e-6)}


def test_quiescent_current_and_its_conditions():
    assert post.quiescent(_quiescent_trace())["iq_ua"] == pytest.approx(1.3)
    assert "iq_ua" not in post.quiescent(_quiescent_trace(vref=0.05))
    assert "iq_ua" not in post.quiescent(_quiescent_trace(rail=0.4))


def _injections(gain, ratio):
    """Voltage and current ratios of a loop whose return side is `ratio` times the drive side's
    impedance: tv = A + r and ti = (1 + A)/r for T = A/(1 + r)."""
    amplifier = gain * (1 + ratio)
    tv = amplifier + ratio
    ti = (1 + amplifier) / ratio
    return {"tv_real": tv.real, "tv_imag": tv.imag, "ti_real": ti.real, "ti_imag": ti.imag}


def test_loop_figures_from_a_table():
    f = np.logspace(1, 9, 161)
    gain = 1000 / ((1 + 1j * f / 100) * (1 + 1j * f / 300e3))
    # the return side's impedance rises over the input's above 100 kHz, as at fb
    figures = post.loop({"frequency": f, **_injections(gain, 1j * f / 1e5)})
    assert figures["dc_gain_db"] == pytest.approx(60 - 10 * np.log10(1.01), abs=1e-3)
    assert figures["ugf_khz"] == pytest.approx(95.3, rel=0.02)
    assert 70 < figures["pm_deg"] < 75
    assert figures["top_gain_db"] < -60


def test_loop_missing_column_fails():
    with pytest.raises(KeyError):
        post.loop({"frequency": np.logspace(1, 8, 10), "tv_real": np.ones(10)})


def test_startup_garbled_trace_fails():
    trace = _startup_trace()
    trace["v(vrail)"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        post.startup(trace)


def _storage_trace(bumps=(), final=1.2):
    """Every case settled at `final`, with (case, time, height) bumps added on the rail."""
    t = np.linspace(0, 200e-6, 20001)
    data = {"time": t}
    for node in post.STORAGE_CASES.values():
        rail = np.full_like(t, final)
        rail[t < 20e-6] = final * t[t < 20e-6] / 20e-6
        data[f"v({node}rail)"] = rail
    for case, when, height in bumps:
        node = post.STORAGE_CASES[case]
        # a 2 us triangle
        data[f"v({node}rail)"] = data[f"v({node}rail)"] + height * np.clip(1 - abs(t - when) / 1e-6, 0, None)
    # power-good is high from 25 us and swings to the rail
    for node in post.STORAGE_CASES.values():
        data[f"v({node}pg)"] = np.where(t > 25e-6, data[f"v({node}rail)"], 0.0)
    return data


def test_storage_peak_and_settling_after_the_edge():
    figures = post.storage(_storage_trace([("rise", 101e-6, 0.06)]))
    assert figures["rise_peak_v"] == pytest.approx(1.26, abs=1e-4)
    assert figures["rise_min_v"] == pytest.approx(1.2, abs=1e-6)
    # the bump leaves the 2% band (24 mV) 0.6 us before its top and re-enters 0.6 us after it
    assert figures["rise_settle_us"] == pytest.approx(1.6, abs=0.02)
    assert figures["rise_pg_min_v"] == pytest.approx(1.2, abs=1e-6)


def test_storage_fall_minimum_and_power_good_dip():
    figures = post.storage(_storage_trace([("fall", 105e-6, -0.1)]))
    assert figures["fall_min_v"] == pytest.approx(1.1, abs=1e-4)
    assert figures["fall_peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["fall_pg_min_v"] == pytest.approx(1.1, abs=1e-4)


def test_storage_bump_before_the_edge_does_not_count():
    figures = post.storage(_storage_trace([("rise", 60e-6, 0.3), ("dropout", 60e-6, -0.3)]))
    assert figures["rise_peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["dropout_min_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["dropout_pg_min_v"] == pytest.approx(1.2, abs=1e-6)


def test_storage_start_up_is_judged_over_the_whole_run():
    figures = post.storage(_storage_trace([("startup", 30e-6, 0.05)]))
    assert figures["startup_peak_v"] == pytest.approx(1.25, abs=1e-4)
    assert figures["startup_min_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.04, 0.09), (0.09, 0.04)])
def test_storage_takes_the_larger_of_two_peaks_in_either_order(first, second):
    figures = post.storage(_storage_trace([("rise", 102e-6, first), ("rise", 140e-6, second)]))
    assert figures["rise_peak_v"] == pytest.approx(1.29, abs=1e-4)


@pytest.mark.parametrize("first, second", [(-0.03, -0.08), (-0.08, -0.03)])
def test_storage_takes_the_deeper_of_two_dips_in_either_order(first, second):
    figures = post.storage(_storage_trace([("fall", 102e-6, first), ("fall", 140e-6, second)]))
    assert figures["fall_min_v"] == pytest.approx(1.12, abs=1e-4)


def test_storage_rail_off_nominal_gives_no_settling_time():
    figures = post.storage(_storage_trace(final=0.9))
    assert "rise_settle_us" not in figures
    assert figures["rise_peak_v"] == pytest.approx(0.9, abs=1e-6)


def test_storage_missing_case_fails():
    data = _storage_trace()
    del data["v(droprail)"]
    with pytest.raises(KeyError):
        post.storage(data)


def test_storage_garbled_trace_fails():
    data = _storage_trace()
    data["v(fallrail)"][15000] = np.nan
    with pytest.raises(measure.MeasureError):
        post.storage(data)


def test_storage_run_ending_at_the_edge_fails():
    data = _storage_trace()
    keep = data["time"] <= 100e-6
    with pytest.raises(measure.MeasureError):
        post.storage({name: values[keep] for name, values in data.items()})


def test_storage_table_with_a_short_row_fails():
    with pytest.raises(SimulationError):
        post.storage(read_table(CASES / "storage_short_row.txt"))


def test_storage_power_good_rising_edge_is_no_dip():
    data = _storage_trace()
    t = data["time"]
    # a 10 us rising edge at start-up, then a dip to 1.0 V after the start-up edge
    data["v(startpg)"] = np.clip((t - 25e-6) / 10e-6, 0, 1) * 1.2
    data["v(startpg)"][(t > 150e-6) & (t < 151e-6)] = 1.0
    figures = post.storage(data)
    assert figures["startup_pg_min_v"] == pytest.approx(1.0, abs=1e-6)


def test_storage_power_good_that_never_rises_gives_no_level():
    data = _storage_trace()
    data["v(fallpg)"] = np.zeros_like(data["time"])
    figures = post.storage(data)
    assert "fall_pg_min_v" not in figures
    assert figures["fall_min_v"] == pytest.approx(1.2, abs=1e-6)
