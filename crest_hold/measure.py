"""Waveform measurements on numpy arrays."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(t, v, level, direction):
    t = np.asarray(t, dtype=float)
    offset = np.asarray(v, dtype=float) - level
    before, after = offset[:-1], offset[1:]
    if direction == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not '{direction}'")

    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def value_at(t, v, times):
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        outside = times[(times < t[0]) | (times > t[-1])]
        raise MeasureError(
            f"time {outside.flat[0]:.6g} s lies outside the record "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)"
        )
    return np.interp(times, t, np.asarray(v, dtype=float))


def settle_error(t, v, t_edge, delay, t_end):
    if not t_edge + delay < t_end:
        raise MeasureError(
            f"settling time {t_edge + delay:.6g} s is not before the end {t_end:.6g} s"
        )
    early, final = value_at(t, v, [t_edge + delay, t_end])
    return abs(early - final)


def least_squares(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2:
        raise MeasureError(f"a fit needs two or more pairs, not {min(x.size, y.size)}")
    spread = x - x.mean()
    if not np.any(spread):
        raise MeasureError("a fit needs more than one distinct x value")
    slope = np.dot(spread, y - y.mean()) / np.dot(spread, spread)
    return float(slope), float(y.mean() - slope * x.mean())


def linear_fit(columns, y):
    """Least-squares coefficients of y against the columns and a constant, the constant last."""
    y = np.asarray(y, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if any(column.shape != y.shape for column in columns):
        raise MeasureError("every column of a fit needs one value a sample")
    matrix = np.column_stack(columns + [np.ones(y.size)])
    if y.size <= matrix.shape[1]:
        raise MeasureError(f"a fit of {matrix.shape[1]} terms needs more than {matrix.shape[1]} samples, not {y.size}")

    # A badly conditioned fit would split one effect between two columns at random.
    if np.linalg.matrix_rank(matrix) < matrix.shape[1] or np.linalg.cond(matrix) > 1e6:
        raise MeasureError("the columns of the fit are not independent")
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return [float(value) for value in coefficients]


def average_power(t, vdd, idd, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    if not t_start < t_stop:
        raise MeasureError(f"power window {t_start:.6g} s to {t_stop:.6g} s is empty")
    power = np.asarray(vdd, dtype=float) * np.asarray(idd, dtype=float)
    ends = value_at(t, power, [t_start, t_stop])

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t_stop - t_start))


def phase_margin(f, loop_gain):
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    magnitude = np.abs(loop_gain)
    if not magnitude[0] > 1:
        raise MeasureError(
            f"loop gain at {f[0]:.6g} Hz is {magnitude[0]:.6g}, below one"
        )

    # A negative real start means an inverted probe, which would read as a large false margin.
    if not loop_gain[0].real > 0:
        raise MeasureError(
            f"loop gain at {f[0]:.6g} Hz is not positive, so the loop is not negative feedback as probed"
        )

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls through one")
    upper = below[0]
    lower = upper - 1

    log_f = np.log10(f[lower:upper + 1])
    gain_db = 20 * np.log10(magnitude[lower:upper + 1])
    log_unity = log_f[0] + (0 - gain_db[0]) * (log_f[1] - log_f[0]) / (gain_db[1] - gain_db[0])

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_unity = np.interp(log_unity, log_f, phase[lower:upper + 1])
    return 180 + float(phase_unity), float(10 ** log_unity), float(20 * math.log10(magnitude[0]))


def worst(values, sense):
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not '{sense}'")
    if not values:
        raise MeasureError("no values to pick the worst case from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"value of {name} is not finite ({value})")
    pick = max if sense == "max" else min
    name = pick(values, key=values.get)
    return name, values[name]
