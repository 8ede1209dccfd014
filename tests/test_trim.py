import subprocess

import numpy as np
import pytest

from laiquad import measure, model, trim

PERIOD = trim.PERIOD
SENSITIVITY = np.array([[-1.27e-3, 0.35e-3], [0.36e-3, -1.26e-3]])


def test_neighbour_steps_up_below_the_top_code():
    assert trim.neighbour(0) == 1
    assert trim.neighbour(54) == 55
    assert trim.neighbour(126) == 127


def test_neighbour_steps_down_from_the_top_code():
    assert trim.neighbour(127) == 126


def test_stepped_moves_one_gate_of_each_pair():
    stepped_a, stepped_b = trim.stepped([127, 40, 12, 90])
    assert stepped_a == [126, 40, 12, 90]
    assert stepped_b == [127, 40, 13, 90]


def test_unknown_argument_fails_before_any_run():
    with pytest.raises(trim.TrimError, match="unknown arguments: --runing"):
        trim.main(["--runing"])


# settling

def settling_table(periods=12, feed_offset=2e-3):
    """Every held node flat except the buffer's and the drive's inputs, which settle, a square ripple on each
    feed and the lo on each gate."""
    time = np.linspace(0, periods * PERIOD, periods * 200 + 1)
    phase = (time / PERIOD) % 1
    table = {"time": time}
    for node in trim.HELD:
        table[f"v({node})"] = np.full_like(time, 0.4)
    square = np.where(phase < 0.5, 1.0, -1.0)
    table["v(xdut.xbuf.gp)"] = 0.8076 + 1e-3 * np.exp(-time / 5e-9) + 0.14 * square
    table["v(xdut.xbuf.gn)"] = 0.8076 - 1e-3 * np.exp(-time / 5e-9) - 0.14 * square
    table["v(xdut.xdrive.inp)"] = 0.8076 + 3e-3 * np.exp(-time / 15e-9) + 0.2 * square
    table["v(xdut.xdrive.inn)"] = 0.8076 - 3e-3 * np.exp(-time / 15e-9) - 0.2 * square
    table["v(xdut.vcm)"] = np.full_like(time, 0.8081)
    table["v(xdut.xdrive.ntf)"] = 0.4131 + 1e-3 * square
    for k, feed in enumerate(trim.FEEDS):
        table[f"v({feed})"] = 0.28 + k * 1e-3 + feed_offset + 1e-3 * square
        table[f"v({trim.GATE_NODES[k]})"] = table[f"v({feed})"] + 1.5e-3 + 0.25 * square
    return table


def settling_static():
    static = {node: 0.41 for node in trim.HELD}
    # at rest no current flows through the bias resistors, so the buffer's and the drive's inputs sit on vcm
    for node in ("xdut.vcm", "xdut.xbuf.gp", "xdut.xbuf.gn", "xdut.xdrive.inp", "xdut.xdrive.inn"):
        static[node] = 0.8076
    static["xdut.nbias"] = 0.4126
    static["xdut.xdrive.ntf"] = 0.4126
    for k in range(4):
        static[trim.BIAS[k]] = 0.28 + k * 1e-3
    return static


def test_settle_shifts_put_each_feed_mean_on_its_static_bias():
    static = settling_static()
    shifts = trim.settle_shifts(settling_table(), static, levels=False)
    for k in range(4):
        assert shifts[trim.FEEDS[k]] == pytest.approx(-2e-3, abs=1e-9)
        assert shifts[trim.GATE_NODES[k]] == pytest.approx(-3.5e-3, abs=1e-9)
    for node in trim.BIAS:
        assert shifts[node] == pytest.approx(static[node] - 0.4, abs=1e-12)
    assert not set(trim.LEVELS) & set(shifts)


def test_settle_shifts_put_the_inputs_on_vcm_and_the_references_on_their_static_levels():
    table = settling_table()
    shifts = trim.settle_shifts(table, settling_static())
    for node, sign, step, tau in (("xdut.xbuf.gp", 1, 1e-3, 5e-9), ("xdut.xbuf.gn", -1, 1e-3, 5e-9),
                                  ("xdut.xdrive.inp", 1, 3e-3, 15e-9), ("xdut.xdrive.inn", -1, 3e-3, 15e-9)):
        mean = trim.period_means(table, f"v({node})")[-1]
        assert mean - 0.8076 == pytest.approx(sign * step * np.exp(-11.5e-9 / tau), rel=0.02)
        assert mean + shifts[node] == pytest.approx(0.8076, abs=1e-9)
    assert shifts["xdut.vcm"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert shifts["xdut.xdrive.ntf"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert shifts["xdut.nbias"] == pytest.approx(12.6e-3, abs=1e-9)


def test_settle_shifts_refuse_a_record_without_a_level():
    table = settling_table()
    del table["v(xdut.vcm)"]
    with pytest.raises(trim.TrimError, match="xdut.vcm"):
        trim.settle_shifts(table, settling_static())


def test_restart_shifts_follow_the_static_change_of_the_bias_chain_alone():
    start_static = {node: 0.3 for node in trim.HELD}
    static = dict(start_static)
    static["xdut.vb1"] += 4e-3
    static["g1"] += 4e-3
    static[trim.FEEDS[0]] += 4e-3
    static["xload.a"] += 2e-3
    static["xdut.vcm"] += 1e-3
    shifts = trim.restart_shifts(start_static, static)
    assert shifts["xdut.vb1"] == pytest.approx(4e-3)
    assert shifts["g1"] == pytest.approx(4e-3)
    assert shifts[trim.FEEDS[0]] == pytest.approx(4e-3)
    assert "xload.a" not in shifts and "xdut.vcm" not in shifts
    assert shifts["xdut.vb2"] == 0


def test_deck_holds_each_initial_node():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    text = trim.deck(env, ["op"], {"g1": 0.281234567891, "xdut.vcm": 0.8})
    assert ".ic v(g1)=0.281234567891" in text
    assert ".ic v(xdut.vcm)=0.8" in text


def test_deck_raises_the_iteration_limit_of_each_stepping_step():
    text = trim.deck({"header": "header.spice", "netlist": "cells.spice"}, ["op"])
    assert ".option itl1=400 itl2=400" in text


def test_the_buffer_gates_are_held_and_settle_on_vcm():
    for node in ("xdut.xbuf.gp", "xdut.xbuf.gn"):
        assert node in trim.HELD and node in trim.LEVELS


def test_lo_source_starts_each_leg_half_way_up_its_first_edge():
    vdd = 1.2
    for line in trim.lo_source(vdd):
        low, high, delay, rise = (float(word) for word in line.split("[")[2].split()[:4])
        assert delay == pytest.approx(-PERIOD / 10)
        assert rise == pytest.approx(PERIOD / 5)
        assert low + (high - low) * (0 - delay) / rise == pytest.approx(vdd - 0.15)


def failed_simulation(returncode, output):
    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, output, "")
    return fake


@pytest.mark.parametrize("returncode, output", [(1, ""), (0, "doAnalyses: TRAN:  Timestep too small")])
def test_a_failed_simulation_fails_the_trim(tmp_path, monkeypatch, returncode, output):
    monkeypatch.setattr(trim.subprocess, "run", failed_simulation(returncode, output))
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": tmp_path, "vdd": 1.2}
    with pytest.raises(trim.TrimError, match="failed"):
        trim.run(env, "settle_0", ["op"], record=[])


def test_a_run_that_lost_its_initial_state_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.subprocess, "run", failed_simulation(0, "Transient op started"))
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": tmp_path, "vdd": 1.2}
    with pytest.raises(trim.TrimError, match="initial state"):
        trim.run(env, "settle_1", ["op"], initial={"g1": 0.28}, record=[])


def test_a_run_reads_back_the_draw_each_time(tmp_path, monkeypatch):
    draws = iter(["1e-3", "2e-3"])

    def fake(*args, **kwargs):
        (tmp_path / "reference.txt").write_text("v(g1) = 0.28\n")
        (tmp_path / "draw.txt").write_text(f"xload_xm1_delvto = {next(draws)}\n")
        return subprocess.CompletedProcess(args, 0, "", "")

    monkeypatch.setattr(trim.subprocess, "run", fake)
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": tmp_path, "vdd": 1.2}
    record = []
    trim.run(env, "settle_0", ["op"], record=record)
    trim.run(env, "settle_1", ["op"], record=record)
    assert len(record) == 2
    with pytest.raises(trim.TrimError, match="draw differs"):
        trim.same_draw(record)


def test_a_draw_left_by_an_earlier_run_is_not_read_again(tmp_path, monkeypatch):
    (tmp_path / "draw.txt").write_text("xload_xm1_delvto = 1e-3\n")

    def fake(*args, **kwargs):
        (tmp_path / "reference.txt").write_text("v(g1) = 0.28\n")
        return subprocess.CompletedProcess(args, 0, "", "")

    monkeypatch.setattr(trim.subprocess, "run", fake)
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": tmp_path, "vdd": 1.2}
    with pytest.raises(trim.TrimError, match="draw.txt was not written"):
        trim.run(env, "apply_0", ["op"], record=[])


# records

def record_table(periods, currents, ripple=1e-3):
    time = np.linspace(0, periods * PERIOD, periods * 200 + 1)
    wave = ripple * np.sin(2 * np.pi * time / PERIOD)
    return {
        "time": time,
        trim.DRAINS[0]: 0.6e-3 + currents[0] + wave,
        trim.DRAINS[1]: 0.6e-3 - wave,
        trim.DRAINS[2]: 0.6e-3 - wave,
        trim.DRAINS[3]: 0.6e-3 - currents[1] + wave,
    }


def test_pair_records_average_each_period():
    records = trim.pair_records(record_table(6, [3e-6, -2e-6]), 4)
    assert records.shape == (2, 4)
    assert np.allclose(records[0], 3e-6, atol=1e-10)
    assert np.allclose(records[1], -2e-6, atol=1e-10)


def test_pair_records_refuse_a_short_record():
    with pytest.raises(trim.TrimError):
        trim.pair_records(record_table(3, [1e-6, 1e-6]), 4)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "running_0.txt"
    path.write_text("time i(v.xload.vd1)\n0 1e-3\n1e-12 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time"] + trim.DRAINS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_values(tmp_path / "reference.txt")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "reference.txt"
    path.write_text("v(g1) = 0.28\nv(g2) = nonsense\n")
    with pytest.raises(trim.TrimError):
        trim.read_values(path)


# offsets

def case(gates, current):
    return {"gates": np.asarray(gates, dtype=float), "current": np.asarray(current, dtype=float)}


def test_sensitivity_is_current_over_gate_difference():
    gates = np.array([0.28, 0.282, 0.281, 0.279])
    base = case(gates, [3e-6, 8e-6])
    step_a = case(gates + [0.5e-3, 0, 0, 0], np.array([3e-6, 8e-6]) + SENSITIVITY[:, 0] * 0.5e-3)
    step_b = case(gates + [0, 0, 0.4e-3, 0], np.array([3e-6, 8e-6]) + SENSITIVITY[:, 1] * 0.4e-3)
    assert np.allclose(trim.sensitivity(base, step_a, step_b), SENSITIVITY, rtol=1e-9)


def test_sensitivity_refuses_a_step_that_did_not_move():
    gates = np.array([0.28, 0.282, 0.281, 0.279])
    base = case(gates, [3e-6, 8e-6])
    with pytest.raises(trim.TrimError):
        trim.sensitivity(base, case(gates, [2e-6, 8e-6]), case(gates + [0, 0, 0.4e-3, 0], [3e-6, 7e-6]))


def test_offsets_are_signed_gate_voltages():
    voff = np.array([2e-3, -1e-3])
    assert np.allclose(trim.offsets(SENSITIVITY, SENSITIVITY @ voff), voff, rtol=1e-12)


def test_worse_pair_in_both_orders():
    assert trim.worse([0.1e-3, -0.3e-3]) == pytest.approx(0.3e-3)
    assert trim.worse([-0.3e-3, 0.1e-3]) == pytest.approx(0.3e-3)


def test_worse_pair_refuses_a_missing_value():
    with pytest.raises(trim.TrimError):
        trim.worse([0.1e-3])
    with pytest.raises(trim.TrimError):
        trim.worse([0.1e-3, np.nan])


def test_closest_case_in_both_orders():
    near = {"codes": [1, 2, 3, 4], "current": SENSITIVITY @ [0.05e-3, -0.02e-3]}
    far = {"codes": [5, 6, 7, 8], "current": SENSITIVITY @ [-0.01e-3, 0.2e-3]}
    assert trim.closest([near, far], SENSITIVITY)["codes"] == [1, 2, 3, 4]
    assert trim.closest([far, near], SENSITIVITY)["codes"] == [1, 2, 3, 4]


def test_closest_case_to_a_target():
    near = {"codes": [1, 2, 3, 4], "current": SENSITIVITY @ [0.05e-3, -0.02e-3]}
    aimed = {"codes": [5, 6, 7, 8], "current": SENSITIVITY @ [-4.1e-3, 3.9e-3]}
    assert trim.closest([near, aimed], SENSITIVITY, [-4e-3, 4e-3])["codes"] == [5, 6, 7, 8]
    assert trim.closest([aimed, near], SENSITIVITY)["codes"] == [1, 2, 3, 4]


def test_closest_needs_a_case():
    with pytest.raises(trim.TrimError):
        trim.closest([], SENSITIVITY)


def test_same_draw_refuses_another_draw():
    first = {"draw": {"xload_xm1_delvto": 1.2e-3}, "reference": {"v(g1)": 0.2779}}
    again = {"draw": {"xload_xm1_delvto": 1.2e-3}, "reference": {"v(g1)": 0.2779 + 1e-9}}
    other = {"draw": {"xload_xm1_delvto": 0.8e-3}, "reference": {"v(g1)": 0.2779}}
    assert trim.same_draw([first, again]) == 2
    with pytest.raises(trim.TrimError):
        trim.same_draw([first, again, other])
    with pytest.raises(trim.TrimError):
        trim.same_draw([])


# code search near the untrimmed common mode

def generator_gates(unit=0.45e-3, errors=(0, 0, 0, 0)):
    weights = 2.0 ** np.arange(model.BITS)
    gates = []
    for error in errors:
        law = model.bits_of(model.CODES) @ (weights * (1 + error * np.arange(1, model.BITS + 1) / 100))
        gates.append(0.28 + unit * (law - model.UNTRIMMED))
    return np.array(gates)


def test_search_near_meets_opposite_offsets_together():
    gates = generator_gates(errors=(0.3, -0.2, 0.1, -0.4))
    target = np.array([4.5e-3, -4.5e-3])
    codes = model.search_codes_near(gates, target, SENSITIVITY)
    reached = np.array([gates[0][codes[0]] - gates[1][codes[1]], gates[2][codes[2]] - gates[3][codes[3]]])
    assert np.all(np.abs(reached - target) < 0.25e-3)
    assert codes[0] > model.UNTRIMMED > codes[1]
    assert codes[3] > model.UNTRIMMED > codes[2]


def test_search_near_keeps_the_common_mode():
    gates = generator_gates(errors=(0.3, -0.2, 0.1, -0.4))
    codes = model.search_codes_near(gates, np.array([-6e-3, 3e-3]), SENSITIVITY, common_window=1e-3)
    for pair in range(2):
        first, second = gates[2 * pair], gates[2 * pair + 1]
        common = (first[codes[2 * pair]] + second[codes[2 * pair + 1]]) / 2
        assert abs(common - (first[model.UNTRIMMED] + second[model.UNTRIMMED]) / 2) <= 1e-3


def test_search_near_refuses_garbled_input():
    gates = generator_gates()
    with pytest.raises(ValueError):
        model.search_codes_near(gates[:3], np.array([0.0, 0.0]), SENSITIVITY)
    with pytest.raises(ValueError):
        model.search_codes_near(gates, np.array([np.nan, 0.0]), SENSITIVITY)
    with pytest.raises(ValueError):
        model.search_codes_near(gates, np.array([0.0, 0.0]), SENSITIVITY[:1])
