import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
GATES = ("v(g1)", "v(g2)", "v(g3)", "v(g4)")


def post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, "-m", "laiquad.post", bench],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def assert_fails(bench, folder):
    code, figures = post(bench, folder)
    assert code != 0
    assert figures == {}


def lo_wave(t, period, duty=0.5):
    half = period / 10
    phase = np.mod(t + half, period) - half
    return np.minimum(np.clip(phase / half, -1, 1), np.clip((duty * period - phase) / half, -1, 1))


def lo_grid(stop, period, duty_a, duty_b, points_per_period=40, start=0.0):
    generator = np.random.default_rng(7)
    count = int(round((stop - start) / period * points_per_period))
    starts = period * np.arange(math.floor(start / period), math.ceil(stop / period) + 1)[:, None]
    corners = [
        starts + np.array([-1, 1, 10 * duty - 1, 10 * duty + 1]) * period / 10 for duty in (duty_a, duty_b)
    ]
    times = np.concatenate([[start, stop], generator.uniform(start, stop, count), *(c.ravel() for c in corners)])
    times = np.unique(times)
    return times[(times >= start) & (times <= stop)]


def gate_columns(t, period, swing_a, swing_b, duty_a=0.5, duty_b=0.5, offsets=(0, 0, 0, 0)):
    lo_a = lo_wave(t, period, duty_a)
    lo_b = lo_wave(t, period, duty_b)
    return {
        "time": t,
        "v(g1)": 0.5 + offsets[0] + swing_a / 2 * lo_a,
        "v(g2)": 0.5 + offsets[1] - swing_a / 2 * lo_a,
        "v(g3)": 0.5 + offsets[2] - swing_b / 2 * lo_b,
        "v(g4)": 0.5 + offsets[3] + swing_b / 2 * lo_b,
    }


def swap_g3_g4(columns):
    swapped = dict(columns)
    swapped["v(g3)"], swapped["v(g4)"] = columns["v(g4)"], columns["v(g3)"]
    return swapped


# trimsweep


def trim_columns(slopes, below=None):
    codes = np.arange(128.0)
    columns = {"code": codes}
    for gate, slope in zip(GATES, slopes):
        low = slope if below is None or gate != "v(g2)" else below
        steps = np.where(codes[1:] <= 54, low, slope)
        columns[gate] = 0.45 + np.concatenate([[0], np.cumsum(steps)]) * 1e-3
    columns["headroom_a"] = np.full(128, 0.12)
    columns["headroom_b"] = np.full(128, 0.12)
    columns["quad_current"] = np.full(128, 2e-3)
    return columns


@pytest.mark.parametrize("slopes", [(0.5, 0.6, 0.7, 0.8), (0.8, 0.7, 0.6, 0.5)])
def test_trimsweep_law(tmp_path, slopes):
    write_table(tmp_path / "trimsweep.txt", trim_columns(slopes))
    code, figures = post("trimsweep", tmp_path)
    assert code == 0
    assert figures["range_mv"] == pytest.approx(54 * 0.5, rel=1e-6)
    assert figures["step_max_mv"] == pytest.approx(0.8, rel=1e-6)
    assert figures["step_min_mv"] == pytest.approx(0.5, rel=1e-6)


def test_trimsweep_upper_side_shorter(tmp_path):
    write_table(tmp_path / "trimsweep.txt", trim_columns((0.9, 0.5, 0.9, 0.9), below=0.9))
    code, figures = post("trimsweep", tmp_path)
    assert code == 0
    assert figures["range_mv"] == pytest.approx(73 * 0.5, rel=1e-6)


def test_trimsweep_non_monotonic(tmp_path):
    columns = trim_columns((0.5, 0.5, 0.5, 0.5))
    columns["v(g3)"][70:] -= 0.8e-3
    rows = np.random.default_rng(3).permutation(128)
    write_table(tmp_path / "trimsweep.txt", {name: values[rows] for name, values in columns.items()})
    code, figures = post("trimsweep", tmp_path)
    assert code == 0
    assert figures["step_min_mv"] == pytest.approx(-0.3, rel=1e-6)


@pytest.mark.parametrize("rows", [slice(0, 127), slice(1, 128)])
def test_trimsweep_missing_code(tmp_path, rows):
    columns = trim_columns((0.5, 0.6, 0.7, 0.8))
    write_table(tmp_path / "trimsweep.txt", {name: values[rows] for name, values in columns.items()})
    assert_fails("trimsweep", tmp_path)


def test_trimsweep_repeated_code(tmp_path):
    columns = trim_columns((0.5, 0.6, 0.7, 0.8))
    columns["code"][60] = 59
    write_table(tmp_path / "trimsweep.txt", columns)
    assert_fails("trimsweep", tmp_path)


@pytest.mark.parametrize("missing", ["v(g3)", "headroom_b"])
def test_trimsweep_missing_column(tmp_path, missing):
    columns = trim_columns((0.5, 0.6, 0.7, 0.8))
    del columns[missing]
    write_table(tmp_path / "trimsweep.txt", columns)
    assert_fails("trimsweep", tmp_path)


@pytest.mark.parametrize("low", ["headroom_a", "headroom_b"])
def test_trimsweep_headroom_takes_the_lower_source(tmp_path, low):
    columns = trim_columns((0.5, 0.6, 0.7, 0.8))
    columns[low] = 0.1 - codes_scaled(0.04)
    write_table(tmp_path / "trimsweep.txt", columns)
    code, figures = post("trimsweep", tmp_path)
    assert code == 0
    assert figures["headroom_min_mv"] == pytest.approx(60, rel=1e-6)


def test_trimsweep_quad_current_change(tmp_path):
    columns = trim_columns((0.5, 0.6, 0.7, 0.8))
    columns["quad_current"] = 2e-3 - codes_scaled(0.1e-3)
    rows = np.random.default_rng(5).permutation(128)
    write_table(tmp_path / "trimsweep.txt", {name: values[rows] for name, values in columns.items()})
    code, figures = post("trimsweep", tmp_path)
    assert code == 0
    untrimmed = 2e-3 - 0.1e-3 * 54 / 127
    assert figures["quad_current_change_pct"] == pytest.approx(0.1e-3 / untrimmed * 100, rel=1e-6)


def test_trimsweep_without_quad_current(tmp_path):
    columns = trim_columns((0.5, 0.6, 0.7, 0.8))
    columns["quad_current"] = np.zeros(128)
    write_table(tmp_path / "trimsweep.txt", columns)
    assert_fails("trimsweep", tmp_path)


def codes_scaled(full_scale):
    return np.arange(128.0) / 127 * full_scale


def test_trimsweep_missing_file(tmp_path):
    assert_fails("trimsweep", tmp_path)


def test_trimsweep_garbled_line(tmp_path):
    write_table(tmp_path / "trimsweep.txt", trim_columns((0.5, 0.6, 0.7, 0.8)))
    lines = (tmp_path / "trimsweep.txt").read_text().splitlines()
    lines[40] = lines[40][:30]
    (tmp_path / "trimsweep.txt").write_text("\n".join(lines) + "\n")
    assert_fails("trimsweep", tmp_path)


# powerup


def powerup_columns(taus, stop=5e-6):
    t = np.linspace(0, stop, 5001)
    columns = {"time": t, "v(vdd)": 1.2 * np.clip(t / 1e-6, 0, 1)}
    for gate, tau in zip(GATES, taus):
        columns[gate] = 0.55 - 0.4 * np.exp(-np.clip(t - 1e-6, 0, None) / tau)
    return columns


def powerup_settle(tau):
    return 1e-6 + tau * math.log(0.4 / 0.5e-3) - 0.9e-6


@pytest.mark.parametrize("taus", [(0.2e-6, 0.1e-6, 0.1e-6, 0.05e-6), (0.05e-6, 0.1e-6, 0.1e-6, 0.2e-6)])
def test_powerup_latest_gate(tmp_path, taus):
    write_table(tmp_path / "powerup.txt", powerup_columns(taus))
    code, figures = post("powerup", tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(powerup_settle(0.2e-6) * 1e6, rel=2e-3)


def test_powerup_supply_exactly_at_threshold(tmp_path):
    columns = powerup_columns((0.2e-6,) * 4)
    columns["v(vdd)"] = 1.08 * np.clip(columns["time"] / 1e-6, 0, 1)
    write_table(tmp_path / "powerup.txt", columns)
    code, figures = post("powerup", tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.2 * math.log(0.4 / 0.5e-3), rel=2e-3)


def test_powerup_record_too_short(tmp_path):
    write_table(tmp_path / "powerup.txt", powerup_columns((0.3e-6,) * 4, stop=3.2e-6))
    assert_fails("powerup", tmp_path)


def test_powerup_supply_never_up(tmp_path):
    columns = powerup_columns((0.1e-6,) * 4)
    columns["v(vdd)"] = np.minimum(columns["v(vdd)"], 1.0)
    write_table(tmp_path / "powerup.txt", columns)
    assert_fails("powerup", tmp_path)


def test_powerup_missing_column(tmp_path):
    columns = powerup_columns((0.1e-6,) * 4)
    del columns["v(vdd)"]
    write_table(tmp_path / "powerup.txt", columns)
    assert_fails("powerup", tmp_path)


# lo2g7


PERIOD_2G7 = 1 / 2.7e9


def lo2g7_folder(folder, swing_a, swing_b, duty_a=0.5, duty_b=0.5, swap=False):
    t = lo_grid(12 * PERIOD_2G7, PERIOD_2G7, duty_a, duty_b)
    columns = gate_columns(t, PERIOD_2G7, swing_a, swing_b, duty_a, duty_b)
    write_table(folder / "gates.txt", swap_g3_g4(columns) if swap else columns)


@pytest.mark.parametrize("swings", [(0.9, 1.1), (1.1, 0.9)])
def test_lo2g7_least_pair(tmp_path, swings):
    lo2g7_folder(tmp_path, *swings)
    code, figures = post("lo2g7", tmp_path)
    assert code == 0
    assert figures["swing_min_v"] == pytest.approx(0.9, rel=1e-6)
    assert figures["swing_a_v"] == pytest.approx(swings[0], rel=1e-6)
    assert figures["swing_b_v"] == pytest.approx(swings[1], rel=1e-6)
    assert figures["phase_ok"] == 1


@pytest.mark.parametrize("duties", [(0.52, 0.47), (0.47, 0.52)])
def test_lo2g7_duty(tmp_path, duties):
    lo2g7_folder(tmp_path, 1.0, 1.0, *duties)
    code, figures = post("lo2g7", tmp_path)
    assert code == 0
    assert figures["duty_a_pct"] == pytest.approx(duties[0] * 100, abs=1e-6)
    assert figures["duty_b_pct"] == pytest.approx(duties[1] * 100, abs=1e-6)
    assert figures["duty_error_pct"] == pytest.approx(3.0, abs=1e-6)


def test_lo2g7_wrong_phase(tmp_path):
    lo2g7_folder(tmp_path, 1.0, 1.0, swap=True)
    code, figures = post("lo2g7", tmp_path)
    assert code == 0
    assert figures["phase_ok"] == 0
    assert figures["swing_min_v"] == 0


def test_lo2g7_too_short(tmp_path):
    t = lo_grid(3 * PERIOD_2G7, PERIOD_2G7, 0.5, 0.5)
    write_table(tmp_path / "gates.txt", gate_columns(t, PERIOD_2G7, 1.0, 1.0))
    assert_fails("lo2g7", tmp_path)


def test_lo2g7_missing_file(tmp_path):
    assert_fails("lo2g7", tmp_path)


# lo997


PERIOD_997 = 1 / 997e6
PERIOD_500M = 2e-9


def lo997_folder(folder, offsets_997, offsets_500m, swings_500m=(0.9, 1.0)):
    t = lo_grid(10 * PERIOD_997, PERIOD_997, 0.5, 0.5)
    write_table(folder / "gates.txt", gate_columns(t, PERIOD_997, 1.0, 1.0, offsets=offsets_997))
    t = lo_grid(10 * PERIOD_500M, PERIOD_500M, 0.5, 0.5)
    write_table(folder / "gates_500m.txt", gate_columns(t, PERIOD_500M, *swings_500m, offsets=offsets_500m))
    write_table(folder / "rest.txt", {gate: np.array([0.5]) for gate in GATES})


@pytest.mark.parametrize(
    "offsets, worst",
    [((0.3e-3, -1.2e-3, 0.2e-3, 0), 1.2), ((0, 0.2e-3, 0.3e-3, -1.2e-3), 1.2)],
)
def test_lo997_bias_shift(tmp_path, offsets, worst):
    lo997_folder(tmp_path, offsets, offsets[::-1])
    code, figures = post("lo997", tmp_path)
    assert code == 0
    assert figures["bias_shift_997_mv"] == pytest.approx(worst, rel=1e-6)
    assert figures["bias_shift_500m_mv"] == pytest.approx(worst, rel=1e-6)
    assert figures["swing_500m_v"] == pytest.approx(0.9, rel=1e-6)
    assert figures["swing_min_v"] == pytest.approx(1.0, rel=1e-6)


def test_lo997_missing_rest(tmp_path):
    lo997_folder(tmp_path, (0, 0, 0, 0), (0, 0, 0, 0))
    (tmp_path / "rest.txt").unlink()
    assert_fails("lo997", tmp_path)


def test_lo997_rest_not_one_row(tmp_path):
    lo997_folder(tmp_path, (0, 0, 0, 0), (0, 0, 0, 0))
    write_table(tmp_path / "rest.txt", {gate: np.array([0.5, 0.6]) for gate in GATES})
    assert_fails("lo997", tmp_path)


def test_lo997_missing_500m_column(tmp_path):
    lo997_folder(tmp_path, (0, 0, 0, 0), (0, 0, 0, 0))
    text = (tmp_path / "gates_500m.txt").read_text().replace("v(g4)", "v(g5)", 1)
    (tmp_path / "gates_500m.txt").write_text(text)
    assert_fails("lo997", tmp_path)


# ripple

# the decks keep two ripple periods after the preset state has settled, and one lo period ahead
RIPPLE_RECORD = (19e-9, 220e-9)


def ripple_columns(lo_period, ripples, duty=0.5, drifts=(0, 0, 0, 0), record=RIPPLE_RECORD):
    start, stop = record
    t = lo_grid(stop, lo_period, duty, duty, points_per_period=24, start=start)
    # the gates are ac-coupled, so each pair's lo waveform has no mean of its own
    columns = gate_columns(t, lo_period, 0.7, 0.7, duty, duty, offsets=(-0.025, 0.025, 0.025, -0.025))
    lo_mean = 0.35 * (2 * duty - 1)
    tone = np.sin(2 * math.pi * 10e6 * t + 0.4)
    ramp = (t - start) / (stop - start) - 0.5
    for gate, amplitude, drift in zip(GATES, ripples, drifts):
        sign = 1 if gate in ("v(g1)", "v(g4)") else -1
        columns[gate] = columns[gate] - sign * lo_mean / 2 + amplitude * tone + drift * ramp
    return columns


def centred_duty(duty):
    # crossings of the lo trapezoid once its mean is gone, edges a fifth of the period
    return duty - (2 * duty - 1) / 5


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_worst(tmp_path, order):
    # pair a moves by g1 - g2, pair b by g4 - g3
    first = (60e-6, -20e-6, 10e-6, 40e-6)[::order]
    second = (10e-6, -40e-6, -50e-6, 40e-6)[::order]
    write_table(tmp_path / "ripple.txt", ripple_columns(1e-9, first))
    write_table(tmp_path / "ripple_2g7.txt", ripple_columns(1 / 2.7e9, second, duty=0.5275))
    write_table(tmp_path / "ripple_rest.txt", ripple_columns(1e-9, (0, 0, 0, 0)))
    code, figures = post("ripple", tmp_path)
    assert code == 0
    expected_1g = max(abs(first[0] - first[1]), abs(first[3] - first[2])) * 1e3
    expected_2g7 = max(abs(second[0] - second[1]), abs(second[3] - second[2])) * 1e3
    assert figures["bias_shift_1g_mv"] == pytest.approx(expected_1g, rel=2e-3)
    assert figures["bias_shift_2g7_mv"] == pytest.approx(expected_2g7, rel=2e-3)
    assert figures["bias_shift_mv"] == pytest.approx(max(expected_1g, expected_2g7), rel=2e-3)
    assert figures["duty_error_1g_pct"] == pytest.approx(0, abs=2e-3)
    assert figures["duty_error_2g7_pct"] == pytest.approx(100 * centred_duty(0.5275) - 50, abs=2e-3)


@pytest.mark.parametrize("duty", [0.47, 0.525])
def test_ripple_duty_either_side(tmp_path, duty):
    write_table(tmp_path / "ripple.txt", ripple_columns(1e-9, (0, 0, 0, 0)))
    write_table(tmp_path / "ripple_2g7.txt", ripple_columns(1 / 2.7e9, (0, 0, 0, 0), duty=duty))
    write_table(tmp_path / "ripple_rest.txt", ripple_columns(1e-9, (0, 0, 0, 0)))
    code, figures = post("ripple", tmp_path)
    assert code == 0
    assert figures["duty_error_2g7_pct"] == pytest.approx(abs(100 * centred_duty(duty) - 50), abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_drift(tmp_path, order):
    # 0.3 mV and -0.12 mV of drift over the record on pair a and b at 1 GHz, 0.05 mV at 2.7 GHz
    first = (0.2e-3, -0.1e-3, 0.07e-3, -0.05e-3)[::order]
    second = (0, 0, -0.05e-3, 0)[::order]
    tone = (30e-6, 0, 0, 30e-6)
    write_table(tmp_path / "ripple.txt", ripple_columns(1e-9, tone, drifts=first))
    write_table(tmp_path / "ripple_2g7.txt", ripple_columns(1 / 2.7e9, tone, drifts=second))
    write_table(tmp_path / "ripple_rest.txt", ripple_columns(1e-9, (0, 0, 0, 0)))
    code, figures = post("ripple", tmp_path)
    assert code == 0
    # the drift over the last two whole ripple periods, scaled to the two periods
    scale = 200e-9 / (RIPPLE_RECORD[1] - RIPPLE_RECORD[0])
    expected_1g = max(abs(first[0] - first[1]), abs(first[3] - first[2])) * scale * 1e3
    expected_2g7 = max(abs(second[0] - second[1]), abs(second[3] - second[2])) * scale * 1e3
    assert figures["drift_1g_mv"] == pytest.approx(expected_1g, rel=1e-3)
    assert figures["drift_2g7_mv"] == pytest.approx(expected_2g7, rel=1e-3)
    assert figures["drift_mv"] == pytest.approx(max(expected_1g, expected_2g7), rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_rest_worst(tmp_path, order):
    # the run with the lo at rest moves pair a by 0.3 mV, ten times the running records
    rest = (0.2e-3, -0.1e-3, 0.05e-3, 0)[::order]
    small = (30e-6, 0, 0, 0)
    write_table(tmp_path / "ripple.txt", ripple_columns(1e-9, small))
    write_table(tmp_path / "ripple_2g7.txt", ripple_columns(1 / 2.7e9, small))
    write_table(tmp_path / "ripple_rest.txt", ripple_columns(1e-9, rest))
    code, figures = post("ripple", tmp_path)
    assert code == 0
    expected = max(abs(rest[0] - rest[1]), abs(rest[3] - rest[2])) * 1e3
    assert figures["bias_shift_rest_mv"] == pytest.approx(expected, rel=2e-3)
    assert figures["bias_shift_mv"] == pytest.approx(expected, rel=2e-3)
    assert figures["bias_shift_1g_mv"] == pytest.approx(0.03, rel=2e-3)


def test_ripple_missing_rest_file(tmp_path):
    write_table(tmp_path / "ripple.txt", ripple_columns(1e-9, (50e-6, 0, 0, 0)))
    write_table(tmp_path / "ripple_2g7.txt", ripple_columns(1 / 2.7e9, (50e-6, 0, 0, 0)))
    assert_fails("ripple", tmp_path)


def test_ripple_one_ripple_period(tmp_path):
    write_table(tmp_path / "ripple.txt", ripple_columns(1e-9, (50e-6, 0, 0, 0), record=(120e-9, 220e-9)))
    write_table(tmp_path / "ripple_2g7.txt", ripple_columns(1 / 2.7e9, (50e-6, 0, 0, 0)))
    assert_fails("ripple", tmp_path)


def test_ripple_missing_second_file(tmp_path):
    write_table(tmp_path / "ripple.txt", ripple_columns(1e-9, (50e-6, 0, 0, 0)))
    assert_fails("ripple", tmp_path)


def test_ripple_garbled_line(tmp_path):
    write_table(tmp_path / "ripple.txt", ripple_columns(1e-9, (50e-6, 0, 0, 0)))
    write_table(tmp_path / "ripple_2g7.txt", ripple_columns(1 / 2.7e9, (50e-6, 0, 0, 0)))
    lines = (tmp_path / "ripple_2g7.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "ripple_2g7.txt").write_text("\n".join(lines) + "\n")
    assert_fails("ripple", tmp_path)


# command line


def test_unknown_bench(tmp_path):
    assert_fails("trimsweeps", tmp_path)


def test_no_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "laiquad.post", "trimsweep"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode != 0
    assert " = " not in result.stdout
