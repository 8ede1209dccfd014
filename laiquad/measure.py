import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = [name.lower() for name in rows[0]]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} cells, header has {len(header)}")

    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: non-numeric cell ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: cell is not a finite number")

    columns = {}
    for name in names:
        columns[name] = data[:, _column(path, header, name)]
    return columns


def _column(path, header, name):
    name = name.lower()
    if name in header:
        return header.index(name)

    # wrdata heads a node voltage g1 or v(g1) depending on how the deck named it
    inner = re.fullmatch(r"v\((.+)\)", name)
    alias = inner.group(1) if inner else f"v({name})"
    if alias in header:
        return header.index(alias)
    raise MeasureError(f"{path}: no column {name}")


def crossings(t, v, rising=True):
    t, v = _series(t, v)
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before <= 0) & (after > 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (t[index + 1] - t[index]) * v0 / (v0 - v1)


def duty_cycle(t, v, period):
    t, v = _series(t, v)
    shares = []
    for start, stop in _whole_periods(t, period):
        times, values = _window(t, v, start, stop)
        shares.append(_time_above_zero(times, values) / (stop - start))
    return float(np.mean(shares))


def swing(t, v, period, periods=4):
    t, v = _series(t, v)
    start = t[-1] - periods * period
    if start < t[0] - 1e-6 * period:
        raise MeasureError(f"record is shorter than {periods} periods")
    _, values = _window(t, v, max(start, t[0]), t[-1])
    return float(values.max() - values.min()) / 2


def end_of_half_periods(t, v, period, lead=0.125):
    """Least |v| at lead periods before each zero crossing, over every half period the record holds whole."""
    t, v = _series(t, v)
    edges = np.sort(np.concatenate([crossings(t, v, True), crossings(t, v, False)]))
    edges = edges[edges - lead * period >= t[0]]
    if len(edges) < 2:
        raise MeasureError("record holds no whole half period")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period / 2) > period / 4):
        raise MeasureError("crossings are not half a period apart")
    return float(np.min(np.abs(np.interp(edges[1:] - lead * period, t, v))))


def period_average(t, v, period):
    t, v = _series(t, v)
    centres, averages = [], []
    for start, stop in _whole_periods(t, period):
        times, values = _window(t, v, start, stop)
        centres.append((start + stop) / 2)
        averages.append(np.trapezoid(values, times) / (stop - start))
    return np.array(centres), np.array(averages)


def balanced_period_average(t, v, period):
    t, v = _series(t, v)

    # a square wave whose amplitude drifts leaves drift times a quarter period in a one-period
    # average, with the sign of the window's phase. a second window half a period earlier reads
    # it with the other sign, so the mean of the two keeps only the bias under the wave.
    count = int(math.floor((t[-1] - t[0] - period / 2) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError("record is shorter than one and a half periods")
    centres, averages = [], []
    for index in range(count):
        stop = t[-1] - index * period
        pair = []
        for start, end in ((stop - period, stop), (stop - 1.5 * period, stop - period / 2)):
            times, values = _window(t, v, start, end)
            pair.append(np.trapezoid(values, times) / period)
        centres.append(stop - 0.75 * period)
        averages.append(sum(pair) / 2)
    return np.array(centres[::-1]), np.array(averages[::-1])


def whole_periods(t, v, frequency):
    t, v = _series(t, v)
    if not frequency > 0:
        raise MeasureError("frequency must be positive")
    step = (t[-1] - t[0]) / (len(t) - 1)
    if np.max(np.abs(np.diff(t) - step)) > 1e-6 * step:
        raise MeasureError("samples are not evenly spaced")
    per_period = 1 / (frequency * step)
    samples = int(round(per_period))
    if samples < 4 or abs(per_period - samples) > 1e-6 * per_period:
        raise MeasureError("a period of the tone is not a whole number of samples")

    # periods are counted back from the end of the record, where it has settled
    periods = len(t) // samples
    if periods < 1:
        raise MeasureError("record is shorter than one period of the tone")
    keep = periods * samples
    return t[-keep:], v[-keep:], periods


def tone_over_periods(t, v, frequency):
    t, v, _ = whole_periods(t, v, frequency)
    phase = 2 * math.pi * frequency * (t - t[0])
    return float(2 * abs(np.sum(v * np.exp(-1j * phase))) / len(v))


def drift_over_periods(t, v, frequency):
    t, v, periods = whole_periods(t, v, frequency)
    if periods < 2:
        raise MeasureError("drift needs at least two whole periods of the tone")

    # the tone cancels in the mean of each period, and the change from the first period to the
    # last is scaled to the whole record
    means = v.reshape(periods, -1).mean(axis=1)
    return float((means[-1] - means[0]) * periods / (periods - 1))


def centred_duty_cycle(t, v, period):
    t, v = _series(t, v)
    centres, averages = balanced_period_average(t, v, period)
    return duty_cycle(t, v - np.interp(t, centres, averages), period)


def settle_time(t, v, tolerance, start):
    t, v = _series(t, v)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if start >= t[-1]:
        raise MeasureError("start is at or after the end of the record")
    final = v[-1]
    times, values = _window(t, v, max(start, t[0]), t[-1])
    deviation = values - final

    outside = np.nonzero(np.abs(deviation) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    edge = math.copysign(tolerance, deviation[last])
    d0, d1 = deviation[last] - edge, deviation[last + 1] - edge
    leave = times[last] + (times[last + 1] - times[last]) * d0 / (d0 - d1)
    return float(leave - start)


def opposite_phase(t, a, b, period):
    t, a, b = _series(t, a, b)
    edges = np.sort(np.concatenate([crossings(t, a, True), crossings(t, a, False)]))

    # a gap far shorter than half a period is a glitch at an edge, not a half period
    gaps = np.diff(edges)
    middles = (edges[:-1] + edges[1:])[gaps > period / 4] / 2
    if len(middles) < 2:
        return False
    sign_a = np.sign(np.interp(middles, t, a))
    sign_b = np.sign(np.interp(middles, t, b))
    return bool(np.all(sign_a != 0) and np.all(sign_a == sign_b))


def balance_point(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError("balance point needs at least two (x, y) points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("balance point input is not finite")
    span = x.max() - x.min()
    if span <= 0:
        raise MeasureError("balance point needs distinct x values")

    slope, intercept = np.polyfit(x, y, 1)
    if slope == 0:
        raise MeasureError("flat fit, no balance point")
    zero = -intercept / slope
    if np.any(y > 0) and np.any(y < 0):
        return float(zero)

    # without a sign change, accept only a tight fit whose zero lies within one span of the points
    if len(x) < 3:
        raise MeasureError("y does not change sign over two points")
    residual = y - (slope * x + intercept)
    slope_error = math.sqrt(np.sum(residual**2) / (len(x) - 2) / np.sum((x - x.mean()) ** 2))
    near = x.min() - span <= zero <= x.max() + span
    if slope_error > 0.05 * abs(slope) or not near:
        raise MeasureError("y does not change sign and the fit is too loose to extrapolate")
    return float(zero)


def _series(t, *records):
    t = np.asarray(t, dtype=float)
    records = [np.asarray(v, dtype=float) for v in records]
    if t.ndim != 1 or any(v.shape != t.shape for v in records):
        raise MeasureError("time and value must be 1-d arrays of equal length")
    if len(t) < 2:
        raise MeasureError("record has fewer than two points")
    if not all(np.all(np.isfinite(v)) for v in (t, *records)):
        raise MeasureError("record contains a value that is not finite")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise MeasureError("time runs backwards")

    # wrdata prints nine digits, and two close time points can print alike. the later one is kept.
    if np.any(steps == 0):
        keep = np.append(steps > 0, True)
        t = t[keep]
        records = [v[keep] for v in records]
        if len(t) < 2:
            raise MeasureError("record has fewer than two distinct time points")
    return (t, *records)


def _whole_periods(t, period):
    if not period > 0:
        raise MeasureError("period must be positive")

    # windows are counted back from the end of the record, where it has settled
    count = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError("record is shorter than one period")
    stops = t[-1] - period * np.arange(count)[::-1]
    return [(stop - period, stop) for stop in stops]


def _window(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return times, values


def _time_above_zero(times, values):
    steps = np.diff(times)
    v0, v1 = values[:-1], values[1:]
    above = (v0 > 0) & (v1 > 0)
    rising = (v0 <= 0) & (v1 > 0)
    falling = (v0 > 0) & (v1 <= 0)
    share = np.zeros_like(steps)
    share[above] = 1
    share[rising] = v1[rising] / (v1[rising] - v0[rising])
    share[falling] = v0[falling] / (v0[falling] - v1[falling])
    return float(np.sum(steps * share))
