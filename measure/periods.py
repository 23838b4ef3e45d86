import numpy as np

from .widths import crossings

PERIOD_TOLERANCE = 0.01
LOGIC_HIGH_MIN = 0.5


def rising_edges(time, logic, start):
    """Times at or after start at which a logic vector rises through half its high level."""
    time, logic = _trace(time, logic)
    high = np.max(logic)
    # a logic rail is at least 1.08 V, and a vector that stays near zero has only noise crossings
    if high < LOGIC_HIGH_MIN:
        raise ValueError(f"logic vector never goes high (at most {high:g} V)")
    edges = crossings(time, logic, high / 2, 1)
    return edges[edges >= start]


def period_averages(time, signal, ch1, start, period=20e-6):
    """End times and means of a signal over each whole ch1 period from start."""
    time, signal = _trace(time, signal)
    edges = rising_edges(time, ch1, start)
    if edges.size < 2:
        raise ValueError(f"no whole ch1 period after {start * 1e6:.6g} us")
    lengths = np.diff(edges)
    wrong = np.flatnonzero(np.abs(lengths - period) > PERIOD_TOLERANCE * period)
    if wrong.size:
        first = wrong[0]
        raise ValueError(f"ch1 period at {edges[first] * 1e6:.6g} us lasts {lengths[first] * 1e6:.6g} us, not {period * 1e6:.6g} us")

    integral = _integral(time, signal, edges)
    return edges[1:], np.diff(integral) / lengths


def settling_time(ends, averages, start, final, tolerance):
    """Time from start to the end of the first period from which every period average stays within tolerance of final."""
    ends = np.asarray(ends, dtype=float)
    averages = np.asarray(averages, dtype=float)
    if ends.ndim != 1 or ends.size == 0 or ends.shape != averages.shape:
        raise ValueError("period ends and averages must be two equal, non-empty lists")
    if not (np.all(np.isfinite(averages)) and np.isfinite(final)) or tolerance <= 0:
        raise ValueError("averages, final value and tolerance must be finite, tolerance positive")

    outside = np.flatnonzero(np.abs(averages - final) > tolerance)
    if outside.size and outside[-1] == ends.size - 1:
        raise ValueError(f"last period average is {abs(averages[-1] - final):.4g} from final, beyond {tolerance:.4g}")
    settled = ends[outside[-1] + 1] if outside.size else ends[0]
    if settled < start:
        raise ValueError("settling point lies before the start")
    return settled - start


def _trace(time, values):
    """Time and a real vector as arrays of one sample each, time strictly rising."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values) or time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise ValueError("vectors must be real and match time sample for sample")
    if not (np.all(np.diff(time) > 0) and np.all(np.isfinite(values))):
        raise ValueError("time must rise strictly and values be finite")
    return time, values.astype(float)


def _integral(time, signal, points):
    """Integral of the piecewise-linear signal from the first sample to each point."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    offset = points - time[index]
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return cumulative[index] + signal[index] * offset + slope * offset ** 2 / 2


def period_slopes(time, signal, ch1, start, stop):
    """Start times and mean slopes of a signal over each whole ch1 period between start and stop."""
    time, signal = _trace(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start * 1e6:.6g} to {stop * 1e6:.6g} us lies outside the data")
    edges = rising_edges(time, ch1, start)
    edges = edges[edges <= stop]
    if edges.size < 2:
        raise ValueError(f"no whole ch1 period from {start * 1e6:.6g} to {stop * 1e6:.6g} us")
    levels = np.interp(edges, time, signal)
    return edges[:-1], np.diff(levels) / np.diff(edges)


def offset_from_slopes(zero, stepped, step):
    """Input-referred offset and the spread of its period values, from an integrator's slopes at zero input and at an input step."""
    zero = np.asarray(zero, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    if zero.ndim != 1 or stepped.ndim != 1 or zero.size < 2 or stepped.size < 1:
        raise ValueError("the zero-input phase needs at least 2 period slopes and the stepped phase 1")
    if not (np.all(np.isfinite(zero)) and np.all(np.isfinite(stepped)) and np.isfinite(step)) or step == 0:
        raise ValueError("slopes must be finite and the step nonzero")
    gain = (np.mean(stepped) - np.mean(zero)) / step
    if abs(gain) * abs(step) <= 10 * max(np.ptp(zero), np.ptp(stepped)):
        raise ValueError("the step moves the slope by less than ten times its spread between periods")
    return float(np.mean(zero) / gain), float(np.ptp(zero) / abs(gain))


def settled_value(averages, ratio_max=0.9, steps=90):
    """Settled value of period averages that decay geometrically, a_k = c + A r^k.

    The offset-correction loop settles with one dominant pole, so each
    chopping period's mean error is a fixed ratio r of the one before. For a
    given r the least-squares c and A follow; r is taken on a grid from 0 to
    ratio_max and then refined by golden-section search around the grid's
    best. Returns c, r and the rms residual of the fit."""
    averages = np.asarray(averages, dtype=float)
    if averages.ndim != 1 or averages.size < 4:
        raise ValueError("the settled value needs at least 4 period averages")
    if not np.all(np.isfinite(averages)):
        raise ValueError("period averages must be finite")
    k = np.arange(averages.size)

    def fit(ratio):
        basis = np.column_stack([np.ones_like(averages), ratio ** k])
        coeffs = np.linalg.lstsq(basis, averages, rcond=None)[0]
        return float(np.sum((basis @ coeffs - averages) ** 2)), float(coeffs[0])

    grid = np.linspace(0.0, ratio_max, steps + 1)
    best = int(np.argmin([fit(ratio)[0] for ratio in grid]))
    if best == steps:
        raise ValueError(f"period averages decay by a ratio of at least {ratio_max:g} a period, too slowly to extrapolate")
    low, high = grid[max(best - 1, 0)], grid[best + 1]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if fit(left)[0] <= fit(right)[0]:
            high = right
        else:
            low = left
    ratio = (low + high) / 2
    error, value = fit(ratio)
    return value, float(ratio), float(np.sqrt(error / averages.size))
