"""Model of errors and noise: generator law, joint code search, mismatch, supply coupling, LO noise and IIP2."""

import copy
import math

import numpy as np

BITS = 7
CODES = np.arange(2**BITS)
UNTRIMMED = 54
BOLTZMANN_OVER_Q = 8.617333e-5
SLOPE_FACTOR = 1.25
BINARY = 2.0 ** np.arange(BITS)


def bits_of(codes):
    codes = np.asarray(codes, dtype=int)
    return (codes[..., None] >> np.arange(BITS)) & 1


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


class Generator:
    """Diode-connected PMOS whose width grows with the code, in EKV form.

    VSG = VT + 2 n UT ln(exp(sqrt(q / (1 + sum_b r_b bit_b))) - 1)

    q is the diode current over the specific current of the code-0 device, r_b the
    relative strength that bit b adds, n is held at a typical slope factor. As designed,
    bit b is 2^b units of the diode's own finger, so r_b = 2^b x with x one unit over the
    diode (1/250); fit(designed=True) holds that law, and fit() measures every r_b, as a
    calibration must on a mismatched part.
    """

    def __init__(self, threshold, q, weights, temp_c):
        self.threshold = threshold
        self.q = q
        self.weights = np.asarray(weights, dtype=float)
        self.ut = thermal_voltage(temp_c)

    def vsg(self, codes):
        strength = 1 + bits_of(codes) @ self.weights
        return vsg_law(self.threshold, self.q, strength, self.ut)

    @property
    def unit(self):
        """Strength of one unit over the diode, from bit 0 to bit 6 weighted by size."""
        return float(np.sum(self.weights) / np.sum(BINARY))

    @classmethod
    def fit(cls, codes, vsg, temp_c, designed=False, iterations=60):
        """Least-squares fit to measured VSG at code 0, each single bit and a few mixed codes."""
        codes = np.asarray(codes, dtype=int)
        vsg = np.asarray(vsg, dtype=float)
        if codes.shape != vsg.shape or len(codes) < BITS + 3:
            raise ValueError("generator fit needs code 0, every single bit and at least two mixed codes")
        if not np.all(np.isfinite(vsg)):
            raise ValueError("generator fit got a non-finite VSG")
        for needed in [0] + [1 << bit for bit in range(BITS)]:
            if needed not in codes:
                raise ValueError(f"generator fit needs code {needed}")
        ut = thermal_voltage(temp_c)
        base = vsg[codes == 0][0]

        # start from the square law with VT 0.2 V under the code-0 VSG
        overdrive = 0.2
        threshold = base - overdrive
        root_q = np.log(np.exp(overdrive / (2 * SLOPE_FACTOR * ut)) + 1)
        weights = np.array([2 * (base - vsg[codes == 1 << bit][0]) / overdrive for bit in range(BITS)])
        if designed:
            weights = np.array([np.sum(weights) / np.sum(BINARY)])
        params = np.concatenate([[threshold, np.log(root_q**2)], weights])

        def bit_weights(p):
            return p[2] * BINARY if designed else p[2:]

        def residual(p):
            strength = 1 + bits_of(codes) @ bit_weights(p)
            return vsg_law(p[0], np.exp(p[1]), strength, ut) - vsg

        damping = 1e-3
        error = residual(params)
        for _ in range(iterations):
            jacobian = np.empty((len(vsg), len(params)))
            for index in range(len(params)):
                step = 1e-7 * max(1.0, abs(params[index]))
                shifted = params.copy()
                shifted[index] += step
                jacobian[:, index] = (residual(shifted) - error) / step
            normal = jacobian.T @ jacobian
            gradient = jacobian.T @ error
            trial = params - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            trial_error = residual(trial)
            if np.sum(trial_error**2) < np.sum(error**2):
                params, error = trial, trial_error
                damping = max(damping / 3, 1e-9)
            else:
                damping *= 4
        return cls(params[0], np.exp(params[1]), bit_weights(params), temp_c)


def vsg_law(threshold, q, strength, ut):
    x = np.sqrt(q / strength)
    # ln(exp(x) - 1) written to stay finite for large x
    return threshold + 2 * SLOPE_FACTOR * ut * (x + np.log(-np.expm1(-x)))


class PairBalance:
    """Linear model of both pairs' differential drain currents around the untrimmed point.

    [ia, ib] = matrix @ [da, db] + offset, with da = vg1 - vg2 and db = vg3 - vg4.
    The pairs share their loads, so the off-diagonal terms are the cross-sensitivity.
    """

    def __init__(self, matrix, offset):
        self.matrix = np.asarray(matrix, dtype=float)
        self.offset = np.asarray(offset, dtype=float)

    @classmethod
    def fit(cls, da, db, ia, ib):
        da, db, ia, ib = (np.asarray(v, dtype=float) for v in (da, db, ia, ib))
        design = np.column_stack([da, db, np.ones_like(da)])
        if len(da) < 4 or np.linalg.matrix_rank(design) < 3:
            raise ValueError("pair balance needs both pairs' gates moved on their own")
        rows = [np.linalg.lstsq(design, current, rcond=None)[0] for current in (ia, ib)]
        matrix = np.array([row[:2] for row in rows])
        if abs(np.linalg.det(matrix)) < 1e-12 * np.max(np.abs(matrix)) ** 2:
            raise ValueError("pair balance matrix is singular")
        return cls(matrix, [row[2] for row in rows])

    def balance(self):
        """Differential gate biases (da, db) at which both pairs' currents are zero."""
        return np.linalg.solve(self.matrix, -self.offset)

    def residual(self, ia, ib):
        """Offsets (va, vb) that explain measured currents, as gate voltages."""
        return np.linalg.solve(self.matrix, np.array([ia, ib], dtype=float))


def search_codes(gates, target, balance_matrix, untrimmed=UNTRIMMED, shortlist=48, common_weight=1e-6):
    """Four codes whose predicted pair biases best meet both targets together.

    gates holds each generator's predicted gate bias over all codes (4 x 128, volts),
    target the wanted (da, db). The cost is the squared current error both pairs would
    carry through balance_matrix, plus a small pull of each pair's common mode to its
    untrimmed value, which only breaks ties.
    """
    gates = np.asarray(gates, dtype=float)
    if gates.shape != (4, len(CODES)):
        raise ValueError("search needs four generators over all codes")
    matrix = np.asarray(balance_matrix, dtype=float)
    scale = np.max(np.abs(matrix))

    candidates = []
    for pair in range(2):
        first, second = gates[2 * pair], gates[2 * pair + 1]
        difference = first[:, None] - second[None, :]
        common = (first[:, None] + second[None, :]) / 2
        common_error = common - (first[untrimmed] + second[untrimmed]) / 2
        rank = np.abs(difference - target[pair]).ravel()
        best = np.argsort(rank, kind="stable")[:shortlist]
        candidates.append((np.unravel_index(best, difference.shape), difference.ravel()[best], common_error.ravel()[best]))

    (codes_a, diff_a, common_a), (codes_b, diff_b, common_b) = candidates
    error_a = diff_a[:, None] - target[0]
    error_b = diff_b[None, :] - target[1]
    current_a = matrix[0, 0] * error_a + matrix[0, 1] * error_b
    current_b = matrix[1, 0] * error_a + matrix[1, 1] * error_b
    cost = (current_a**2 + current_b**2) / scale**2
    cost = cost + common_weight * (common_a[:, None] ** 2 + common_b[None, :] ** 2)
    index_a, index_b = np.unravel_index(np.argmin(cost), cost.shape)
    return [int(codes_a[0][index_a]), int(codes_a[1][index_a]), int(codes_b[0][index_b]), int(codes_b[1][index_b])]


def search_codes_near(gates, target, balance_matrix, untrimmed=UNTRIMMED, common_window=2e-3, shortlist=48):
    """Four codes as search_codes finds them, with each pair's common mode held near its untrimmed value.

    A pair's offset in operation depends on its gates' common mode as well, and its sensitivity was
    measured at the untrimmed codes. Only code pairs whose predicted common mode lies within
    common_window (volts) of the untrimmed one are candidates.
    """
    gates = np.asarray(gates, dtype=float)
    if gates.shape != (4, len(CODES)):
        raise ValueError("search needs four generators over all codes")
    matrix = np.asarray(balance_matrix, dtype=float)
    if matrix.shape != (2, 2) or not np.all(np.isfinite(matrix)):
        raise ValueError("search needs a finite 2 x 2 sensitivity")
    target = np.asarray(target, dtype=float)
    if target.shape != (2,) or not np.all(np.isfinite(target)):
        raise ValueError("search needs a finite target for both pairs")
    scale = np.max(np.abs(matrix))

    candidates = []
    for pair in range(2):
        first, second = gates[2 * pair], gates[2 * pair + 1]
        difference = first[:, None] - second[None, :]
        common_error = (first[:, None] + second[None, :]) / 2 - (first[untrimmed] + second[untrimmed]) / 2
        rank = np.where(np.abs(common_error) <= common_window, np.abs(difference - target[pair]), np.inf).ravel()
        best = np.argsort(rank, kind="stable")[:shortlist]
        best = best[np.isfinite(rank[best])]
        if len(best) == 0:
            raise ValueError(f"no codes of pair {'ab'[pair]} keep the common mode within the window")
        candidates.append((np.unravel_index(best, difference.shape), difference.ravel()[best], common_error.ravel()[best]))

    (codes_a, diff_a, common_a), (codes_b, diff_b, common_b) = candidates
    error_a = diff_a[:, None] - target[0]
    error_b = diff_b[None, :] - target[1]
    current_a = matrix[0, 0] * error_a + matrix[0, 1] * error_b
    current_b = matrix[1, 0] * error_a + matrix[1, 1] * error_b
    cost = (current_a**2 + current_b**2) / scale**2 + 1e-6 * (common_a[:, None] ** 2 + common_b[None, :] ** 2)
    index_a, index_b = np.unravel_index(np.argmin(cost), cost.shape)
    return [int(codes_a[0][index_a]), int(codes_a[1][index_a]), int(codes_b[0][index_b]), int(codes_b[1][index_b])]

# mismatch

KIT_MISMATCH = {
    "sg13_lv_pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9},
    "sg13_lv_nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
}
AREA_TERMS = ("delvto", "factuo")


def device_sigma(kind, term, width, length):
    """One standard deviation of a kit mismatch term of one MOS of total width and length (m).

    delvto (V) and factuo (relative) shrink with the root of the gate area in um2, dw and dl (m)
    are drawn as they are for every device, as the kit's mismatch subcircuits do.
    """
    try:
        coefficient = KIT_MISMATCH[kind][term]
    except KeyError:
        raise ValueError(f"no kit mismatch term {term} for {kind}") from None
    if not (width > 0 and length > 0):
        raise ValueError("device size must be positive")
    if term in AREA_TERMS:
        return coefficient / math.sqrt(width * length * 1e12)
    return coefficient


def offset_shift(currents, reference, balance_matrix):
    """Change of both pairs' offsets (va, vb) that a change of their drain-current differences stands for."""
    change = np.asarray(currents, dtype=float) - np.asarray(reference, dtype=float)
    return np.linalg.solve(np.asarray(balance_matrix, dtype=float), change)


def offset_sigma(shifts):
    """Each pair's offset sigma from independent one-sigma shifts, one row a device and term."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 2 or shifts.shape[1] != 2 or not np.all(np.isfinite(shifts)):
        raise ValueError("offset shifts must be finite rows of (va, vb)")
    return np.sqrt(np.sum(shifts**2, axis=0))


# supply coupling

def step_transfer(times, response, step_time, frequencies, settled=5):
    """Transfer of a linear path at each frequency from its response to a unit step at step_time.

    H(f) = s_end + j w integral from 0 of (s(tau) - s_end) exp(-j w tau) dtau, with s_end the mean
    of the last samples, so the record must have settled by its end.
    """
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    if times.shape != response.shape or times.ndim != 1 or not np.all(np.isfinite(response)):
        raise ValueError("step response needs finite samples at their times")
    after = times > step_time
    if np.count_nonzero(after) < 2 * settled:
        raise ValueError("step response holds too few samples after the step")
    tau = np.concatenate([[0.0], times[after] - step_time])
    value = np.concatenate([[0.0], response[after]])
    final = np.mean(value[-settled:])
    transfer = []
    for frequency in np.atleast_1d(frequencies):
        omega = 2 * math.pi * frequency
        transfer.append(final + 1j * omega * np.trapezoid((value - final) * np.exp(-1j * omega * tau), tau))
    return np.array(transfer)


def slow_split(times, response, slow, start, misfit=2e-3):
    """Weights of slow nodes' own step responses in a step response, fitted after start.

    After start the response must be a constant plus the weighted slow responses, within misfit
    (rms over the response's last value). What is left once they are taken out has settled, so a
    short record serves step_transfer, and each slow node's transfer is added back with its weight.
    """
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    slow = np.atleast_2d(np.asarray(slow, dtype=float))
    if times.ndim != 1 or response.shape != times.shape or slow.shape[1:] != times.shape:
        raise ValueError("step responses need one sample a time")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(slow))):
        raise ValueError("step responses must be finite")
    keep = times >= start
    if np.count_nonzero(keep) < len(slow) + 5:
        raise ValueError("step response holds too few samples after its fast part")
    design = np.column_stack([np.ones(np.count_nonzero(keep)), *slow[:, keep]])
    coefficients = np.linalg.lstsq(design, response[keep], rcond=None)[0]
    error = float(np.sqrt(np.mean((design @ coefficients - response[keep]) ** 2)))
    relative = error / max(abs(response[-1]), 1e-12)
    if relative > misfit:
        raise ValueError(f"step response is no constant plus its slow nodes (misfit {relative:.2%})")
    return coefficients[1:], relative


def passive_transfer(gates, drives):
    """Transfer from the two drive nodes to the four gates, from a current injected at each drive node.

    gates holds the gates' responses (4 x 2) and drives the drive nodes' responses (2 x 2) to the
    injections at drvp and drvn, so gates = transfer @ drives for any drive.
    """
    return np.asarray(gates, dtype=complex) @ np.linalg.inv(np.asarray(drives, dtype=complex))


def running_supply_transfer(gates_at_rest, drives_at_rest, transfer, drive_means):
    """Gates' response to VDD with the LO running, per volt.

    The response at rest less what the resting drive nodes pass through the passive path leaves
    the generators' and feeds' own path, and the running drive adds its LO-period means through it.
    """
    transfer = np.asarray(transfer, dtype=complex)
    own = np.asarray(gates_at_rest, dtype=complex) - transfer @ np.asarray(drives_at_rest, dtype=complex)
    return own + transfer @ np.asarray(drive_means, dtype=complex)


def pair_shift_mv(gate_transfer, first, second, ripple=10e-3):
    """Amplitude of a pair's differential gate bias for a VDD ripple of the given amplitude, in mV."""
    gate_transfer = np.asarray(gate_transfer, dtype=complex)
    return np.abs(gate_transfer[..., first] - gate_transfer[..., second]) * ripple * 1e3


# lo noise

def drive_noise_density(input_noise, input_slope, period, swing, transfer):
    """Estimated gate noise density from the drive stage's noise referred to its differential LO input.

    A slow input noise v moves both crossings of the LO by v/S the opposite way, so each drive's
    pulse widens by 2v/S and its LO-period mean moves by swing 2v/(S T), drvp's one way and drvn's the
    other, which the passive path carries to the gate. ngspice has no periodic noise analysis, so this
    is an estimate.
    """
    return np.abs(transfer) * swing * 2 * np.asarray(input_noise, dtype=float) / (input_slope * period)


def band_rms(frequencies, density, low, high):
    """Rms over a band of a density on a sweep that reaches within 1 % of both band edges (trapezoid rule)."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.ndim != 1 or not np.all(np.isfinite(density)):
        raise ValueError("density needs a finite value at every frequency")
    if frequencies.min() > low * 1.01 or frequencies.max() < high * 0.99:
        raise ValueError("density does not cover the band")
    start, stop = max(low, frequencies.min()), min(high, frequencies.max())
    inside = (frequencies > start) & (frequencies < stop)
    edges = np.interp(np.log([start, stop]), np.log(frequencies), density)
    grid = np.concatenate([[start], frequencies[inside], [stop]])
    values = np.concatenate([[edges[0]], density[inside], [edges[1]]])
    return float(math.sqrt(np.trapezoid(values**2, grid)))


# iip2

LO_FREQUENCY = 1e9
TONES = (1.01e9, 1.0103e9)
SOURCE_RESISTANCE = 50.0
HARMONICS = 60


class SwitchTable:
    """Drain current of one switch over its source and gate voltages, from a dc sweep.

    current[i, j] is the current at gate[i] and source[j]. The source-driven conductance and
    the second-order coefficient, dI/dvs and (1/2) d2I/dvs2, are what node A sees of the switch.
    """

    def __init__(self, gate, source, current):
        self.gate = np.asarray(gate, dtype=float)
        self.source = np.asarray(source, dtype=float)
        current = np.asarray(current, dtype=float)
        if current.shape != (len(self.gate), len(self.source)) or len(self.source) < 5 or len(self.gate) < 2:
            raise ValueError("switch table needs a current for every gate and source voltage")
        if not (np.all(np.diff(self.gate) > 0) and np.all(np.diff(self.source) > 0)):
            raise ValueError("switch table voltages must rise")
        if not np.all(np.isfinite(current)):
            raise ValueError("switch table holds a current that is not finite")
        self.current = current
        self.conductance = np.gradient(current, self.source, axis=1)
        self.curvature = np.gradient(self.conductance, self.source, axis=1) / 2

    def at(self, table, source, gate):
        source = np.asarray(source, dtype=float)
        gate = np.asarray(gate, dtype=float)
        if source.min() < self.source[0] or source.max() > self.source[-1] or gate.min() < self.gate[0] or gate.max() > self.gate[-1]:
            raise ValueError("switch voltages leave the table")
        i = np.clip(np.searchsorted(self.gate, gate) - 1, 0, len(self.gate) - 2)
        j = np.clip(np.searchsorted(self.source, source) - 1, 0, len(self.source) - 2)
        u = (gate - self.gate[i]) / (self.gate[i + 1] - self.gate[i])
        v = (source - self.source[j]) / (self.source[j + 1] - self.source[j])
        return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


class MixerParameters:
    """What the iip2 model takes from block runs at one corner.

    gate and node hold one LO period of a balanced switch gate in the LO+ phase and of a
    pair's common source, sampled evenly from t = 0. transconductance holds the transconductor's
    drain current per volt of differential source amplitude at each tone, gate_transfer its gate
    voltage per volt of that amplitude, g2 the (1/2) d2I/dV2 of its dc curve, load the IF load impedance at
    the IM2 and at the first IF tone. capacitance is node A's with the drains held at ac ground, as the
    model holds them.

    response holds, over the same period, the change of node A and of node B per volt of offset on g1.
    Without it the nodes stay put when a gate moves, which overstates the IM2 an offset leaves several
    times over. gm_slope (1/V) and g2_slope (A/V3) are how the transconductor's gm, relative, and g2
    change with its drain voltage, which is node A. load_mismatch (ohm) is the IF loads' difference at
    the IM2, out+ less out-, which one sample's draw sets and nominal devices leave at zero.
    """

    def __init__(self, gate, node, switch, capacitance, transconductance, gate_transfer, g2, load,
                 response=None, gm_slope=0.0, g2_slope=0.0, load_mismatch=0.0):
        self.gate = np.asarray(gate, dtype=float)
        self.node = np.asarray(node, dtype=float)
        if self.gate.shape != self.node.shape or self.gate.ndim != 1 or len(self.gate) < 4 * HARMONICS + 1:
            raise ValueError("gate and node need one period of at least 4 samples a harmonic")
        if not (capacitance > 0):
            raise ValueError("node capacitance must be positive")
        self.switch = switch
        self.capacitance = capacitance
        self.transconductance = np.asarray(transconductance, dtype=complex)
        self.gate_transfer = np.asarray(gate_transfer, dtype=complex)
        self.g2 = g2
        self.load = np.asarray(load, dtype=complex)
        if self.transconductance.shape != (2,) or self.gate_transfer.shape != (2,) or self.load.shape != (2,):
            raise ValueError("transconductor and load figures come one a tone")
        if response is None:
            response = np.zeros((2, len(self.gate)))
        self.response = np.asarray(response, dtype=float)
        if self.response.shape != (2, len(self.gate)) or not np.all(np.isfinite(self.response)):
            raise ValueError("node response needs both nodes over the gate's period")
        self.gm_slope = gm_slope
        self.g2_slope = g2_slope
        self.load_mismatch = load_mismatch


def harmonics_of(samples, count=HARMONICS):
    """Fourier coefficients c_n, n = -count..count, of one period sampled evenly."""
    coefficients = np.fft.fft(np.asarray(samples)) / len(samples)
    return coefficients[np.arange(-count, count + 1)]


def samples_of(coefficients, length):
    """One period, sampled evenly, of the harmonics c_n, n = -N..N."""
    count = (len(coefficients) - 1) // 2
    spectrum = np.zeros(length, dtype=complex)
    spectrum[np.arange(-count, count + 1)] = coefficients
    return np.fft.ifft(spectrum) * length


def node_envelope(conductance, capacitance, omega, source, count=HARMONICS):
    """Periodic envelope of node A's small-signal voltage for a current Re(I(t) exp(j omega t)).

    C dv/dt + G(t) v = i holds harmonic by harmonic: j (omega + n w0) C V_n + sum_m G_(n-m) V_m = I_n,
    with G(t) the switches' conductance over one LO period and I(t) the source's envelope.
    """
    lo = 2 * math.pi * LO_FREQUENCY
    g = harmonics_of(conductance, 2 * count)
    index = np.arange(-count, count + 1)
    matrix = g[(index[:, None] - index[None, :]) + 2 * count]
    matrix = matrix + np.diag(1j * (omega + index * lo) * capacitance)
    source = np.asarray(source, dtype=complex)
    rhs = harmonics_of(source, count) if source.ndim else np.where(index == 0, source, 0)
    return samples_of(np.linalg.solve(matrix, rhs), len(conductance))


def if_fundamental(difference, envelope):
    """IF current at omega - w0 from a pair's conductance difference and node envelope (n = -1 term)."""
    phase = np.exp(2j * math.pi * np.arange(len(envelope)) / len(envelope))
    return np.mean(difference * envelope * phase)


def transconductor_im2(parameters, swing=0.0):
    """The transconductor's drain current at the IM2 per volt squared of source amplitude, its g2
    following node A's swing from the balanced mean."""
    drive = parameters.gate_transfer
    return -(parameters.g2 + parameters.g2_slope * swing) * drive[0] * np.conj(drive[1])


def pair_terms(gate_first, gate_second, node, parameters, sign):
    """A pair's IF current at the first tone and its IM2, per volt of source amplitude per tone.

    The tail current of the pair carries -sign times the transconductor's current, whose gm and g2
    follow node A over the period. The IM2 holds the transconductor's low-frequency product leaking
    through the pair (tail), the switches' own second-order currents at node A and in the pair (switch).
    """
    switch = parameters.switch
    conductance = [switch.at(switch.conductance, node, gate) for gate in (gate_first, gate_second)]
    curvature = [switch.at(switch.curvature, node, gate) for gate in (gate_first, gate_second)]
    total = conductance[0] + conductance[1]
    difference = conductance[0] - conductance[1]
    # the swing counts from the balanced node's mean, where g2 was taken
    swing = node - np.mean(parameters.node)
    omegas = [2 * math.pi * tone for tone in TONES]
    envelopes = [node_envelope(total, parameters.capacitance, omega, -sign * current * (1 + parameters.gm_slope * swing))
                 for omega, current in zip(omegas, parameters.transconductance)]
    fundamental = if_fundamental(difference, envelopes[0])

    product = envelopes[0] * np.conj(envelopes[1])
    beat = omegas[0] - omegas[1]
    tail_current = transconductor_im2(parameters, swing)
    tail = np.mean(difference * node_envelope(total, parameters.capacitance, beat, tail_current))
    own = -(curvature[0] + curvature[1]) * product
    switch_im2 = (np.mean(difference * node_envelope(total, parameters.capacitance, beat, own))
                  + np.mean((curvature[0] - curvature[1]) * product))
    return fundamental, {"tail": tail, "switch": switch_im2}


def balanced_gates(parameters, offset_a, offset_b):
    """Gates g1..g4 over one period: g1 and g4 follow LO+, g2 and g3 LO-, with each pair's offset on g1 and g3."""
    plus = parameters.gate
    minus = np.roll(plus, len(plus) // 2)
    return plus + offset_a, minus, minus + offset_b, plus


def pair_nodes(parameters, offset_a, offset_b):
    """Nodes A and B over one period with the offsets on g1 and g3.

    An offset on g3, in the LO- phase, moves node B as one on g1 moves node A half a period
    earlier, and node A as one on g1 moves node B.
    """
    own, cross = parameters.response
    half = len(own) // 2
    node_a = parameters.node + offset_a * own + offset_b * np.roll(cross, half)
    node_b = parameters.node + offset_b * np.roll(own, half) + offset_a * cross
    return node_a, node_b


def mixer_terms(offset_a, offset_b, parameters):
    """IF output voltages per volt of source amplitude per tone: the first tone and the IM2 parts.

    The IF output carries i1 - i2 + i3 - i4, so both pairs add with their own signs.
    """
    g1, g2, g3, g4 = balanced_gates(parameters, offset_a, offset_b)
    node_a, node_b = pair_nodes(parameters, offset_a, offset_b)
    fundamental_a, im2_a = pair_terms(g1, g2, node_a, parameters, 1)
    fundamental_b, im2_b = pair_terms(g3, g4, node_b, parameters, -1)
    fundamental = abs((fundamental_a + fundamental_b) * parameters.load[1])
    parts = {name: (im2_a[name] + im2_b[name]) * parameters.load[0] for name in im2_a}
    return fundamental, parts


def intercept_dbm(fundamental, im2):
    """Available power of each tone from its source at which IM2 would equal the fundamental."""
    if not (fundamental > 0 and abs(im2) > 0):
        raise ValueError("iip2 needs a fundamental and an IM2")
    amplitude = fundamental / abs(im2)
    return 10 * math.log10(amplitude**2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def mechanism_iip2_dbm(offset_a, offset_b, parameters):
    """IIP2 each mechanism alone would leave: the tail's low-frequency IM2 leaking through the pairs, the
    switches' own products without the source capacitance (direct), and what that capacitance changes."""
    fundamental, parts = mixer_terms(offset_a, offset_b, parameters)
    bare = copy.copy(parameters)
    bare.capacitance = parameters.capacitance * 1e-6
    _, direct = mixer_terms(offset_a, offset_b, bare)
    return {"tail": intercept_dbm(fundamental, parts["tail"]),
            "direct": intercept_dbm(fundamental, direct["switch"]),
            "capacitance": intercept_dbm(fundamental, parts["switch"] - direct["switch"])}


def iip2_dbm(offset_a, offset_b, parameters):
    """IIP2 (dBm, available power of each tone) with the pairs' offsets in operation (V, signed)."""
    fundamental, parts = mixer_terms(offset_a, offset_b, parameters)
    return intercept_dbm(fundamental, sum(parts.values()))


# iip2 of one sample



def load_im2(parameters):
    """IF IM2 of the IF loads' mismatch, per volt squared of source amplitude.

    Each pair passes its tail's IM2 current whole, half to each side, so out+ less out- carries the
    loads' difference (load_mismatch, ohm, out+ less out-) times one tail's current.
    """
    return transconductor_im2(parameters) * parameters.load_mismatch


def sample_terms(offset_a, offset_b, parameters):
    """mixer_terms of one sample: the offset mechanisms and the IM2 of its IF loads' mismatch."""
    fundamental, parts = mixer_terms(offset_a, offset_b, parameters)
    return fundamental, dict(parts, load=load_im2(parameters))


def sample_iip2_dbm(offset_a, offset_b, parameters):
    """IIP2 (dBm) of one sample with the pairs' offsets in operation (V, signed)."""
    fundamental, parts = sample_terms(offset_a, offset_b, parameters)
    return intercept_dbm(fundamental, sum(parts.values()))


def im2_ratio(offset_a, offset_b, parameters):
    """One sample's IF IM2 over its IF fundamental, per volt of source amplitude."""
    fundamental, parts = sample_terms(offset_a, offset_b, parameters)
    return sum(parts.values()) / fundamental


def im2_target(parameters, step=1e-3, limit=30e-3):
    """The pairs' offsets in operation (V), least in size, at which one sample's predicted IM2 vanishes.

    The IM2 is close to linear in the offsets, r0 + s_a a + s_b b with complex s. Where s_a and s_b
    share one phase only the part of r0 in that phase can be cancelled, and the least-squares
    solution of least size is taken.
    """
    r0 = im2_ratio(0.0, 0.0, parameters)
    slopes = [(im2_ratio(*(step * unit), parameters) - im2_ratio(*(-step * unit), parameters)) / (2 * step)
              for unit in np.eye(2)]
    matrix = np.array([[slope.real for slope in slopes], [slope.imag for slope in slopes]])
    target = np.linalg.lstsq(matrix, -np.array([r0.real, r0.imag]), rcond=1e-2)[0]
    if not np.all(np.isfinite(target)) or np.max(np.abs(target)) > limit:
        raise ValueError(f"the IM2 vanishes only at offsets {target * 1e3} mV, beyond {limit * 1e3:g} mV")
    return target
