import os
import re

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from laiquad import model

FIT_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127, 63, 54, 96, 31, 110]


def reference_generator(threshold=0.42, q=40.0, unit=0.004, temp=27.0, bit_error=None):
    weights = unit * 2.0 ** np.arange(model.BITS)
    if bit_error is not None:
        weights = weights * (1 + np.asarray(bit_error))
    return model.Generator(threshold, q, weights, temp)


def test_generator_law_rises_with_code():
    generator = reference_generator()
    vsg = generator.vsg(model.CODES)
    assert np.all(np.diff(vsg) < 0)
    first_step = vsg[0] - vsg[1]
    assert 0.2e-3 < first_step < 1.0e-3


def test_generator_fit_recovers_every_code():
    truth = reference_generator(bit_error=[0.02, -0.03, 0.01, 0.0, -0.01, 0.015, -0.005])
    measured = truth.vsg(FIT_CODES)
    fitted = model.Generator.fit(FIT_CODES, measured, 27.0)
    error = np.max(np.abs(fitted.vsg(model.CODES) - truth.vsg(model.CODES)))
    assert error < 5e-6


def test_generator_fit_sees_a_doubled_bit():
    truth = reference_generator()
    doubled = reference_generator(bit_error=[0, 0, 0, 0, 0, 1.0, 0])
    fitted = model.Generator.fit(FIT_CODES, doubled.vsg(FIT_CODES), 27.0)
    assert abs(fitted.weights[5] - 2 * truth.weights[5]) < 0.01 * truth.weights[5]


@pytest.mark.parametrize("codes", [[0, 1, 2, 4, 8, 16, 32, 127, 63, 54], [1, 2, 4, 8, 16, 32, 64, 127, 63, 54]])
def test_generator_fit_refuses_missing_codes(codes):
    with pytest.raises(ValueError):
        model.Generator.fit(codes, np.full(len(codes), 0.6), 27.0)


def test_generator_fit_refuses_nan():
    measured = reference_generator().vsg(FIT_CODES)
    measured[3] = np.nan
    with pytest.raises(ValueError):
        model.Generator.fit(FIT_CODES, measured, 27.0)


def coupled_balance(voff_a, voff_b, cross=0.13, gm=5e-3):
    matrix = gm * np.array([[1.0, cross], [cross, 1.0]])
    offset = -matrix @ np.array([voff_a, voff_b])
    return model.PairBalance(matrix, offset)


def test_pair_balance_fit_and_balance_point():
    truth = coupled_balance(4.5e-3, -4.5e-3)
    da = np.array([0.0, -2e-3, 2e-3, 0.0, 0.0])
    db = np.array([0.0, 0.0, 0.0, -2e-3, 2e-3])
    currents = truth.matrix @ np.vstack([da, db]) + truth.offset[:, None]
    fitted = model.PairBalance.fit(da, db, currents[0], currents[1])
    assert np.allclose(fitted.balance(), [4.5e-3, -4.5e-3], atol=1e-9)
    assert np.allclose(fitted.matrix, truth.matrix, rtol=1e-9)


def test_pair_balance_refuses_one_pair_moved():
    da = np.array([0.0, -2e-3, 2e-3, 1e-3])
    db = np.zeros(4)
    with pytest.raises(ValueError):
        model.PairBalance.fit(da, db, da * 5e-3, da * 1e-3)


def gates_of(generators, vdd=1.2):
    return np.array([vdd - generator.vsg(model.CODES) for generator in generators])


@pytest.mark.parametrize("voff", [(6.6e-3, -6.6e-3), (-6.6e-3, 6.6e-3), (2e-3, 5e-3)])
def test_joint_search_trims_coupled_pairs(voff):
    generators = [reference_generator(threshold=0.42 + shift) for shift in (0.0, 0.4e-3, -0.3e-3, 0.2e-3)]
    gates = gates_of(generators)
    balance = coupled_balance(*voff)
    target = balance.balance()
    codes = model.search_codes(gates, target, balance.matrix)
    achieved = np.array([gates[0][codes[0]] - gates[1][codes[1]], gates[2][codes[2]] - gates[3][codes[3]]])
    residual = achieved - target
    assert np.max(np.abs(residual)) < 0.1e-3
    untrimmed = np.array([gates[0][54] - gates[1][54], gates[2][54] - gates[3][54]])
    assert np.max(np.abs(untrimmed - target)) > 1e-3


def test_search_uses_the_cross_terms():
    generators = [reference_generator() for _ in range(4)]
    gates = gates_of(generators)
    balance = coupled_balance(3e-3, -3e-3, cross=0.3)
    codes = model.search_codes(gates, balance.balance(), balance.matrix)
    achieved = np.array([gates[0][codes[0]] - gates[1][codes[1]], gates[2][codes[2]] - gates[3][codes[3]]])
    currents = balance.matrix @ achieved + balance.offset
    assert np.max(np.abs(balance.residual(*currents))) < 0.1e-3
    assert codes[0] > codes[1] and codes[2] < codes[3]


def test_designed_law_fits_binary_units_exactly():
    truth = reference_generator(unit=1 / 250)
    fitted = model.Generator.fit(FIT_CODES, truth.vsg(FIT_CODES), 27.0, designed=True)
    assert np.max(np.abs(fitted.vsg(model.CODES) - truth.vsg(model.CODES))) < 1e-6
    assert fitted.unit == pytest.approx(1 / 250, rel=1e-3)


@pytest.mark.parametrize("units", [7, 9])
def test_designed_law_misses_a_bit_of_wrong_size(units):
    # bit 3 built from the wrong number of units leaves the designed law by more than 0.2 mV
    truth = reference_generator(unit=1 / 250, bit_error=[0, 0, 0, units / 8 - 1, 0, 0, 0])
    fitted = model.Generator.fit(FIT_CODES, truth.vsg(FIT_CODES), 27.0, designed=True)
    assert np.max(np.abs(fitted.vsg(model.CODES) - truth.vsg(model.CODES))) > 0.3e-3


def test_measured_bits_follow_a_bit_of_wrong_size():
    truth = reference_generator(unit=1 / 250, bit_error=[0, 0, 0, -1 / 8, 0, 0, 0])
    fitted = model.Generator.fit(FIT_CODES, truth.vsg(FIT_CODES), 27.0)
    assert np.max(np.abs(fitted.vsg(model.CODES) - truth.vsg(model.CODES))) < 5e-6

# mismatch

def test_device_sigma_follows_the_kit():
    assert model.device_sigma("sg13_lv_pmos", "delvto", 88e-6, 0.13e-6) == pytest.approx(0.0022 / np.sqrt(88 * 0.13))
    assert model.device_sigma("sg13_lv_nmos", "factuo", 128e-6, 4e-6) == pytest.approx(0.005 / np.sqrt(512))
    assert model.device_sigma("sg13_lv_pmos", "dl", 88e-6, 0.13e-6) == 2e-9
    assert model.device_sigma("sg13_lv_pmos", "dw", 1e-6, 1e-6) == 4e-9


@pytest.mark.parametrize("arguments", [("sg13_lv_pmos", "vth0", 1e-6, 1e-6), ("sg13_hv_pmos", "delvto", 1e-6, 1e-6),
                                       ("sg13_lv_pmos", "delvto", 0.0, 1e-6)])
def test_device_sigma_refuses_what_the_kit_has_not(arguments):
    with pytest.raises(ValueError):
        model.device_sigma(*arguments)


def test_offset_shift_divides_by_the_balance_matrix():
    matrix = 5e-3 * np.array([[1.0, 0.13], [0.13, 1.0]])
    shift = np.array([2e-3, -1e-3])
    reference = np.array([1e-6, -2e-6])
    currents = reference + matrix @ shift
    assert np.allclose(model.offset_shift(currents, reference, matrix), shift)


def test_offset_sigma_adds_in_power():
    assert np.allclose(model.offset_sigma([[3e-3, 0.0], [4e-3, 1e-3], [0.0, -2e-3]]), [5e-3, np.sqrt(5) * 1e-3])


@pytest.mark.parametrize("shifts", [[[1e-3, np.nan]], [[1e-3, 2e-3, 3e-3]], [1e-3, 2e-3]])
def test_offset_sigma_refuses_garbled_rows(shifts):
    with pytest.raises(ValueError):
        model.offset_sigma(shifts)


# supply coupling

def first_order_step(tau, gain=1.0, step_time=10e-9, stop=400e-9):
    times = np.arange(0, stop, 0.5e-9)
    response = np.where(times > step_time, gain * (1 - np.exp(-(times - step_time) / tau)), 0.0)
    return times, response


@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_step_transfer_of_a_first_order_path(gain):
    tau = 20e-9
    times, response = first_order_step(tau, gain)
    frequencies = np.array([1e6, 10e6, 30e6])
    transfer = model.step_transfer(times, response, 10e-9, frequencies)
    expected = gain / (1 + 2j * np.pi * frequencies * tau)
    assert np.allclose(transfer, expected, rtol=0.02)


def slow_case(gain, drift=0.0):
    # a fast part settled in a few ns and a slow node with a 40 ns pole, recorded for 20 ns after the step
    times = np.arange(0, 24e-9, 0.25e-9)
    elapsed = np.clip(times - 2e-9, 0, None)
    slow = np.where(times > 2e-9, 0.5 * (1 - np.exp(-elapsed / 40e-9)), 0.0)
    fast = np.where(times > 2e-9, 0.7 * (1 - np.exp(-elapsed / 0.5e-9)), 0.0)
    return times, gain * (fast + 0.2 * slow) + drift * np.sin(2 * np.pi * elapsed / 10e-9), slow


@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_slow_split_rebuilds_a_transfer_past_a_short_record(gain):
    times, response, slow = slow_case(gain)
    weights, misfit = model.slow_split(times, response, [slow], 7e-9)
    assert weights == pytest.approx([0.2 * gain], rel=1e-3)
    assert misfit < 1e-4
    frequencies = np.array([1e6, 10e6, 30e6])
    omega = 2j * np.pi * frequencies
    transfer = model.step_transfer(times, response - weights @ [slow], 2e-9, frequencies) + weights[0] * 0.5 / (1 + omega * 40e-9)
    assert np.allclose(transfer, gain * (0.7 / (1 + omega * 0.5e-9) + 0.1 / (1 + omega * 40e-9)), rtol=0.01)
    assert abs(model.step_transfer(times, response, 2e-9, [1e6])[0] - gain * 0.8) > 0.03 * gain


def test_slow_split_refuses_a_wander_its_slow_nodes_do_not_explain():
    times, response, slow = slow_case(1.0, drift=0.01)
    with pytest.raises(ValueError):
        model.slow_split(times, response, [slow], 7e-9)


def test_slow_split_refuses_a_record_without_samples_after_the_fast_part():
    times, response, slow = slow_case(1.0)
    with pytest.raises(ValueError):
        model.slow_split(times, response, [slow], 23e-9)


def test_step_transfer_refuses_a_short_record():
    times, response = first_order_step(20e-9, stop=12e-9)
    with pytest.raises(ValueError):
        model.step_transfer(times, response, 10e-9, [1e6])


def test_passive_transfer_recovers_the_path():
    transfer = np.array([[0.07, 0.0], [0.0, 0.07j], [0.01, 0.06], [0.065, -0.002]])
    drives = np.array([[2.0, 0.1], [0.05, -1.5j]])
    assert np.allclose(model.passive_transfer(transfer @ drives, drives), transfer)


def test_running_supply_transfer_swaps_the_drive_response():
    transfer = np.array([[0.07, 0.0], [0.0, 0.07], [0.0, 0.07], [0.07, 0.0]])
    own = np.array([0.010, 0.012, 0.011, 0.009])
    at_rest = np.array([5.0, -4.0])
    running = np.array([0.5, 0.45])
    gates = model.running_supply_transfer(own + transfer @ at_rest, at_rest, transfer, running)
    assert np.allclose(gates, own + transfer @ running)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_pair_shift_is_the_difference_per_10_mv(first, second):
    gates = np.array([0.012, 0.010, 0.5, 0.4])
    assert model.pair_shift_mv(gates, first, second) == pytest.approx(0.02)
    assert model.pair_shift_mv(gates, 2, 3) == pytest.approx(1.0)


# lo noise

def test_drive_noise_density_from_crossing_shifts():
    density = model.drive_noise_density(1e-6, 1e9, 1e-9, 1.2, 0.1)
    assert density == pytest.approx(0.1 * 1.2 * 2 * 1e-6)
    assert model.drive_noise_density(1e-6, 2e9, 1e-9, 1.2, 0.1j) == pytest.approx(density / 2)


def test_band_rms_of_a_flat_density():
    frequencies = np.logspace(3, 8, 2001)
    density = np.full_like(frequencies, 10e-9)
    assert model.band_rms(frequencies, density, 1e4, 2e7) == pytest.approx(10e-9 * np.sqrt(2e7 - 1e4), rel=1e-3)


def test_band_rms_refuses_a_sweep_short_of_the_band():
    frequencies = np.logspace(4, 6, 50)
    with pytest.raises(ValueError):
        model.band_rms(frequencies, np.ones(50), 1e4, 2e7)


# iip2

def test_switch_table_derivatives_of_a_quadratic():
    gate = np.array([0.0, 0.5, 1.0])
    source = np.linspace(0.5, 1.0, 11)
    current = np.array([(0.2 + g) * source**2 for g in gate])
    table = model.SwitchTable(gate, source, current)
    assert np.allclose(table.at(table.conductance, np.array([0.75]), np.array([0.5])), 2 * 0.7 * 0.75)
    assert np.allclose(table.at(table.curvature, np.array([0.75]), np.array([0.25])), 0.45)
    with pytest.raises(ValueError):
        table.at(table.current, np.array([1.2]), np.array([0.5]))


def test_switch_table_refuses_a_short_row():
    with pytest.raises(ValueError):
        model.SwitchTable([0.0, 1.0], np.linspace(0, 1, 6), np.zeros((2, 5)))


def test_node_envelope_of_a_fixed_conductance():
    conductance = np.full(512, 10e-3)
    omega = 2 * np.pi * 1.01e9
    envelope = model.node_envelope(conductance, 1e-12, omega, 1e-3)
    assert np.allclose(envelope, 1e-3 / (10e-3 + 1j * omega * 1e-12))


def test_if_fundamental_of_a_square_switch():
    phase = np.arange(512) / 512
    difference = np.where(np.cos(2 * np.pi * phase) > 0, 8e-3, -8e-3)
    current = model.if_fundamental(difference, np.full(512, 0.01 + 0j))
    assert abs(current) == pytest.approx(2 / np.pi * 8e-3 * 0.01, rel=0.01)


def test_intercept_of_known_levels():
    assert model.intercept_dbm(1.0, 1e-3) == pytest.approx(10 * np.log10(1e6 / 400 / 1e-3))
    with pytest.raises(ValueError):
        model.intercept_dbm(1.0, 0.0)


def square_law_parameters():
    count = 512
    phase = np.arange(count) / count
    edge = np.clip((np.abs(phase - 0.5) - 0.2) / 0.1, -1, 1)
    gate = 0.3 - 0.45 * edge
    node = 0.85 + 0.01 * np.cos(4 * np.pi * phase)
    gates = np.linspace(-0.3, 0.9, 121)
    sources = np.linspace(0.7, 1.0, 61)
    overdrive = sources[None, :] - gates[:, None] - 0.35
    smooth = 0.02 * np.logaddexp(0, overdrive / 0.02)
    switch = model.SwitchTable(gates, sources, 20e-3 * smooth**2)
    return model.MixerParameters(gate, node, switch, 0.5e-12, [1e-3, 1e-3], [0.5, 0.5], 5e-4, [200, 200])


def test_iip2_falls_6_db_when_the_offsets_double():
    parameters = square_law_parameters()
    one = model.iip2_dbm(1e-3, 1e-3, parameters)
    two = model.iip2_dbm(2e-3, 2e-3, parameters)
    assert one - two == pytest.approx(6.02, abs=0.2)


def test_load_mismatch_adds_im2_that_follows_no_offset():
    parameters = square_law_parameters()
    parameters.load_mismatch = 1.0
    fundamental, parts = model.sample_terms(0.0, 0.0, parameters)
    assert abs(parts["load"]) == pytest.approx(5e-4 * 0.25, rel=1e-9)
    assert model.sample_iip2_dbm(0.0, 0.0, parameters) == pytest.approx(model.intercept_dbm(fundamental, sum(parts.values())))


def test_im2_target_cancels_the_load_im2():
    parameters = square_law_parameters()
    parameters.load_mismatch = 0.5
    target = model.im2_target(parameters)
    untrimmed = abs(model.im2_ratio(0.0, 0.0, parameters))
    # both pairs add at the output, so the least offsets are equal; the step is linear, so the
    # IM2's curvature in the offsets leaves about 1 % here
    assert target[0] == pytest.approx(target[1], rel=1e-3)
    assert abs(model.im2_ratio(*target, parameters)) < 3e-2 * untrimmed


def test_im2_target_refuses_an_offset_beyond_its_limit():
    parameters = square_law_parameters()
    parameters.load_mismatch = 0.5
    target = model.im2_target(parameters)
    with pytest.raises(ValueError):
        model.im2_target(parameters, limit=0.5 * np.max(np.abs(target)))


def test_iip2_pairs_of_opposite_offsets_cancel_at_the_output():
    parameters = square_law_parameters()
    same = model.iip2_dbm(1e-3, 1e-3, parameters)
    assert model.iip2_dbm(1e-3, -1e-3, parameters) > same + 20
    assert model.iip2_dbm(-1e-3, -1e-3, parameters) == pytest.approx(same, abs=0.1)
    assert model.iip2_dbm(2e-3, 0.0, parameters) == pytest.approx(same, abs=0.3)


def test_mixer_fundamental_is_the_switching_gain():
    parameters = square_law_parameters()
    fundamental, _ = model.mixer_terms(0.0, 0.0, parameters)
    # both pairs pass 2/pi of the transconductor current, less what the node capacitance takes
    assert 0.5 * 2 * 2 / np.pi * 1e-3 * 200 < fundamental < 2 * 2 / np.pi * 1e-3 * 200


def test_mixer_parameters_refuse_a_coarse_period():
    parameters = square_law_parameters()
    with pytest.raises(ValueError):
        model.MixerParameters(parameters.gate[::4], parameters.node[::4], parameters.switch, 0.5e-12,
                              [1e-3, 1e-3], [0.5, 0.5], 5e-4, [200, 200])


def test_mixer_parameters_refuse_a_response_of_another_period():
    parameters = square_law_parameters()
    with pytest.raises(ValueError):
        model.MixerParameters(parameters.gate, parameters.node, parameters.switch, 0.5e-12,
                              [1e-3, 1e-3], [0.5, 0.5], 5e-4, [200, 200], np.zeros((2, 256)))


def test_pair_nodes_follow_both_offsets():
    parameters = square_law_parameters()
    phase = np.arange(512) / 512
    own, cross = 0.5 + 0.5 * np.cos(2 * np.pi * phase), 0.05 * np.sin(2 * np.pi * phase)
    parameters.response = np.array([own, cross])
    node_a, node_b = model.pair_nodes(parameters, 2e-3, 0.0)
    assert np.allclose(node_a, parameters.node + 2e-3 * own)
    assert np.allclose(node_b, parameters.node + 2e-3 * cross)
    # g3 runs half a period behind g1, so its offset acts half a period later
    node_a, node_b = model.pair_nodes(parameters, 0.0, 2e-3)
    assert np.allclose(node_b, parameters.node + 2e-3 * np.roll(own, 256))
    assert np.allclose(node_a, parameters.node - 2e-3 * cross)


def test_a_node_that_follows_the_on_switch_leaves_less_switch_im2():
    held = square_law_parameters()
    follows = square_law_parameters()
    minus = np.roll(follows.gate, 256)
    # with the tail current fixed, node A follows the gate of whichever switch carries it
    follows.response = np.array([0.5 + 0.5 * np.tanh((minus - follows.gate) / 0.05), np.zeros(512)])
    before = model.mechanism_iip2_dbm(1e-3, 0.0, held)
    after = model.mechanism_iip2_dbm(1e-3, 0.0, follows)
    assert after["direct"] > before["direct"] + 5
    assert after["capacitance"] > before["capacitance"] + 5


def test_g2_slope_moves_the_tail_alone():
    parameters = square_law_parameters()
    first = model.mechanism_iip2_dbm(1e-3, 1e-3, parameters)
    parameters.g2_slope = 5e-3
    second = model.mechanism_iip2_dbm(1e-3, 1e-3, parameters)
    assert abs(second["tail"] - first["tail"]) > 0.1
    assert second["direct"] == pytest.approx(first["direct"], abs=1e-6)
    assert second["capacitance"] == pytest.approx(first["capacitance"], abs=1e-6)


# two-tone run on transistors

from laiquad import draws, iip2_run, model_bench  # noqa: E402

TYPICAL_HEADER = """* tt
.lib /pdk/cornerMOSlv.lib mos_tt
.lib /pdk/cornerMOShv.lib mos_tt
.lib /pdk/cornerRES.lib res_typ
.lib /pdk/cornerCAP.lib cap_typ
.lib /pdk/cornerHBT.lib hbt_typ
.lib /pdk/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def test_mismatch_header_of_one_sample():
    header = draws.mismatch_header(TYPICAL_HEADER, 7)
    assert ".lib /pdk/cornerMOSlv.lib mos_tt_mismatch" in header
    assert ".lib /pdk/cornerRES.lib res_typ_mismatch" in header
    assert ".lib /pdk/cornerDIO.lib dio_tt\n" in header
    assert ".option seed=7 method=gear reltol=1e-4" in header


def test_mismatch_header_of_a_slow_corner():
    header = draws.mismatch_header(TYPICAL_HEADER.replace("_tt", "_ss").replace("_typ", "_wcs"), 3)
    assert ".lib /pdk/cornerMOSlv.lib mos_ss_mismatch" in header
    assert ".lib /pdk/cornerCAP.lib cap_wcs_mismatch" in header
    assert ".lib /pdk/cornerDIO.lib dio_ss\n" in header


@pytest.mark.parametrize("header", [TYPICAL_HEADER.replace("seed=1 ", ""), TYPICAL_HEADER.replace("_tt", "_nokit").replace("_typ", "_nokit")])
def test_mismatch_header_refuses_no_seed_or_unknown_sections(header):
    with pytest.raises(draws.measure.MeasureError):
        draws.mismatch_header(header, 7)


def test_load_prelude_sets_every_drawn_term():
    draw = {label: 1.5 + index for index, label in enumerate(draws.load_terms())}
    lines = draws.load_prelude(draw)
    assert sum(line.endswith("[sw_mman] = 1") for line in lines) == len(draws.LOAD_RESISTORS)
    assert len(lines) == len(draws.LOAD_RESISTORS) + len(draw)
    assert f"alter @n.xload.xgma.nsg13_lv_nmos[delvto] = {draw['xgma_delvto']}" in lines


def test_lo_average_removes_the_lo():
    times = np.arange(0, 20e-9, 10e-12)
    values = 0.2 + 0.5 * np.sin(2 * np.pi * 1e9 * times) + 0.1 * np.sin(2 * np.pi * 3e9 * times)
    _, average = iip2_run.lo_average(times, values, 1e-9)
    assert np.allclose(average, 0.2, atol=1e-6)


def test_lo_average_refuses_an_uneven_grid():
    times = np.sort(np.random.default_rng(1).uniform(0, 20e-9, 2000))
    with pytest.raises(iip2_run.measure.MeasureError):
        iip2_run.lo_average(times, np.zeros_like(times), 1e-9)


@pytest.mark.parametrize("amplitude", [1e-6, 2e-6])
def test_tone_over_one_period_of_the_im2(amplitude):
    times = np.arange(0, 4e-6, 1e-9)
    values = 1e-3 + amplitude * np.cos(2 * np.pi * 300e3 * times + 0.3) + 5e-3 * np.cos(2 * np.pi * 600e3 * times)
    assert iip2_run.tone(times, values, 300e3, 1 / 300e3) == pytest.approx(amplitude, rel=1e-3)


def test_tone_refuses_a_short_record():
    times = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(iip2_run.measure.MeasureError):
        iip2_run.tone(times, np.zeros_like(times), 300e3, 1 / 300e3)


def test_iip2_from_the_spectrum():
    assert iip2_run.available_dbm(0.2) == pytest.approx(-10.0)
    assert iip2_run.iip2_from_spectrum(10e-3, 1e-6, 0.2) == pytest.approx(70.0)
    with pytest.raises(iip2_run.measure.MeasureError):
        iip2_run.iip2_from_spectrum(10e-3, 0.0, 0.2)


# block-run readers

EXTRACTED = """* merged
.subckt laiquad_trim_array vdd vss vb1 vb2 vb3 vb4 c
X0 vb1 vb1 vdd vdd sg13_lv_pmos w=37.5u l=5.5u ng=250
X9 vb1 vb1 vb1 vdd sg13_lv_pmos w=0.15u l=5.5u ng=1
""" + "".join(f"X{1 + bit} vb1 xg1_t{bit} vdd vdd sg13_lv_pmos w={0.15 * 2**bit:g}u l=5.5u ng={2**bit}\n" for bit in range(7)) + """X20 vb1 c xg1_t0 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
.ends laiquad_trim_array
"""


def test_generator_devices_of_an_extracted_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = EXTRACTED
    for gate in (2, 3, 4):
        text += EXTRACTED.replace("laiquad_trim_array", f"unused{gate}")
    netlist.write_text(text.replace("vb1 vb1 vdd vdd", "vb1 vb1 vdd vdd", 1))
    lines = EXTRACTED.splitlines()
    body = [line for line in lines if line.startswith("X")]
    whole = [lines[0], lines[1]] + [line.replace("vb1", f"vb{gate}").replace("xg1", f"xg{gate}").replace("X", f"X{gate}")
                                    for gate in range(1, 5) for line in body] + [".ends laiquad_trim_array"]
    netlist.write_text("\n".join(whole) + "\n")
    devices = model_bench.generator_devices({"netlist": netlist}, code=54)
    assert len(devices) == 4 * 5
    assert devices[0]["path"] == "xdut.xtrim.x10" and devices[0]["w"] == pytest.approx(37.5e-6)
    assert sorted(device["bit"] for device in devices[1:5]) == [1, 2, 4, 5]


def test_generator_devices_of_the_schematic_array():
    devices = model_bench.generator_devices({"netlist": model_bench.ROOT / "spice/laiquad_trim_array.spice"}, code=0)
    assert [device["path"] for device in devices] == [f"xdut.xtrim.xg{gate}.xd" for gate in range(1, 5)]


def test_mismatch_steps_move_one_sigma():
    device = {"path": "xload.xm1", "kind": "sg13_lv_pmos", "w": 88e-6, "l": 0.13e-6}
    steps = model_bench.mismatch_steps([device], ["xdut.xbias.xlh1"])
    by_name = {step["name"]: step for step in steps}
    sigma = 0.0022 / np.sqrt(88 * 0.13)
    assert by_name["xload.xm1:delvto"]["apply"] == [f"alter @n.xload.xm1.nsg13_lv_pmos[delvto] = {sigma:.9g}"]
    assert by_name["xload.xm1:dl"]["apply"] == ["alter @n.xload.xm1.nsg13_lv_pmos[l] = 1.32e-07"]
    assert "alter @n.xdut.xbias.xlh1.nr1[nsmm_rsh] = 1" in by_name["xdut.xbias.xlh1:rsh"]["apply"]
    assert "alter @n.xdut.xbias.xlh1.nr1[nsmm_w] = 0" in by_name["xdut.xbias.xlh1:rsh"]["apply"]




def test_read_complex_of_ngspice_prints(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("v(xload.a) = 1.5e-01,-2.0e-02\ni(v.xload.vta) = 7.7e-04\n")
    values = model_bench.read_complex(path)
    assert values["v(xload.a)"] == pytest.approx(0.15 - 0.02j)
    assert values["i(v.xload.vta)"] == pytest.approx(7.7e-4)
    path.write_text("v(xload.a) = nan,0\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_complex(path)


def test_size_of_reads_units():
    assert model_bench.size_of("xm1 d g s b sg13_lv_pmos w=88u l=0.13u ng=16", "l") == pytest.approx(0.13e-6)
    with pytest.raises(model_bench.ModelError):
        model_bench.size_of("xm1 d g s b sg13_lv_pmos l=0.13u", "w")


def test_mechanisms_follow_their_own_parameters():
    parameters = square_law_parameters()
    first = model.mechanism_iip2_dbm(1e-3, 1e-3, parameters)
    parameters.g2 *= 2
    second = model.mechanism_iip2_dbm(1e-3, 1e-3, parameters)
    assert first["tail"] - second["tail"] == pytest.approx(6.02, abs=0.01)
    assert second["direct"] == pytest.approx(first["direct"], abs=1e-6)
    assert second["capacitance"] == pytest.approx(first["capacitance"], abs=1e-6)


def test_periodic_source_repeats_its_samples():
    phase = np.arange(512) / 512
    samples = 0.3 + 0.3 * np.cos(2 * np.pi * phase - 0.4) + 0.05 * np.sin(6 * np.pi * phase)
    line = model_bench.periodic_source("bg1", "g1", samples)
    name, node, ground, expression = line.split(" ", 3)
    assert (name, node, ground) == ("bg1", "g1", "0") and expression.startswith("v = ")
    time = np.concatenate([phase, phase + 3]) * 1e-9
    constant, *terms = expression[4:].split(" + ")
    values = np.full_like(time, float(constant))
    for term in terms:
        amplitude, omega, shift = re.fullmatch(r"(\S+)\*cos\((\S+)\*time([+-]\S+)\)", term).groups()
        values += float(amplitude) * np.cos(float(omega) * time + float(shift))
    assert np.allclose(values, np.concatenate([samples, samples]), atol=1e-9)


# drive stage and mismatch batches

def running_inputs(amplitude=0.3, period=1e-9, stop=6e-9, step=5e-12):
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * time / period
    return {"time": time, "v(xdut.xdrive.inp)": 0.5 + amplitude / 2 * np.sin(phase),
            "v(xdut.xdrive.inn)": 0.5 - amplitude / 2 * np.sin(phase),
            "v(xdut.xdrive.drvp)": 0.8 + 0.35 * np.tanh(4 * np.sin(phase)),
            "v(xdut.xdrive.drvn)": 0.8 - 0.35 * np.tanh(4 * np.sin(phase))}


@pytest.mark.parametrize("amplitude", [0.3, 0.6])
def test_crossing_slope_of_a_sine(amplitude):
    # a differential sine of peak a crosses zero at 2 pi f a
    record = running_inputs(amplitude)
    assert model_bench.crossing_slope(record) == pytest.approx(2 * np.pi * 1e9 * amplitude, rel=2e-3)


def test_crossing_slope_refuses_an_input_that_never_crosses():
    record = running_inputs()
    record["v(xdut.xdrive.inn)"] = record["v(xdut.xdrive.inn)"] - 1.0
    with pytest.raises(model_bench.ModelError):
        model_bench.crossing_slope(record)


def test_crossing_slope_refuses_a_short_record():
    record = {name: values[:100] for name, values in running_inputs().items()}
    with pytest.raises(model_bench.ModelError):
        model_bench.crossing_slope(record)


def test_drive_swing_is_peak_to_peak():
    assert model_bench.drive_swing(running_inputs()) == pytest.approx(0.7 * np.tanh(4), rel=1e-4)


@pytest.mark.parametrize("gate, expected", [(1, [1e-3, 0]), (2, [-1e-3, 0]), (3, [0, 1e-3]), (4, [0, -1e-3])])
def test_gate_shift_signs(gate, expected):
    assert np.allclose(model_bench.gate_shift(gate, 1e-3), expected)


def test_generator_batches_take_one_step_of_each_gate():
    steps = [{"name": f"s{gate}_{index}", "gate": gate} for gate in (1, 2, 3, 4) for index in range(3)]
    steps += [{"name": "g4_extra", "gate": 4}, {"name": "switch", "gate": None}]
    batches = model_bench.generator_batches(steps)
    assert len(batches) == 4
    assert all(sorted(step["gate"] for step in batch) == [1, 2, 3, 4] for batch in batches[:3])
    assert [step["name"] for step in batches[3]] == ["g4_extra"]
    assert sum(len(batch) for batch in batches) == 13


def test_mismatch_steps_carry_the_generator_gate():
    device = {"path": "xdut.xbias.xk3", "kind": "sg13_lv_nmos", "w": 128e-6, "l": 4e-6, "gate": 3}
    steps = model_bench.mismatch_steps([device], ["xdut.xbias.xls2"])
    assert {step["gate"] for step in steps if step["path"] == "xdut.xbias.xk3"} == {3}
    assert {step["gate"] for step in steps if step["path"] == "xdut.xbias.xls2"} == {2}


# runs from a held state

def ngspice_output(output):
    def fake(*args, **kwargs):
        return model_bench.subprocess.CompletedProcess(args, 0, output, "")
    return fake


def test_a_held_run_that_lost_its_initial_state_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench.subprocess, "run", ngspice_output("Note: Transient op started\n"))
    with pytest.raises(model_bench.ModelError, match="initial state"):
        model_bench.simulate({"folder": tmp_path}, "supply_step", "* deck\n", held=True)
    model_bench.simulate({"folder": tmp_path}, "sweep", "* deck\n")


def test_a_held_start_gets_the_stepping_limits_of_the_trim():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    held = model_bench.driver_deck(env, [54] * 4, ["op"], start="bench/lo_state.spice")
    plain = model_bench.driver_deck(env, [54] * 4, ["op"])
    assert "lo_state.spice" in held and "lo_state.spice" not in plain and "itl2" not in plain
    state = (model_bench.ROOT / "bench/lo_state.spice").read_text().splitlines()
    assert ".option itl1=400 itl2=400" in state


def test_the_buffer_gates_are_part_of_the_held_state():
    assert {"xdut.xbuf.gp", "xdut.xbuf.gn"} <= set(model_bench.STATE.values())
