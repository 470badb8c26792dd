import math

import numpy as np
import pytest

from carvest import law


def synthetic(n, vd, amplitudes):
    return [n * (vi - vd) for vi in amplitudes]


# known law

@pytest.mark.parametrize("n, vd", [(2, 0.18), (3, 0.21), (4, 0.34), (7, 0.12), (8, 0.47)])
def test_recovers_vd(n, vd):
    amplitudes = [0.5, 0.7, 0.9, 1.1]
    found, residual = law.fit_vd(amplitudes, synthetic(n, vd, amplitudes), n)
    assert found == pytest.approx(vd, abs=1e-9)
    assert residual < 1e-9


def test_wrong_n_leaves_residual():
    # a slope error shows in the residual, so a doubled n cannot pass as a good fit
    amplitudes = [0.5, 0.7, 0.9, 1.1]
    outputs = synthetic(5, 0.3, amplitudes)
    _, good = law.fit_vd(amplitudes, outputs, 5)
    _, bad = law.fit_vd(amplitudes, outputs, 9)
    assert good < 1e-9
    assert bad > 0.1


def test_negative_vd_keeps_its_sign():
    amplitudes = [0.3, 0.4, 0.5]
    vd, _ = law.fit_vd(amplitudes, synthetic(3, -0.05, amplitudes), 3)
    assert vd == pytest.approx(-0.05, abs=1e-9)


def test_noisy_points_fit_within_noise():
    rng = np.random.default_rng(7)
    amplitudes = np.linspace(0.5, 1.0, 6)
    outputs = 5 * (amplitudes - 0.25) + rng.normal(0, 0.01, amplitudes.size)
    vd, residual = law.fit_vd(amplitudes, outputs, 5)
    assert vd == pytest.approx(0.25, abs=0.01)
    assert residual < 0.02


# order of points

def test_both_orders_agree():
    amplitudes = [0.55, 0.8, 0.95, 1.2]
    outputs = [1.1, 2.3, 3.0, 4.4]
    forward = law.fit_vd(amplitudes, outputs, 5)
    backward = law.fit_vd(amplitudes[::-1], outputs[::-1], 5)
    assert forward == pytest.approx(backward, abs=1e-12)
    # the mean of vi - vn/n over the four points
    assert forward[0] == pytest.approx(0.335, abs=1e-9)


def test_choose_smallest_n_that_reaches_target():
    fits = {3: 0.15, 5: 0.2, 7: 0.3, 9: 0.4}
    n, output = law.choose_n(fits, 0.9, 2.5)
    assert n == 5
    assert output == pytest.approx(3.5)
    assert law.choose_n({9: 0.4, 3: 0.15, 7: 0.3}, 0.9, 2.0)[0] == 3


def test_choose_n_counts_fit_error():
    fits = {3: 0.49, 5: 0.51}
    assert law.choose_n(fits, 1.09, 1.8)[0] == 3
    assert law.choose_n(fits, 1.09, 1.8, {3: 0.085, 5: 0.155})[0] == 5
    with pytest.raises(ValueError):
        law.choose_n(fits, 1.09, 1.8, {3: math.nan, 5: 0.1})


def test_choose_n_fails_when_none_reaches():
    with pytest.raises(ValueError):
        law.choose_n({3: 0.5, 5: 0.6}, 0.7, 2.0)


# missing or garbled input

@pytest.mark.parametrize("amplitudes, outputs", [
    ([], []),
    ([0.5], [1.0]),
    ([0.5, 0.7, 0.9], [1.0, 2.0]),
    ([0.5, math.nan, 0.9], [1.0, 2.0, 3.0]),
    ([0.5, 0.7, 0.9], [1.0, math.inf, 3.0]),
    ([0.5, 0.7, 0.9], [3.0, 2.0, 1.0]),
    ([0.5, 0.5, 0.9], [1.0, 1.0, 3.0]),
    ([0.5, 0.7, 0.9], [1.0, 1.0, 3.0]),
    ([0.5, 0.7, 0.9], ["1.0", "x", "3.0"]),
    ([0.5, None, 0.9], [1.0, 2.0, 3.0]),
    ([-0.5, 0.7, 0.9], [1.0, 2.0, 3.0]),
    ([[0.5, 0.7], [0.9, 1.1]], [[1.0, 2.0], [3.0, 4.0]]),
])
def test_garbled_points_raise(amplitudes, outputs):
    with pytest.raises(ValueError):
        law.fit_vd(amplitudes, outputs, 5)


@pytest.mark.parametrize("n", [0, -3, 2.0, True, "5"])
def test_bad_stage_count_raises(n):
    with pytest.raises(ValueError):
        law.fit_vd([0.5, 0.7, 0.9], [1.0, 2.0, 3.0], n)


# input admittance and match

def test_admittance_of_known_rc():
    from carvest import lmatch
    rin, cin, vi = 9.3e3, 14e-15, 1.1
    omega = 2 * math.pi * lmatch.CARRIER
    t = np.linspace(0, 120 / lmatch.CARRIER, 120 * 64 + 1)
    v = vi * np.sin(omega * t)
    i = v / rin + cin * vi * omega * np.cos(omega * t) + 3e-6
    found = lmatch.admittance(t, v, i, cycles=100)
    assert found["rin"] == pytest.approx(rin, rel=1e-3)
    assert found["cin"] == pytest.approx(cin, rel=1e-3)
    assert found["vi"] == pytest.approx(vi, rel=1e-3)
    # current drawn the wrong way round is a sign slip, not a load
    with pytest.raises(ValueError):
        lmatch.admittance(t, v, -i, cycles=100)


def test_admittance_rejects_garbled_records():
    from carvest import lmatch
    t = np.linspace(0, 5 / lmatch.CARRIER, 400)
    v = np.sin(2 * math.pi * lmatch.CARRIER * t)
    with pytest.raises(ValueError):
        lmatch.admittance(t, v, v[:-1])
    with pytest.raises(ValueError):
        lmatch.admittance(t[::-1], v, v)
    bad = v.copy()
    bad[10] = math.nan
    with pytest.raises(ValueError):
        lmatch.admittance(t, v, bad)


def test_match_presents_the_source_resistance():
    from carvest import lmatch
    rin, cin = 9.28e3, 13.8e-15
    match = lmatch.design(rin, cin)
    omega = 2 * math.pi * lmatch.CARRIER
    load = 1 / complex(1 / rin, omega * (cin + match["c"]))
    seen = match["r"] + 1j * omega * match["l"] + load
    assert seen.real == pytest.approx(50.0, rel=1e-6)
    assert seen.imag == pytest.approx(0.0, abs=1e-4)
    assert match["r"] == pytest.approx(omega * match["l"] / 30, rel=1e-9)
    with pytest.raises(ValueError):
        lmatch.design(40.0, 0.0)


def test_antenna_drives_the_available_power():
    from carvest import lmatch
    # +3 dBm (1.995 mW) available from 50 ohm is an open-circuit amplitude of 0.8934 V
    text = lmatch.antenna(3.0, {"l": 100e-9, "r": 18.85, "c": 250e-15})
    assert "sin(0 0.893367 9e+08)" in text
    assert "lmatch antenna coil 1e-07" in text
    assert "cmatch rf 0 2.5e-13" in text
    assert f"coil {lmatch.BOARD['l']:.6g}" in lmatch.antenna(-10.0)


def test_tuning_deck_carries_the_top_cell_wires_on_the_measured_port():
    from carvest import lmatch
    deck = lmatch._tuning_deck("/x/multiplier.spice", "* header", lmatch.BOARD, 2.8, 3.5e-6, -10.0, "t.txt")
    assert "cw_rf port 0 10f" in deck
    assert "cw_vstore vstore 0 20f" in deck


def test_fit_chain_of_the_committed_count_is_the_committed_multiplier():
    from carvest import chain, fit
    from carvest.ngspice import ROOT
    text = (ROOT / "spice" / "multiplier.spice").read_text()
    count = len(chain.stage_nodes(text)) + 1
    assert count % 2 == 1
    committed = [line.split("$")[0].split() for line in text.splitlines()]
    committed = sorted(" ".join(words) for words in committed if words and words[0].startswith("x"))
    swept = fit.multiplier(count, *fit.committed_sizes()).splitlines()[1:-1]
    assert sorted(" ".join(line.split()) for line in swept) == committed


def test_fit_chain_refuses_an_even_count():
    from carvest import fit
    with pytest.raises(ValueError):
        fit.multiplier(4, "w=4 l=0.9", "w=16 l=16")


def test_free_slope_is_the_line_through_the_points_in_either_order():
    from carvest import law
    assert law.free_slope([0.8, 0.95, 1.1], [2.0, 2.9, 3.8]) == pytest.approx(6.0)
    assert law.free_slope([1.1, 0.8, 0.95], [3.8, 2.0, 2.9]) == pytest.approx(6.0)
    with pytest.raises(ValueError):
        law.free_slope([0.8, 0.95], [2.0, "x"])


def test_stretch_choice_takes_the_smallest_count_that_clears_both_targets():
    from carvest import law
    fits = {3: 0.49, 5: 0.52, 7: 0.55, 9: 0.59}
    residuals = {3: 0.10, 5: 0.20, 7: 0.31, 9: 0.45}
    # five clears 1.8 V at 1.03 V but not 1.6 V at 0.84 V by its residual; seven clears both
    n, sense, stretch, met = law.choose_with_stretch(fits, residuals, (1.03, 1.8), (0.84, 1.6))
    assert (n, met) == (7, True)
    assert sense == pytest.approx(7 * (1.03 - 0.55))
    assert stretch == pytest.approx(7 * (0.84 - 0.55))


def test_stretch_choice_falls_back_to_the_sensitivity_alone():
    from carvest import law
    fits = {3: 0.49, 5: 0.52}
    residuals = {3: 0.10, 5: 0.20}
    n, _, stretch, met = law.choose_with_stretch(fits, residuals, (1.03, 1.8), (0.6, 1.6))
    assert (n, met) == (5, False)
    assert stretch == pytest.approx(5 * (0.6 - 0.52))
    with pytest.raises(ValueError):
        law.choose_with_stretch(fits, residuals, (0.5, 1.8), (0.6, 1.6))


def test_the_match_imports_without_the_chain():
    import subprocess
    import sys
    from carvest.ngspice import ROOT
    probe = "import sys, carvest.lmatch; sys.exit('carvest.chain' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", probe], cwd=ROOT).returncode == 0
