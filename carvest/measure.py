"""Waveform measurements shared by the Carvest testbenches."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1 or len(t) != len(y):
        raise MeasureError("time and value must be 1-D and of one length")
    if len(t) < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("trace holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not run backwards")
    return t, y


def crossing(t, y, level, edge="rise", after=0.0):
    """First time after `after` at which y crosses `level` on the given edge, or None."""
    t, y = _trace(t, y)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    sign = 1.0 if edge == "rise" else -1.0
    d = sign * (y - level)
    for k in range(1, len(t)):
        if t[k] < after:
            continue
        if d[k - 1] < 0 <= d[k]:
            frac = -d[k - 1] / (d[k] - d[k - 1])
            tc = t[k - 1] + frac * (t[k] - t[k - 1])
            if tc >= after:
                return float(tc)
    return None


def settle_time(t, y, target, band, after=0.0):
    """Time after `after` from which y stays within target +- band to the end, or None."""
    t, y = _trace(t, y)
    if not band > 0:
        raise MeasureError("band must be positive")
    inside = np.abs(y - target) <= band
    if not inside[-1]:
        return None
    window = t >= after
    if not np.any(window):
        raise MeasureError("no samples after the start time")
    outside = np.nonzero(window & ~inside)[0]
    if len(outside) == 0:
        return float(after)
    k = outside[-1]
    # interpolate the entry between the last sample outside and the first inside
    level = target + band if y[k] > target else target - band
    frac = (level - y[k]) / (y[k + 1] - y[k])
    return float(t[k] + frac * (t[k + 1] - t[k]))


def _window(t, y, t0, t1):
    """The simulator's own steps inside [t0, t1] and the values there, ends interpolated."""
    t, y = _trace(t, y)
    if not t1 > t0:
        raise MeasureError("window must have positive length")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError("window lies outside the trace")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return grid, np.interp(grid, t, y)


def window_mean(t, y, t0, t1):
    """Time average of y over [t0, t1], trapezoidal on the simulator's own steps."""
    grid, values = _window(t, y, t0, t1)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(area / (t1 - t0))


def window_min(t, y, t0, t1):
    """Lowest value of y over [t0, t1], with the window's ends interpolated."""
    return float(np.min(_window(t, y, t0, t1)[1]))


def line_through(points):
    """Least-squares line current = (voc - v) / r through (v, current) points."""
    v = np.array([p[0] for p in points], dtype=float)
    i = np.array([p[1] for p in points], dtype=float)
    if len(v) < 2 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("a source fit needs two finite points or more")
    if v.max() - v.min() < 0.020:
        raise MeasureError("fit points lie under 20 mV apart")
    slope, intercept = np.polyfit(v, i, 1)
    if not slope < 0:
        raise MeasureError("fitted output resistance is not positive")
    r = -1.0 / slope
    voc = intercept * r
    return float(voc), float(r)


def secant_preset(points, step=0.1, lowest=0.3, highest=5.0):
    """Next preset of a zero search on net current, from the runs so far.

    Before the zero is bracketed this is a secant step of at most four steps. Once it is,
    a bracket wider than 50 mV is halved, and a narrower one is interpolated through the
    three runs nearest the zero."""
    if not points:
        raise MeasureError("no runs to step from")
    pair = bracket(points, tolerance=float("inf"))
    if pair is not None:
        (a, ia), (b, ib) = pair
        # a wide bracket across a clamp knee is halved, since interpolation creeps there
        if b - a > 0.050:
            return float(0.5 * (a + b))
        guess = a - ia * (b - a) / (ib - ia)
        others = sorted((p for p in points if p not in pair),
                        key=lambda p: min(abs(p[0] - a), abs(p[0] - b)))
        if others:
            c, ic = others[0]
            if len({ia, ib, ic}) == 3:
                # inverse quadratic interpolation through the bracket and the nearest other run
                quadratic = (a * ib * ic / ((ia - ib) * (ia - ic)) + b * ia * ic / ((ib - ia) * (ib - ic))
                             + c * ia * ib / ((ic - ia) * (ic - ib)))
                if a < quadratic < b:
                    guess = quadratic
        # a guess hugging one end of the bracket creeps along a knee, so halve instead
        if min(guess - a, b - guess) < 0.25 * (b - a):
            return float(0.5 * (a + b))
        return float(guess)
    v, i = points[-1]
    if len(points) == 1 or points[-2][1] == i:
        guess = v + (step if i > 0 else -step)
    else:
        v0, i0 = points[-2]
        guess = v - i * (v - v0) / (i - i0)
        # a secant step may overshoot on a bent curve; keep it within four steps, and on the
        # steep side of a clamp knee it creeps, so it is never shorter than one step
        guess = min(max(guess, v - 4 * step), v + 4 * step)
        toward = 1.0 if i > 0 else -1.0
        if toward * (guess - v) < step:
            guess = v + toward * step
    return float(min(max(guess, lowest), highest))


def bracket(points, tolerance=0.010):
    """The pair of runs that brackets the zero most tightly, if within tolerance."""
    best = None
    for a in points:
        for b in points:
            if a[0] < b[0] and a[1] > 0 >= b[1]:
                width = b[0] - a[0]
                if best is None or width < best[1][0] - best[0][0]:
                    best = (a, b)
    if best is None or best[1][0] - best[0][0] > tolerance:
        return None
    return best


def settled_output(points):
    """Settled voltage and output resistance from runs that bracket the zero.

    Uses every run within 60 mV of the bracket for the slope, which must span 20 mV."""
    pair = bracket(points, tolerance=float("inf"))
    if pair is None:
        raise MeasureError("the runs do not bracket zero net current")
    (va, ia), (vb, ib) = pair
    root = va - ia * (vb - va) / (ib - ia)
    near = [p for p in points if abs(p[0] - root) <= 0.060]
    _, r = line_through(near)
    lo = min(p[0] for p in near)
    hi = max(p[0] for p in near)
    if not lo <= root <= hi:
        raise MeasureError("crossing lies outside the presets")
    return float(root), float(r)


def pick_trim(codes, rails, target=1.20):
    """Code whose rail lies nearest the target; a tie goes to the code nearer zero."""
    if len(codes) != len(rails) or not codes:
        raise MeasureError("codes and rails must pair up")
    if not all(math.isfinite(r) for r in rails):
        raise MeasureError("a rail value is not finite")
    ranked = sorted(zip(codes, rails), key=lambda cr: (abs(cr[1] - target), abs(cr[0])))
    return ranked[0][0]


def step_max_pct(codes, rails, nominal=1.20):
    """Largest rail step between neighbouring codes, in percent of the nominal rail."""
    if len(codes) != len(rails) or len(codes) < 2:
        raise MeasureError("need two codes or more")
    order = sorted(zip(codes, rails))
    if any(b[0] - a[0] != 1 for a, b in zip(order, order[1:])):
        raise MeasureError("codes must be consecutive")
    steps = [abs(b[1] - a[1]) for a, b in zip(order, order[1:])]
    return 100.0 * max(steps) / nominal


def worst_error_pct(rails, nominal=1.20):
    """Largest rail error from nominal, in percent, over every operating point."""
    if not rails:
        raise MeasureError("no rail values")
    if not all(math.isfinite(r) for r in rails):
        raise MeasureError("a rail value is not finite")
    return 100.0 * max(abs(r - nominal) for r in rails) / nominal


def double_injection(tv, ti):
    """Return ratio from a voltage and a current injection at one break point.

    tv = -v(return side)/v(drive side) with a series voltage source, ti = i(into the return
    side)/i(into the drive side) with a shunt current source; T = (tv ti - 1)/(tv + ti + 2)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or len(tv) == 0:
        raise MeasureError("the two injections must be 1-D and of one length")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("injection data holds NaN or infinity")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) == 0):
        raise MeasureError("the injections give no return ratio")
    return (tv * ti - 1) / denominator


def loop_figures(freq, gain):
    """Phase margin (deg), unity-gain frequency (Hz) and gain margin (dB) of a loop gain T(f).

    T is the complex return ratio, positive at low frequency for negative feedback. The
    margin is the worst over every unity crossing, at the crossing that gives it. A loop
    still at or above unity at the top of the sweep has no margin (None)."""
    f = np.asarray(freq, dtype=float)
    g = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or len(f) != len(g) or len(f) < 3:
        raise MeasureError("frequency and gain must be 1-D and of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g))):
        raise MeasureError("loop data holds NaN or infinity")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must rise")
    mag = np.abs(g)
    if mag[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(g)))
    if abs(phase[0]) > 90.0:
        raise MeasureError("loop gain is positive feedback at the lowest frequency")
    if not np.any(mag < 1):
        raise MeasureError("loop gain never falls below unity")
    lm = np.log10(mag)
    lf = np.log10(f)
    worst = None
    for k in range(1, len(f)):
        if (lm[k - 1] < 0) == (lm[k] < 0):
            continue
        frac = -lm[k - 1] / (lm[k] - lm[k - 1])
        at = 10 ** (lf[k - 1] + frac * (lf[k] - lf[k - 1]))
        phase_at = phase[k - 1] + frac * (phase[k] - phase[k - 1])
        # distance from -180 degrees, whichever way the phase has wrapped
        margin = 180.0 - abs((phase_at + 180.0) % 360.0 - 180.0)
        if worst is None or margin < worst[0]:
            worst = (margin, at)
    pm, ugf = worst
    if mag[-1] >= 1:
        pm = None
    gm = None
    for j in range(1, len(f)):
        if phase[j - 1] > -180.0 >= phase[j]:
            fr = (-180.0 - phase[j - 1]) / (phase[j] - phase[j - 1])
            m = lm[j - 1] + fr * (lm[j] - lm[j - 1])
            gm = -20.0 * m
            break
    return (None if pm is None else float(pm)), float(ugf), (None if gm is None else float(gm))


def keyed_figures(t, rail, vstore, pg, gap, back, band=0.02):
    """Rail, storage and power-good through a carrier gap that starts at `gap` and ends at `back`.

    The rail's minimum counts from the gap on, its peak and the storage peak from the return
    on. The time back is the return's settling into a band around the rail before the gap,
    None if the run ends outside it, and the watch is the run's length after the return."""
    t, rail = _trace(t, rail)
    _, vstore = _trace(t, vstore)
    _, pg = _trace(t, pg)
    if not t[0] < gap < back < t[-1]:
        raise MeasureError("the gap must start and end inside the run")
    before = window_mean(t, rail, t[0] + 0.5 * (gap - t[0]), gap)
    after_gap = t >= gap
    after_back = t >= back
    figures = {
        "rail_before": before,
        "rail_min": float(rail[after_gap].min()),
        "rail_peak": float(rail[after_back].max()),
        "vstore_gap_min": float(vstore[after_gap & ~after_back].min()),
        "vstore_peak": float(vstore[after_back].max()),
        "pg_min": float(pg[after_gap].min()),
    }
    settled = settle_time(t, rail, before, band * before, after=back)
    figures["t_back_us"] = None if settled is None else (settled - back) * 1e6
    figures["watch_us"] = (t[-1] - back) * 1e6
    return figures


def joined(first, second, names, tolerance=1e-15):
    """Columns of a run and of its continuation as one trace, and the largest step at the join.

    The continuation's times are on the run's scale and start at the run's last time, so its
    first point stands for the run's last one and is dropped."""
    start = np.asarray(first["time"], dtype=float)
    then = np.asarray(second["time"], dtype=float)
    if start.size < 2 or then.size < 2:
        raise MeasureError("a join needs two points or more on either side")
    if not abs(then[0] - start[-1]) <= tolerance:
        raise MeasureError(f"the continuation starts at {then[0]:.9g} s, "
                           f"not where the run ends ({start[-1]:.9g} s)")
    trace = {"time": np.concatenate((start, then[1:]))}
    step = 0.0
    for name in names:
        before = np.asarray(first[name], dtype=float)
        after = np.asarray(second[name], dtype=float)
        if before.shape != start.shape or after.shape != then.shape:
            raise MeasureError(f"{name} does not match its run's times")
        trace[name] = np.concatenate((before, after[1:]))
        step = max(step, abs(float(after[0] - before[-1])))
    return trace, step


def _first_below(t, y, level):
    below = np.nonzero(y < level)[0]
    if below.size == 0:
        return None
    k = below[0]
    if k == 0:
        return float(t[0])
    frac = (y[k - 1] - level) / (y[k - 1] - y[k])
    return float(t[k - 1] + frac * (t[k] - t[k - 1]))


def holdup(t, rail, pg, floor):
    """Time from the start until the rail first falls below floor, and until power-good first
    falls below half the rail, in us; None where the run ends before it."""
    t, rail = _trace(t, rail)
    _, pg = _trace(t, pg)
    low = _first_below(t, rail, floor)
    down = _first_below(t, pg - 0.5 * rail, 0.0)
    return {
        "holdup_us": None if low is None else (low - t[0]) * 1e6,
        "holdup_pg_us": None if down is None else (down - t[0]) * 1e6,
    }
