import math
from pathlib import Path

import numpy as np
import pytest

from laiquad.measure import (
    balanced_period_average,
    MeasureError,
    balance_point,
    crossings,
    duty_cycle,
    opposite_phase,
    period_average,
    read_table,
    settle_time,
    swing,
    tone_amplitude,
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


# tone amplitude


def modulated_square(period, bias, start_phase, stop=200e-9, depth=1e-2):
    t = np.arange(0, stop, period / 200)
    square = 0.45 * np.tanh(6 * np.sin(2 * math.pi * (t / period + start_phase)))
    ripple = 2 * math.pi * 10e6 * t
    return t, square * (1 + depth * np.sin(ripple)) + bias * np.sin(ripple + 0.3)


@pytest.mark.parametrize("start_phase", [0.0, 0.25, 0.6])
def test_balanced_average_ignores_amplitude_drift(start_phase):
    period = 1 / 2.7e9
    t, v = modulated_square(period, 0.0, start_phase)
    centres, averages = balanced_period_average(t, v, period)
    assert tone_amplitude(centres, averages, 10e6) < 2e-6


def test_one_period_average_reads_amplitude_drift():
    # the case the balanced average exists for: a plain period average reads tens of uV here
    period = 1 / 2.7e9
    t, v = modulated_square(period, 0.0, 0.0)
    centres, averages = period_average(t, v, period)
    assert tone_amplitude(centres, averages, 10e6) > 20e-6


@pytest.mark.parametrize("bias", [50e-6, 100e-6])
def test_balanced_average_keeps_bias_tone(bias):
    period = 1 / 2.7e9
    t, v = modulated_square(period, bias, 0.25)
    centres, averages = balanced_period_average(t, v, period)
    assert tone_amplitude(centres, averages, 10e6) == pytest.approx(bias, rel=0.02)


def test_balanced_average_short_record():
    t = np.linspace(0, 1.4e-9, 100)
    with pytest.raises(MeasureError):
        balanced_period_average(t, np.sin(t), 1e-9)


@pytest.mark.parametrize("phase", [0.0, 0.7, math.pi / 2])
def test_tone_amplitude(phase):
    frequency = 10e6
    t = uneven_grid(2.6 / frequency, 20000)
    v = 0.5 + 2e-4 * np.sin(2 * math.pi * frequency * t + phase) + 1e-3 * np.sin(6 * math.pi * frequency * t)
    assert tone_amplitude(t, v, frequency) == pytest.approx(2e-4, rel=1e-4)
    assert tone_amplitude(t, v, frequency) != pytest.approx(4e-4, rel=0.1)


@pytest.mark.parametrize("tau", [120e-9, -120e-9, 60e-9])
def test_tone_amplitude_beside_settling(tau):
    # a gate still settling with 120 ns over a two-period record, as at ss_cold, under a 20 uV tone
    frequency = 10e6
    t = np.linspace(200e-9, 400e-9, 8001)
    tail = 1.3e-3 * np.exp(-(t - 200e-9) / abs(tau)) * np.sign(tau)
    v = tail + 20e-6 * np.sin(2 * math.pi * frequency * t + 0.3)
    assert tone_amplitude(t, v, frequency) == pytest.approx(20e-6, abs=4e-6)


def test_tone_amplitude_short_record():
    t = np.linspace(0, 80e-9, 800)
    with pytest.raises(MeasureError):
        tone_amplitude(t, np.sin(2 * math.pi * 10e6 * t), 10e6)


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

