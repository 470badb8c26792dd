import math

import numpy as np
import pytest

from carvest import chain, measure

PERIOD = 1 / chain.CARRIER


def test_window_drift_of_a_settled_ripple():
    t = np.linspace(0, 400 * PERIOD, 16001)
    v = 3.2 + 0.02 * np.sin(2 * math.pi * chain.CARRIER * t)
    mean, drift = chain.window_drift(t, v)
    assert mean == pytest.approx(3.2, abs=1e-4)
    assert abs(drift) < 1e-4


def test_window_drift_sign_follows_the_trend():
    t = np.linspace(0, 400 * PERIOD, 16001)
    rising = 3.0 + 0.1 * t / (100 * PERIOD)  # 100 mV a window
    mean, drift = chain.window_drift(t, rising)
    assert mean == pytest.approx(3.35, abs=1e-3)
    assert drift == pytest.approx(0.1, rel=1e-3)
    _, falling = chain.window_drift(t, 6.7 - rising)
    assert falling == pytest.approx(-0.1, rel=1e-3)


@pytest.mark.parametrize("t, v", [
    (np.linspace(0, 150 * PERIOD, 601), np.full(601, 3.0)),
    (np.linspace(0, 400 * PERIOD, 11), np.array([3.0] * 10 + [float("nan")])),
    (np.array([0.0]), np.array([3.0])),
])
def test_window_drift_rejects_short_or_garbled_records(t, v):
    with pytest.raises(measure.MeasureError):
        chain.window_drift(t, v)


def _env(folder):
    header = folder / "header.spice"
    header.write_text(".temp 27\n")
    return {"header": str(header), "netlist": "/x/limiter.spice"}


def test_clamp_deck_presets_every_stage_and_feeds_through_the_match(tmp_path):
    env = _env(tmp_path)
    deck = chain.clamp_deck(env, "/x/multiplier.spice", 3, 3.0, [1, 2, 3, 4], "out.txt")
    assert ".include /x/multiplier.spice" in deck and ".include /x/limiter.spice" in deck
    assert "v(xmult.n1)=0.60000" in deck and "v(xmult.n4)=2.40000" in deck
    assert "v(vstore)=3.00000" in deck
    amplitude = float(deck.split("sin(0 ")[1].split()[0])
    assert amplitude == pytest.approx(math.sqrt(8 * 50 * 10 ** 0.3 * 1e-3), rel=1e-5)
    assert f"{chain.lmatch.BOARD['l']:.6g}" in deck
    assert deck.count("sky130_fd_pr__cap_mim_m3_1") == chain.STORAGE_UNITS
    # nothing but the limiter and the storage on vstore
    assert "rload" not in deck and "regulator" not in deck


def test_rise_peak_of_an_overshoot_that_settles():
    t = np.linspace(0, 1200 * PERIOD, 48001)
    tau = 100 * PERIOD
    v = 3.15 + 0.1 * (t / tau) * np.exp(1 - t / tau)  # 3.25 V at one time constant
    assert chain.rise_peak(t, v) == pytest.approx(3.25, abs=1e-4)


def test_rise_peak_of_a_storage_still_climbing_fails():
    t = np.linspace(0, 1200 * PERIOD, 48001)
    v = 2.5 + 0.7 * t / t[-1]
    with pytest.raises(measure.MeasureError):
        chain.rise_peak(t, v)


def test_clamp_deck_with_a_clamp_stage_at_node_zero(tmp_path):
    env = _env(tmp_path)
    deck = chain.clamp_deck(env, "/x/multiplier.spice", 3, 3.0, [0, 1, 2], "out.txt")
    assert "v(xmult.n0)=0.00000" in deck and "v(xmult.n2)=2.00000" in deck
