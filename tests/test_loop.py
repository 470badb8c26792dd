import numpy as np
import pytest

from carvest import measure

# toy regulator loop: an inverting gm stage into ro || co, a divider r1/r2 with cy at its tap
# (the return side, high impedance), and a capacitive amplifier input cx (the drive side)
GM, RO, CO = 1e-6, 100e6, 1e-12
R1, R2, CY, CX = 200e3, 1.0e6, 3e-15, 0.1e-12


def _solve(f, mode):
    """Node voltages and branch currents of the toy loop at one frequency, by nodal analysis."""
    s = 2j * np.pi * f
    go, g1, g2 = 1 / RO + s * CO, 1 / R1, 1 / R2 + s * CY
    gx = s * CX
    if mode == "true":
        # the controlled source driven by a unit test voltage, loop closed at the break
        a = np.array([[go + g1, -g1], [-g1, g1 + g2 + gx]])
        vo, vy = np.linalg.solve(a, np.array([-GM, 0]))
        return -vy
    if mode == "voltage":
        # unknowns vo, vy, vx and the current i from the return side into the drive side
        a = np.array([[go + g1, -g1, GM, 0],
                      [-g1, g1 + g2, 0, 1],
                      [0, 0, gx, -1],
                      [0, -1, 1, 0]], dtype=complex)
        vo, vy, vx, i = np.linalg.solve(a, np.array([0, 0, 0, 1]))
        return -vy / vx
    # a unit current into the joined node splits into the drive and the return side
    a = np.array([[go + g1, -g1 + GM], [-g1, g1 + g2 + gx]])
    vo, v = np.linalg.solve(a, np.array([0, 1]))
    drive = gx * v
    return (1 - drive) / drive


def _sweep(mode, f):
    return np.array([_solve(x, mode) for x in f])


def test_double_injection_equals_the_true_return_ratio():
    f = np.logspace(1, 9, 81)
    combined = measure.double_injection(_sweep("voltage", f), _sweep("current", f))
    assert np.allclose(combined, _sweep("true", f), rtol=1e-9)


def test_voltage_ratio_alone_is_wrong_at_high_frequency():
    f = np.logspace(1, 9, 81)
    tv = _sweep("voltage", f)
    true = _sweep("true", f)
    # the return side's impedance dwarfs the input capacitance's, so tv climbs back up
    assert abs(tv[-1]) > 1 > 100 * abs(true[-1])
    assert abs(tv[0]) == pytest.approx(abs(true[0]), rel=0.01)


def test_swapped_current_ratio_is_caught():
    f = np.logspace(1, 9, 81)
    wrong = measure.double_injection(_sweep("voltage", f), 1 / _sweep("current", f))
    assert not np.allclose(wrong, _sweep("true", f), rtol=0.1)


def test_double_injection_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.double_injection(np.ones(3), np.ones(4))
    with pytest.raises(measure.MeasureError):
        measure.double_injection(np.array([1, np.nan]), np.ones(2))
    with pytest.raises(measure.MeasureError):
        measure.double_injection(np.array([-1.0]), np.array([-1.0]))


def _two_pole(f, dc=1000.0, p1=100.0, p2=300e3):
    s = 1j * f
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_worst_margin_over_every_crossing():
    f = np.logspace(1, 9, 1601)
    # a resonance lifts the gain back over unity near 20 MHz where about 40 degrees of margin are left
    bump = 3 * np.exp(-1j * np.radians(150)) / (1 + 5j * (f / 20e6 - 20e6 / f))
    pm, ugf, _ = measure.loop_figures(f, _two_pole(f) + bump)
    first, first_ugf, _ = measure.loop_figures(f, _two_pole(f))
    assert ugf > 1e7 and first_ugf < 2e5
    assert 35 < pm < 45
    assert first > 60


def test_no_margin_when_the_top_of_the_sweep_is_above_unity():
    f = np.logspace(1, 8, 701)
    rising = _two_pole(f) + 2 * (f / 1e8) ** 2
    pm, _, _ = measure.loop_figures(f, rising)
    assert pm is None
