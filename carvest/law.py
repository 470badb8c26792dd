"""The multiplier law Vn = n(Vi - Vd): fit of Vd for a stage count, and the choice of n."""

import math

import numpy as np


def _points(amplitudes, outputs):
    try:
        vi = np.asarray(amplitudes, dtype=float)
        vn = np.asarray(outputs, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("points are not numbers") from None
    if vi.ndim != 1 or vn.ndim != 1:
        raise ValueError("amplitudes and outputs must be flat sequences")
    if vi.size != vn.size:
        raise ValueError(f"{vi.size} amplitudes against {vn.size} outputs")
    if vi.size < 2:
        raise ValueError("the law needs two points or more")
    if not (np.all(np.isfinite(vi)) and np.all(np.isfinite(vn))):
        raise ValueError("points hold NaN or infinite values")
    if np.any(vi <= 0):
        raise ValueError("amplitudes must be positive")
    order = np.argsort(vi)
    vi, vn = vi[order], vn[order]
    if np.any(np.diff(vi) <= 0):
        raise ValueError("two points share one amplitude")
    # a multiplier's output rises with its input; anything else is a failed run or a swapped column
    if np.any(np.diff(vn) <= 0):
        raise ValueError("outputs do not rise with amplitude")
    return vi, vn


def fit_vd(amplitudes, outputs, n):
    """Least-squares Vd of Vn = n(Vi - Vd) at a given n, in either order of points.

    Returns vd and the rms residual of the outputs in volts."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"stage count {n!r} is not a positive integer")
    vi, vn = _points(amplitudes, outputs)
    vd = float(np.mean(vi - vn / n))
    residual = float(math.sqrt(np.mean((vn - n * (vi - vd)) ** 2)))
    return vd, residual


def predict(vi, n, vd):
    return n * (vi - vd)


def choose_n(fits, amplitude, target, residuals=None):
    """Smallest stage count whose law reaches the target output at the given amplitude.

    fits maps n to its fitted vd. With residuals (n to rms residual), an n must clear the
    target by its own fit error. Returns (n, predicted output), or raises if none does."""
    if not fits:
        raise ValueError("no fitted stage counts")
    if not (math.isfinite(amplitude) and math.isfinite(target)):
        raise ValueError("amplitude and target must be finite")
    for n in sorted(fits):
        vd = fits[n]
        error = 0.0 if residuals is None else residuals[n]
        if not (math.isfinite(vd) and math.isfinite(error) and error >= 0):
            raise ValueError(f"fit of n = {n} is not finite")
        output = predict(amplitude, n, vd)
        if output - error >= target:
            return n, output
    raise ValueError(f"no stage count reaches {target} V at {amplitude} V")


def choose_with_stretch(fits, residuals, sense, stretch):
    """Smallest stage count whose law clears both the sensitivity and the stretch target,
    each an (amplitude, target) pair, by its own rms residual.

    Where no count clears the stretch, the smallest that clears the sensitivity is taken.
    Returns (n, output at the sensitivity, output at the stretch, whether the stretch is met)."""
    n, output = choose_n(fits, *sense, residuals)
    for candidate in sorted(k for k in fits if k >= n):
        vd, error = fits[candidate], residuals[candidate]
        if (predict(sense[0], candidate, vd) - error >= sense[1]
                and predict(stretch[0], candidate, vd) - error >= stretch[1]):
            return (candidate, predict(sense[0], candidate, vd),
                    predict(stretch[0], candidate, vd), True)
    return n, output, predict(stretch[0], n, fits[n]), False


def free_slope(amplitudes, outputs):
    """dVn/dVi of a straight line through the points, which a free fit of n would return."""
    vi, vn = _points(amplitudes, outputs)
    return float(np.polyfit(vi, vn, 1)[0])
