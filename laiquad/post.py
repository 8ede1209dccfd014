import math
import os
import sys
from pathlib import Path

# signoff runs the benches side by side on one core each, so blas is held to one thread before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from laiquad.measure import (
    MeasureError,
    balanced_period_average,
    centred_duty_cycle,
    crossings,
    end_of_half_periods,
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
from laiquad.model import CODES, UNTRIMMED

GATES = ("v(g1)", "v(g2)", "v(g3)", "v(g4)")
QUAD = ("headroom_a", "headroom_b", "quad_current")

SUPPLY_GOOD = 1.08
# a supply set to exactly 1.08 V meets the threshold only at the end of its ramp, so the crossing is taken 1 uV below it
SUPPLY_MARGIN = 1e-6
SETTLE_TOLERANCE = 0.5e-3
SETTLED_TAIL = 0.5e-6

SWING_PERIODS = 4
RIPPLE_FREQUENCY = 10e6
REST_WINDOW = 1e-9


def pairs(table):
    pair_a = table["v(g1)"] - table["v(g2)"]
    pair_b = table["v(g4)"] - table["v(g3)"]
    return pair_a, pair_b


def trim_law(folder, extra=()):
    table = read_table(folder / "trimsweep.txt", ("code",) + GATES + extra)
    codes = np.rint(table["code"])
    if np.any(np.abs(table["code"] - codes) > 1e-6) or not np.array_equal(
        np.sort(codes), CODES
    ):
        raise MeasureError("trimsweep.txt must hold each code 0 to 127 exactly once")
    order = np.argsort(codes)

    ranges, steps = [], []
    for gate in GATES:
        bias = table[gate][order]
        ranges.append(min(bias[UNTRIMMED] - bias[0], bias[-1] - bias[UNTRIMMED]))
        steps.append(np.diff(bias))
    steps = np.concatenate(steps)
    figures = {
        "range_mv": min(ranges) * 1e3,
        "step_max_mv": steps.max() * 1e3,
        "step_min_mv": steps.min() * 1e3,
    }
    return figures, {name: table[name][order] for name in extra}


def trimsweep(folder):
    figures, quad = trim_law(folder, QUAD)
    current = quad["quad_current"]
    if not current[UNTRIMMED] > 0:
        raise MeasureError("trimsweep.txt: the quad carries no current at the untrimmed code")
    headroom = np.minimum(quad["headroom_a"], quad["headroom_b"])
    figures["headroom_min_mv"] = headroom.min() * 1e3
    figures["quad_current_change_pct"] = (current.max() - current.min()) / current[UNTRIMMED] * 100
    return figures


def array_trimsweep(folder):
    return trim_law(folder)[0]


def powerup(folder):
    table = read_table(folder / "powerup.txt", ("time", "v(vdd)") + GATES)
    t = table["time"]
    supply_up = crossings(t, table["v(vdd)"] - (SUPPLY_GOOD - SUPPLY_MARGIN), rising=True)
    if len(supply_up) == 0:
        raise MeasureError(f"powerup.txt: v(vdd) never reaches {SUPPLY_GOOD} V")

    settle = max(settle_time(t, table[gate], SETTLE_TOLERANCE, supply_up[0]) for gate in GATES)
    if t[-1] - (supply_up[0] + settle) < SETTLED_TAIL:
        raise MeasureError("powerup.txt ends too soon after the gates settle to show they stay")
    return {"settle_us": settle * 1e6}


def drive(folder, name, frequency):
    table = read_table(folder / name, ("time",) + GATES)
    t = table["time"]
    period = 1 / frequency
    pair_a, pair_b = pairs(table)

    in_phase = opposite_phase(t, pair_a, pair_b, period)
    swing_a = swing(t, pair_a, period, SWING_PERIODS)
    swing_b = swing(t, pair_b, period, SWING_PERIODS)
    duty_a = duty_cycle(t, pair_a, period) * 100
    duty_b = duty_cycle(t, pair_b, period) * 100
    return table, {
        "swing_min_v": min(swing_a, swing_b) if in_phase else 0.0,
        "swing_a_v": swing_a,
        "swing_b_v": swing_b,
        "duty_a_pct": duty_a,
        "duty_b_pct": duty_b,
        "duty_error_pct": max(abs(duty_a - 50), abs(duty_b - 50)),
        "phase_ok": 1 if in_phase else 0,
    }


def bias_shift(table, frequency, rest):
    period = 1 / frequency
    shifts = []
    for gate in GATES:
        _, averages = period_average(table["time"], table[gate], period)
        if len(averages) < SWING_PERIODS:
            raise MeasureError(f"record is shorter than {SWING_PERIODS} periods")
        shifts.append(abs(np.mean(averages[-SWING_PERIODS:]) - rest[gate]))
    return max(shifts) * 1e3


def rest_biases(folder):
    table = read_table(folder / "rest.txt", GATES)
    if len(table[GATES[0]]) != 1:
        raise MeasureError("rest.txt must hold exactly one row")
    return {gate: table[gate][0] for gate in GATES}


def lo2g7(folder):
    return drive(folder, "gates.txt", 2.7e9)[1]


def lo997(folder):
    rest = rest_biases(folder)
    table, figures = drive(folder, "gates.txt", 997e6)
    low_table, low_figures = drive(folder, "gates_500m.txt", 0.5e9)
    figures["swing_500m_v"] = low_figures["swing_min_v"]
    low_a, low_b = pairs(low_table)
    figures["end_500m_v"] = min(
        end_of_half_periods(low_table["time"], pair, 1 / 0.5e9) for pair in (low_a, low_b)
    )
    figures["bias_shift_997_mv"] = bias_shift(table, 997e6, rest)
    figures["bias_shift_500m_mv"] = bias_shift(low_table, 0.5e9, rest)
    return figures


def ripple_run(folder, name, lo_frequency):
    table = read_table(folder / name, ("time",) + GATES)
    t = table["time"]
    period = 1 / lo_frequency
    shifts, drifts, duty_errors = [], [], []
    for pair in pairs(table):
        centres, averages = balanced_period_average(t, pair, period)
        centres, averages, periods = whole_periods(centres, averages, RIPPLE_FREQUENCY)
        shifts.append(tone_over_periods(centres, averages, RIPPLE_FREQUENCY))
        drifts.append(abs(drift_over_periods(centres, averages, RIPPLE_FREQUENCY)))

        # duty over the lo periods of the same whole ripple periods, about the pair's own mean,
        # because codes 0 and 127 hold the pair some 50 mV off balance
        first = max(np.searchsorted(t, t[-1] - periods / RIPPLE_FREQUENCY) - 1, 0)
        duty = centred_duty_cycle(t[first:], pair[first:], period)
        duty_errors.append(abs(duty * 100 - 50))
    return max(shifts) * 1e3, max(drifts) * 1e3, min(duty_errors)


def ripple_at_rest(folder, name):
    # averaged over 1 ns windows like the 1 GHz record, so the figure is read the same way
    table = read_table(folder / name, ("time",) + GATES)
    t = table["time"]
    shifts, drifts = [], []
    for pair in pairs(table):
        centres, averages = period_average(t, pair, REST_WINDOW)
        centres, averages, _ = whole_periods(centres, averages, RIPPLE_FREQUENCY)
        shifts.append(tone_over_periods(centres, averages, RIPPLE_FREQUENCY))
        drifts.append(abs(drift_over_periods(centres, averages, RIPPLE_FREQUENCY)))
    return max(shifts) * 1e3, max(drifts) * 1e3


def ripple(folder):
    shift_1g, drift_1g, duty_1g = ripple_run(folder, "ripple.txt", 1e9)
    shift_2g7, drift_2g7, duty_2g7 = ripple_run(folder, "ripple_2g7.txt", 2.7e9)
    shift_rest, drift_rest = ripple_at_rest(folder, "ripple_rest.txt")
    return {
        "bias_shift_mv": max(shift_1g, shift_2g7, shift_rest),
        "bias_shift_1g_mv": shift_1g,
        "bias_shift_2g7_mv": shift_2g7,
        "bias_shift_rest_mv": shift_rest,
        "drift_mv": max(drift_1g, drift_2g7, drift_rest),
        "drift_1g_mv": drift_1g,
        "drift_2g7_mv": drift_2g7,
        "drift_rest_mv": drift_rest,
        "duty_error_1g_pct": duty_1g,
        "duty_error_2g7_pct": duty_2g7,
    }


BENCHES = {
    "trimsweep": trimsweep,
    "array_trimsweep": array_trimsweep,
    "powerup": powerup,
    "lo2g7": lo2g7,
    "lo997": lo997,
    "ripple": ripple,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m laiquad.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = BENCHES[arguments[0]](Path(folder))
    except MeasureError as error:
        print(f"post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"post {arguments[0]}: not a number for {', '.join(bad)}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
