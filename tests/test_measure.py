import math
from pathlib import Path

import numpy as np
import pytest

from laiquad.measure import (
    end_of_half_periods,
    balanced_period_average,
    MeasureError,
    balance_point,
    centred_duty_cycle,
    crossings,
    drift_over_periods,
    duty_cycle,
    opposite_phase,
    period_average,
    read_table,
    settle_time,
    swing,
    tone_over_periods,
    whole_periods,
)

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-9


def uneven_grid(stop, points, breakpoints=(), seed=1):
    generator = np.random.default_rng(seed)
    times = np.concatenate([[0, stop], generator.uniform(0, stop, points), breakpoints])
    times = np.unique(times)
    return times[(times >= 0) & (times <= stop)]


def trapezoid(t, duty, period=PERIOD, edge=0.2):
    # zero crossings at 0 and duty*period in every period
    half = edge * period / 2
    phase = np.mod(t + half, period) - half
    rise = np.clip(phase / half, -1, 1)
    fall = np.clip((duty * period - phase) / half, -1, 1)
    return np.minimum(rise, fall)


def trapezoid_corners(stop, duty, period=PERIOD, edge=0.2):
    half = edge * period / 2
    starts = np.arange(0, stop + period, period)
    offsets = np.array([-half, half, duty * period - half, duty * period + half])
    return (starts[:, None] + offsets[None, :]).ravel()


# read_table


def test_read_table_by_name():
    table = read_table(CASES / "table_good.txt", ["v(g1)", "time"])
    assert table["v(g1)"] == pytest.approx([0.40, 0.42, 0.44])
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])


@pytest.mark.parametrize(
    "name",
    ["table_short_row.txt", "table_text_cell.txt", "table_nan.txt", "table_header_only.txt", "table_empty.txt"],
)
def test_read_table_garbled(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["time", "v(g1)"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "gates.txt", ["time"])


def test_read_table_missing_column():
    with pytest.raises(MeasureError):
        read_table(CASES / "table_good.txt", ["time", "v(g3)"])


def test_read_table_bare_node_names(tmp_path):
    path = tmp_path / "gates.txt"
    path.write_text(" time g1 v(g2)\n 0 0.4 0.6\n 1e-9 0.5 0.5\n")
    table = read_table(path, ["time", "v(g1)", "g2"])
    assert table["v(g1)"] == pytest.approx([0.4, 0.5])
    assert table["g2"] == pytest.approx([0.6, 0.5])
    with pytest.raises(MeasureError):
        read_table(path, ["v(g3)"])


# crossings


def test_crossings_linear_exact():
    t = np.array([0, 1, 2, 3, 4.0])
    v = np.array([-1, -0.5, 0.5, 0.25, -0.75])
    assert crossings(t, v, rising=True) == pytest.approx([1.5])
    assert crossings(t, v, rising=False) == pytest.approx([3.25])


def test_crossings_sine_edges():
    t = uneven_grid(3 * PERIOD, 6000)
    v = np.sin(2 * math.pi * t / PERIOD - 0.3)
    first = 0.3 / (2 * math.pi) * PERIOD
    rising = crossings(t, v, rising=True)
    falling = crossings(t, v, rising=False)
    assert rising == pytest.approx(first + PERIOD * np.arange(3), abs=1e-14)
    assert falling == pytest.approx(first + PERIOD * (np.arange(3) + 0.5), abs=1e-14)


def test_repeated_time_point():
    t = np.array([0, 1, 1, 2, 3.0])
    v = np.array([-1, 0.2, 1, 1, -1])
    assert crossings(t, v, rising=True) == pytest.approx([0.5])
    with pytest.raises(MeasureError):
        crossings(t[::-1], v, rising=True)


# duty cycle


@pytest.mark.parametrize("duty", [0.30, 0.52])
def test_duty_cycle_known(duty):
    stop = 7.3 * PERIOD
    t = uneven_grid(stop, 3000, trapezoid_corners(stop, duty))
    v = trapezoid(t, duty)
    assert duty_cycle(t, v, PERIOD) == pytest.approx(duty, abs=1e-9)

    # the inverted edge and the doubled share must both miss
    inverted = duty_cycle(t, -v, PERIOD)
    assert inverted == pytest.approx(1 - duty, abs=1e-9)
    assert inverted != pytest.approx(duty, abs=0.01)
    doubled = trapezoid(t, 2 * duty) if 2 * duty < 1 else trapezoid(t, duty / 2)
    assert duty_cycle(t, doubled, PERIOD) != pytest.approx(duty, abs=0.01)


def test_duty_cycle_cosine_interpolated():
    t = np.linspace(0, 5 * PERIOD, 501)
    v = np.cos(2 * math.pi * t / PERIOD) + 0.3
    assert duty_cycle(t, v, PERIOD) == pytest.approx(math.acos(-0.3) / math.pi, abs=2e-4)


def test_duty_cycle_short_record():
    t = np.linspace(0, 0.9 * PERIOD, 100)
    with pytest.raises(MeasureError):
        duty_cycle(t, np.sin(2 * math.pi * t / PERIOD), PERIOD)


@pytest.mark.parametrize("duty", [0.485, 0.52])
def test_centred_duty_cycle_ignores_offset(duty):
    stop = 12 * PERIOD
    t = uneven_grid(stop, 6000, trapezoid_corners(stop, duty))
    # an ac-coupled gate pair: the trapezoid loses its mean 0.35 (2 duty - 1), which moves each
    # crossing by a fifth of that share of the period along its edge, and codes add 50 mV
    v = 0.35 * trapezoid(t, duty) - 0.35 * (2 * duty - 1) - 0.05
    centred = duty - (2 * duty - 1) / 5
    assert centred_duty_cycle(t, v, PERIOD) == pytest.approx(centred, abs=1e-5)
    assert centred_duty_cycle(t, -v, PERIOD) == pytest.approx(1 - centred, abs=1e-5)
    assert duty_cycle(t, v, PERIOD) != pytest.approx(centred, abs=0.01)


def test_centred_duty_cycle_short_record():
    t = np.linspace(0, 1.2 * PERIOD, 200)
    with pytest.raises(MeasureError):
        centred_duty_cycle(t, trapezoid(t, 0.5), PERIOD)


# swing


def test_swing_last_periods():
    t = np.linspace(0, 10 * PERIOD, 10001)
    amplitude = np.where(t < 5 * PERIOD, 0.9, 0.45)
    v = 0.1 + amplitude * np.sin(2 * math.pi * t / PERIOD)
    assert swing(t, v, PERIOD) == pytest.approx(0.45, rel=1e-5)
    assert swing(t, v, PERIOD) != pytest.approx(0.9, rel=0.1)
    assert swing(t, v, PERIOD, periods=6) == pytest.approx(0.9, rel=1e-5)


def test_swing_short_record():
    t = np.linspace(0, 3.5 * PERIOD, 1000)
    with pytest.raises(MeasureError):
        swing(t, np.sin(2 * math.pi * t / PERIOD), PERIOD)


# end of each half period


def drooping_square(t, amplitudes, tau):
    half = PERIOD / 2
    index = np.minimum((t // half).astype(int), len(amplitudes) - 1)
    into = t - index * half
    sign = np.where(index % 2 == 0, 1.0, -1.0)
    return sign * np.asarray(amplitudes)[index] * np.exp(-into / tau)


def test_end_of_half_periods_droop():
    tau = 2 * PERIOD
    t = np.linspace(0, 6 * PERIOD, 60001)[:-1]
    v = drooping_square(t, [0.5] * 12, tau)
    expected = 0.5 * math.exp(-(0.5 - 0.125) * PERIOD / tau)
    assert end_of_half_periods(t, v, PERIOD) == pytest.approx(expected, rel=1e-3)
    assert end_of_half_periods(t, 2 * v, PERIOD) == pytest.approx(2 * expected, rel=1e-3)


def test_end_of_half_periods_least_in_both_orders():
    tau = 2 * PERIOD
    t = np.linspace(0, 6 * PERIOD, 60001)[:-1]
    amplitudes = [0.5] * 12
    amplitudes[4] = 0.3
    early = end_of_half_periods(t, drooping_square(t, amplitudes, tau), PERIOD)
    amplitudes = [0.5] * 12
    amplitudes[9] = 0.3
    late = end_of_half_periods(t, drooping_square(t, amplitudes, tau), PERIOD)
    expected = 0.3 * math.exp(-(0.5 - 0.125) * PERIOD / tau)
    assert early == pytest.approx(expected, rel=1e-3)
    assert late == pytest.approx(expected, rel=1e-3)


def test_end_of_half_periods_no_crossing():
    t = np.linspace(0, 4 * PERIOD, 4001)
    with pytest.raises(MeasureError):
        end_of_half_periods(t, 0.2 + 0 * t, PERIOD)


def test_end_of_half_periods_wrong_period():
    t = np.linspace(0, 6 * PERIOD, 60001)[:-1]
    v = drooping_square(t, [0.5] * 12, 2 * PERIOD)
    with pytest.raises(MeasureError):
        end_of_half_periods(t, v, 2 * PERIOD)


# period average


def test_period_average_ramp_and_centres():
    t = uneven_grid(4.5 * PERIOD, 500)
    centres, averages = period_average(t, t / PERIOD, PERIOD)
    assert centres == pytest.approx(PERIOD * np.array([1.0, 2, 3, 4]), abs=1e-18)
    assert averages == pytest.approx(centres / PERIOD, rel=1e-12)


def test_period_average_removes_lo():
    stop = 6 * PERIOD
    t = uneven_grid(stop, 2000, trapezoid_corners(stop, 0.5))
    centres, averages = period_average(t, 0.2 + 0.5 * trapezoid(t, 0.5), PERIOD)
    assert len(centres) == 6
    assert averages == pytest.approx(0.2, abs=1e-12)


# tone amplitude and drift over whole periods


def modulated_square(period, bias, start_phase, stop=200e-9, depth=1e-2):
    t = np.arange(0, stop, period / 200)
    square = 0.45 * np.tanh(6 * np.sin(2 * math.pi * (t / period + start_phase)))
    ripple = 2 * math.pi * 10e6 * t
    return t, square * (1 + depth * np.sin(ripple)) + bias * np.sin(ripple + 0.3)


def lo_period_averages(t, v, period):
    # the balanced averages of a two-ripple-period record, as the ripple bench takes them
    centres, averages = balanced_period_average(t, v, period)
    return whole_periods(centres, averages, 10e6)[:2]


@pytest.mark.parametrize("start_phase", [0.0, 0.25, 0.6])
def test_balanced_average_ignores_amplitude_drift(start_phase):
    period = 1 / 2.7e9
    t, v = modulated_square(period, 0.0, start_phase, stop=201e-9)
    assert tone_over_periods(*lo_period_averages(t, v, period), 10e6) < 2e-6


def test_one_period_average_reads_amplitude_drift():
    # the case the balanced average exists for: a plain period average reads tens of uV here
    period = 1 / 2.7e9
    t, v = modulated_square(period, 0.0, 0.25, stop=201e-9)
    centres, averages = period_average(t, v, period)
    centres, averages, _ = whole_periods(centres, averages, 10e6)
    assert tone_over_periods(centres, averages, 10e6) > 15e-6


@pytest.mark.parametrize("bias", [50e-6, 100e-6])
def test_balanced_average_keeps_bias_tone(bias):
    period = 1 / 2.7e9
    t, v = modulated_square(period, bias, 0.25, stop=201e-9)
    assert tone_over_periods(*lo_period_averages(t, v, period), 10e6) == pytest.approx(bias, rel=0.01)


def test_balanced_average_short_record():
    t = np.linspace(0, 1.4e-9, 100)
    with pytest.raises(MeasureError):
        balanced_period_average(t, np.sin(t), 1e-9)


def evenly(periods, per_period=100, frequency=10e6, start=0.0):
    return start + np.arange(periods * per_period) / (per_period * frequency)


@pytest.mark.parametrize("phase", [0.0, 0.7, math.pi / 2])
def test_tone_over_periods(phase):
    t = evenly(2)
    w = 2 * math.pi * 10e6
    v = 0.5 + 2e-4 * np.sin(w * t + phase) + 1e-3 * np.sin(3 * w * t) + 4e-4 * np.cos(2 * w * t)
    assert tone_over_periods(t, v, 10e6) == pytest.approx(2e-4, rel=1e-9)
    assert tone_over_periods(t, 2 * v, 10e6) == pytest.approx(4e-4, rel=1e-9)


def test_tone_over_periods_keeps_the_last_whole_periods():
    # half a period of start-up ahead of two whole periods is left out
    t = evenly(2.5, start=20e-9)
    v = 3e-5 * np.sin(2 * math.pi * 10e6 * t)
    v[t < t[0] + 50e-9] += 5e-3
    assert tone_over_periods(t, v, 10e6) == pytest.approx(3e-5, rel=1e-9)


def test_tone_over_periods_at_2g7_spacing():
    t = evenly(2, per_period=270)
    v = 7e-5 * np.cos(2 * math.pi * 10e6 * t + 1.1) - 0.05
    assert tone_over_periods(t, v, 10e6) == pytest.approx(7e-5, rel=1e-9)


@pytest.mark.parametrize(
    "t",
    [
        evenly(0.9),
        np.sort(np.random.default_rng(2).uniform(0, 200e-9, 200)),
        np.arange(200) * 1.03e-9,
    ],
    ids=["short", "uneven", "fractional"],
)
def test_tone_over_periods_refused(t):
    with pytest.raises(MeasureError):
        tone_over_periods(t, np.sin(2 * math.pi * 10e6 * t), 10e6)


@pytest.mark.parametrize("slope", [0.5e-3 / 200e-9, -0.5e-3 / 200e-9])
def test_drift_over_periods(slope):
    t = evenly(2)
    tone = 8e-5 * np.sin(2 * math.pi * 10e6 * t + 0.2)
    v = 0.05 + slope * t + tone
    assert drift_over_periods(t, v, 10e6) == pytest.approx(slope * 200e-9, rel=1e-9)
    assert drift_over_periods(t, 0.05 + tone, 10e6) == pytest.approx(0, abs=1e-15)


def test_drift_over_periods_scales_to_the_record():
    t = evenly(3)
    v = 2e-4 * t / 300e-9
    assert drift_over_periods(t, v, 10e6) == pytest.approx(2e-4, rel=1e-9)


def test_drift_over_one_period_refused():
    t = evenly(1.8)
    with pytest.raises(MeasureError):
        drift_over_periods(t, t * 1e3, 10e6)


# settle time


def test_settle_time_exponential():
    tau, begin, start = 0.1e-6, 0.3e-6, 0.25e-6
    t = np.linspace(0, 4e-6, 40001)
    v = 0.6 - 0.5 * np.exp(-np.clip(t - begin, 0, None) / tau)
    tail = 0.5 * math.exp(-(t[-1] - begin) / tau)
    expected = begin + tau * math.log(0.5 / (0.5e-3 + tail)) - start
    assert settle_time(t, v, 0.5e-3, start) == pytest.approx(expected, rel=1e-4)
    assert settle_time(t, 1.2 - v, 0.5e-3, start) == pytest.approx(expected, rel=1e-4)
    assert settle_time(t, v, 1e-3, start) == pytest.approx(expected - tau * math.log(2), rel=1e-3)


def test_settle_time_ringing_last_exit():
    t = np.linspace(0, 3e-6, 300001)
    v = 0.5 + 0.02 * np.exp(-t / 0.2e-6) * np.cos(2 * math.pi * 20e6 * t)
    deviation = np.abs(v - v[-1])
    reference = t[np.nonzero(deviation > 0.5e-3)[0][-1]]
    assert settle_time(t, v, 0.5e-3, 0.0) == pytest.approx(reference, abs=2e-11)


def test_settle_time_never_leaves():
    t = np.linspace(0, 1e-6, 101)
    v = 0.5 + 1e-4 * np.sin(2 * math.pi * 5e6 * t)
    assert settle_time(t, v, 0.5e-3, 0.2e-6) == 0.0


# opposite phase


def quad(t, swing_a=0.25, swing_b=0.25):
    lo = trapezoid(t, 0.5)
    return 0.5 + swing_a * lo, 0.5 - swing_a * lo, 0.5 - swing_b * lo, 0.5 + swing_b * lo


def test_opposite_phase():
    stop = 6 * PERIOD
    t = uneven_grid(stop, 2000, trapezoid_corners(stop, 0.5))
    g1, g2, g3, g4 = quad(t)
    assert opposite_phase(t, g1 - g2, g4 - g3, PERIOD)
    assert not opposite_phase(t, g1 - g2, g3 - g4, PERIOD)


def test_opposite_phase_repeated_time_point():
    stop = 6 * PERIOD
    t = uneven_grid(stop, 2000, trapezoid_corners(stop, 0.5))
    t = np.insert(t, 700, t[700])
    g1, g2, g3, g4 = quad(t)
    assert opposite_phase(t, g1 - g2, g4 - g3, PERIOD)


def test_opposite_phase_without_lo():
    t = np.linspace(0, 4 * PERIOD, 400)
    assert not opposite_phase(t, np.full_like(t, 0.01), np.full_like(t, 0.01), PERIOD)


# balance point


def test_balance_point_sign_change():
    x = np.array([50.0, 52, 54, 56, 58])
    y = 3e-6 * (x - 54.7) + np.array([1, -1, 1, -1, 0]) * 1e-9
    assert balance_point(x, y) == pytest.approx(54.7, abs=2e-3)
    assert balance_point(x, -y) == pytest.approx(54.7, abs=2e-3)


def test_balance_point_close_extrapolation():
    assert balance_point([0, 1, 2], [1, 2, 3]) == pytest.approx(-1)


@pytest.mark.parametrize(
    "x, y",
    [
        ([0, 1], [1, 2]),
        ([0, 1, 2, 3], [1.0, 1.0, 1.0, 1.0]),
        ([0, 1, 2, 3], [1.0, 5.0, 1.5, 6.0]),
        ([0, 1, 2], [100, 101, 102]),
        ([1, 1, 1], [-1, 0, 1]),
    ],
)
def test_balance_point_refused(x, y):
    with pytest.raises(MeasureError):
        balance_point(x, y)

