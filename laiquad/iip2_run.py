"""Two-tone IIP2 of the mixer load on transistors, with the model's prediction beside each run.

Run by signoff as a command bench from the project root (make iip2). The argument picks the runs:

sample      mismatch sample 1 whole, at the untrimmed codes and at the codes of its trim
controlled  nominal devices at the untrimmed codes (the floor), the same with pair A moved a known
            code step each way (the IM2 per volt of offset), and sample 1's mismatch on the
            transconductor, its folding sources and the IF loads alone (the residue's source)
"""

import concurrent.futures
import copy
import hashlib
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

# signoff runs the benches side by side on one core each, so blas is held to one thread before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from laiquad import draws, measure, model, model_bench, trim

AMPLITUDE = 0.2
SETTLE = 0.5e-6
IM2 = model.TONES[1] - model.TONES[0]
RECORD = 1 / IM2
SAMPLE = 10e-12
ODD_WINDOW = 3.3e-6
OUTPUTS = ["v(xload.outp)", "v(xload.outn)"]
JOBS = int(os.environ.get("IIP2_JOBS", "2"))
# a finished run of the same decks, whose records stand in for new runs (make iip2_controlled IIP2_REUSE=...)
REUSE = os.environ.get("IIP2_REUSE", "")
SAMPLE_SEED = 1
# pair A's code step: about 0.45 mV a code on g1, so 7 codes move pair A about 3 mV
STEP_CODES = 7


def deck(env, codes, sign, prelude=(), terms=None):
    """The driver with the rf variant of its load, both tones of one sign on the transconductor."""
    code_parameters = " ".join(f"code{gate}={code}" for gate, code in enumerate(codes, start=1))
    stop = SETTLE + RECORD
    legs = []
    for leg, polarity in (("p", 1), ("n", -1)):
        level = sign * polarity * AMPLITUDE / 2
        legs += [f"vt1{leg} t1{leg} 0 sin(0 {level:.6g} {model.TONES[0]:.8g})",
                 f"vt2{leg} t2{leg} t1{leg} sin(0 {level:.6g} {model.TONES[1]:.8g})",
                 f"rs{leg} t2{leg} rf_{leg} {model.SOURCE_RESISTANCE / 2:g}"]
    return "\n".join([
        "laiquad two-tone iip2",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {model_bench.ROOT / 'spice/laiquad.spice'}",
        f".include {model_bench.ROOT / 'bench/mixer_load_rf.spice'}",
        f".param {code_parameters} lo_freq=1g lo_run=1 lo_skew=0",
        f".include {model_bench.ROOT / 'bench/harness.spice'}",
        "vdd vdd 0 {vdd}",
        *legs,
        ".control",
        "option noopiter",
        # reltol 3e-5 holds the numerical noise of the if output near 1 uV, as in the ripple bench
        "option reltol=3e-5",
        *prelude,
        f"save {' '.join(OUTPUTS)}",
        f"tran {SAMPLE:g} {stop:.8g} {SETTLE - 2e-9:.8g} {SAMPLE:g}",
        # the load's terms as the run saw them
        *draws.readback("draw", terms),
        f"linearize {' '.join(OUTPUTS)}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata if.txt {' '.join(OUTPUTS)}",
        ".endc",
        ".end",
        "",
    ])


def signature(text):
    """The deck with each included file replaced by a hash of what it holds, so that decks run from other folders compare."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".include":
            line = ".include " + hashlib.sha256(Path(words[1]).read_bytes()).hexdigest()
        lines.append(line)
    return "\n".join(lines)


def reused(env, name, text):
    """The records of a deck copied from the run named by IIP2_REUSE, where that run finished the same deck
    with the same files. Any other deck runs here."""
    if not REUSE:
        return False
    earlier = Path(REUSE) / name
    if not ((earlier / "if.txt").is_file() and (earlier / "iip2.sp").is_file()):
        return False
    if signature((earlier / "iip2.sp").read_text()) != signature(text):
        return False
    folder = env["folder"] / name
    for record in ("if.txt", "draw.txt", "iip2.log"):
        shutil.copyfile(earlier / record, folder / record)
    (folder / "reused.txt").write_text(f"records copied from {earlier}, whose deck and included files are the same\n")
    print(f"reused_{name} = 1")
    return True


def run_all(env, cases):
    """Each deck in a folder of its own, JOBS ngspice runs at a time, one thread each."""
    waiting = [(name, deck(env, *case)) for name, case in cases.items()]
    running = []
    while waiting or running:
        while waiting and len(running) < JOBS:
            name, text = waiting.pop(0)
            folder = env["folder"] / name
            folder.mkdir(exist_ok=True)
            (folder / "iip2.sp").write_text(text)
            if reused(env, name, text):
                continue
            log = open(folder / "iip2.log", "w")
            running.append((name, log, subprocess.Popen(["ngspice", "-b", "iip2.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
        if not running:
            continue
        name, log, process = running.pop(0)
        process.wait()
        log.close()
        text = (env["folder"] / name / "iip2.log").read_text()
        if process.returncode != 0 or model_bench.FAILED.search(text):
            raise model_bench.ModelError(f"ngspice run {name} failed, see {env['folder'] / name / 'iip2.log'}")


def lo_average(times, values, period):
    """Mean over the LO period that ends at each sample, on an even grid of whole samples a period."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    step = (times[-1] - times[0]) / (len(times) - 1)
    per_period = period / step
    count = int(round(per_period))
    if abs(per_period - count) > 1e-6 * per_period or np.max(np.abs(np.diff(times) - step)) > 1e-6 * step:
        raise measure.MeasureError("the record is not an even grid of whole samples a period")
    if len(values) <= count:
        raise measure.MeasureError("the record is shorter than one LO period")
    total = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2)])
    return times[count:], (total[count:] - total[:-count]) / count


def phasor(times, values, frequency, window):
    """Complex amplitude at a frequency over the last window of the record, by the Fourier integral.

    The phase counts from t = 0, where both tones start, so runs of one deck's timing compare.
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    start = times[-1] - window
    # the linearized record may stop a fraction of a sample short of the stop time
    if start < times[0] - (times[1] - times[0]):
        raise measure.MeasureError("the record is shorter than the window")
    inside = times > start
    t = np.concatenate([[start], times[inside]])
    v = np.concatenate([[np.interp(start, times, values)], values[inside]])
    phase = np.exp(-2j * math.pi * frequency * t)
    return complex(2 * np.trapezoid(v * phase, t) / window)


def tone(times, values, frequency, window):
    """Amplitude at a frequency over the last window of the record."""
    return abs(phasor(times, values, frequency, window))


def available_dbm(amplitude):
    """Available power of a tone of the given open-circuit amplitude from its source resistance."""
    return 10 * math.log10(amplitude**2 / (8 * model.SOURCE_RESISTANCE) / 1e-3)


def iip2_from_spectrum(fundamental, im2, amplitude):
    if not (fundamental > 0 and im2 > 0):
        raise measure.MeasureError("iip2 needs a fundamental and an IM2")
    return available_dbm(amplitude) + 20 * math.log10(fundamental / im2)


def read_if(env, name):
    table = measure.read_table(env["folder"] / name / "if.txt", ["time"] + OUTPUTS)
    return table["time"], table[OUTPUTS[0]] - table[OUTPUTS[1]]


def measured(env, state):
    """IM2 from the even part of the two signs, the tones and IM3 from the odd part.

    The spectrum holds the even part's amplitude at each multiple of the IM2 frequency, and im2 its
    phasor at the IM2 itself.
    """
    times, plus = read_if(env, f"{state}_plus")
    other, minus = read_if(env, f"{state}_minus")
    if len(times) != len(other) or np.max(np.abs(times - other)) > 1e-3 * SAMPLE:
        raise measure.MeasureError(f"{state}: the two records differ in time")
    centres, even = lo_average(times, (plus + minus) / 2, model_bench.LO_PERIOD)
    _, odd = lo_average(times, (plus - minus) / 2, model_bench.LO_PERIOD)
    spectrum = [tone(centres, even, k * IM2, RECORD) for k in range(1, 11)]
    tones = {frequency: tone(centres, odd, frequency, ODD_WINDOW) for frequency in (9.7e6, 10e6, 10.3e6, 10.6e6)}
    return spectrum, tones, phasor(centres, even, IM2, RECORD)


def cases_of(states, signs=((1, "plus"), (-1, "minus"))):
    """Two decks a state, the tones in one sign and then in the other.

    A state holds its codes and prelude, and may add the drawn terms its runs read back.
    """
    return {f"{state}_{label}": (state_of[0], sign, *state_of[1:]) for state, state_of in states.items() for sign, label in signs}


def report(env, state, offsets, parameters):
    """The state's readings, its IIP2 and the model's IIP2 and IM2 for the same offsets in operation.

    Returns the IM2 phasor (V) and the model's IM2 (V) at the measured fundamental.
    """
    spectrum, tones, im2 = measured(env, state)
    for pair, label in enumerate("ab"):
        print(f"voff_running_{state}_{label}_mv = {offsets[pair] * 1e3:.5g}")
    print(f"fundamental_{state}_mv = {tones[10e6] * 1e3:.5g}")
    print(f"second_tone_{state}_mv = {tones[10.3e6] * 1e3:.5g}")
    print(f"im3_{state}_dbc = {20 * math.log10(max(tones[9.7e6], tones[10.6e6]) / tones[10e6]):.4g}")
    for k, level in enumerate(spectrum, start=1):
        print(f"even_{state}_{k * 300}khz_uv = {level * 1e6:.4g}")
    print(f"im2_{state}_re_uv = {im2.real * 1e6:.4g}")
    print(f"im2_{state}_im_uv = {im2.imag * 1e6:.4g}")
    iip2 = iip2_from_spectrum(tones[10e6], spectrum[0], AMPLITUDE)
    fundamental, parts = model.sample_terms(*offsets, parameters)
    predicted = model.intercept_dbm(fundamental, sum(parts.values()))
    # the model's IM2 phasor, scaled to the measured fundamental as the intercept is a ratio
    model_im2 = sum(parts.values()) * AMPLITUDE * tones[10e6] / fundamental
    print(f"iip2_{state}_dbm = {iip2:.4g}")
    print(f"model_iip2_{state}_dbm = {predicted:.4g}")
    print(f"model_im2_{state}_uv = {abs(model_im2) * 1e6:.4g}")
    return im2, model_im2


def sample_header(env):
    header = env["folder"] / "sample_header.spice"
    header.write_text(draws.mismatch_header(open(env["header"]).read(), SAMPLE_SEED))
    return header


def sample(env):
    """Mismatch sample 1 whole: untrimmed, on the trim on its offsets in operation, and on the trim on its IM2.

    The model's parameters come from the corner's nominal devices, with the sample's own draw on the
    IF loads, and the trim on the IM2 aims both pairs' offsets in operation where the model's IM2 of
    that sample vanishes.
    """
    header = sample_header(env)
    sampled = dict(env, header=str(header))
    draw = draws.load_draw(env, header)
    parameters = model_bench.mixer_parameters(env, model_bench.running_record(env))
    parameters.load_mismatch = model_bench.load_mismatch(env, draw, parameters)

    result = trim.trim_sample(sampled, [])
    target = model.im2_target(parameters)
    im2_trim = trim.retrim(sampled, result, target, name="im2")
    for pair, label in enumerate("ab"):
        print(f"im2_target_{label}_mv = {target[pair] * 1e3:.5g}")
    codes = {"before": [model.UNTRIMMED] * 4, "after": [int(code) for code in result["codes"]],
             "after_im2": [int(code) for code in im2_trim["codes"]]}
    offsets = {"before": np.asarray(result["before"], dtype=float), "after": np.asarray(result["after"], dtype=float),
               "after_im2": np.asarray(im2_trim["after"], dtype=float)}

    cases = cases_of({state: (codes[state], ()) for state in codes})
    run_all(sampled, cases)
    for name in cases:
        draws.same_load_draw(draw, name, env["folder"] / name / "draw.txt")

    print(f"tone_dbm = {available_dbm(AMPLITUDE):.4g}")
    for state in ("after", "after_im2"):
        for gate, code in enumerate(codes[state], start=1):
            print(f"{state}_code{gate} = {code}")
    for state in codes:
        report(env, state, offsets[state], parameters)


def trimmed(env, name, prelude=()):
    """The trim on the offsets, in a folder of its own, and that folder's environment."""
    own = dict(env, folder=env["folder"] / name)
    own["folder"].mkdir(exist_ok=True)
    return own, trim.trim_sample(own, prelude)


def operation(env, name, codes_of_cases, prelude=()):
    """Offsets in operation at each case's codes, in a folder of its own.

    The trim on the sample gives the settled running state and the running sensitivity at the
    untrimmed codes; its codes are not used. Each other case runs from that state.
    """
    own, result = trimmed(env, name, prelude)
    found = {}
    for case, codes in codes_of_cases.items():
        if codes == [model.UNTRIMMED] * 4:
            found[case] = np.asarray(result["before"], dtype=float)
            continue
        run = trim.running(own, f"case_{case}", codes, result["start"], result["start_static"],
                           prelude=prelude, record=result["record"])
        found[case] = trim.offsets(result["sensitivity"], run["current"])
    trim.same_draw(result["record"])
    return found


def controlled(env):
    """Nominal devices at the untrimmed codes and with pair A stepped each way, sample 1's mismatch on the
    load alone, and sample 1's mismatch on the quad alone on the codes of its trim on the offsets."""
    both = draws.load_draw(env, sample_header(env), {**draws.load_terms(), **draws.quad_terms()})
    draw = {label: both[label] for label in draws.load_terms()}
    quad_draw = {label: both[label] for label in draws.quad_terms()}
    prelude = draws.load_prelude(draw)
    quad_prelude = draws.quad_prelude(quad_draw)
    untrimmed = [model.UNTRIMMED] * 4
    codes = {"floor": untrimmed,
             "step_up": [model.UNTRIMMED + STEP_CODES] + untrimmed[1:],
             "step_down": [model.UNTRIMMED - STEP_CODES] + untrimmed[1:],
             "load": untrimmed}
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        nominal = pool.submit(operation, env, "nominal", {case: codes[case] for case in ("floor", "step_up", "step_down")})
        loaded = pool.submit(operation, env, "load", {"load": codes["load"]}, prelude)
        quad = pool.submit(trimmed, env, "quad", quad_prelude)
        parameters = pool.submit(lambda: model_bench.mixer_parameters(env, model_bench.running_record(env)))
        offsets = {**nominal.result(), **loaded.result()}
        quad = quad.result()[1]
        codes["quad"], offsets["quad"] = [int(code) for code in quad["codes"]], np.asarray(quad["after"], dtype=float)
        parameters = parameters.result()
    load_parameters = copy.copy(parameters)
    load_parameters.load_mismatch = model_bench.load_mismatch(env, draw, parameters)

    states = {case: (codes[case], ()) for case in codes}
    states["load"] = (codes["load"], prelude)
    states["quad"] = (codes["quad"], quad_prelude, draws.quad_terms())
    run_all(env, cases_of(states))
    for label in ("plus", "minus"):
        draws.same_load_draw(draw, f"load_{label}", env["folder"] / f"load_{label}" / "draw.txt")
        draws.same_load_draw(quad_draw, f"quad_{label}", env["folder"] / f"quad_{label}" / "draw.txt")

    print(f"tone_dbm = {available_dbm(AMPLITUDE):.4g}")
    print(f"step_codes = {STEP_CODES}")
    for gate, code in enumerate(codes["quad"], start=1):
        print(f"quad_code{gate} = {code}")
    im2, model_im2 = {}, {}
    for case in codes:
        im2[case], model_im2[case] = report(env, case, offsets[case], load_parameters if case == "load" else parameters)
    moved = (offsets["step_up"][0] - offsets["step_down"][0]) * 1e3
    slope = (im2["step_up"] - im2["step_down"]) / moved
    model_slope = (model_im2["step_up"] - model_im2["step_down"]) / moved
    print(f"im2_slope_uv_per_mv = {abs(slope) * 1e6:.4g}")
    print(f"im2_slope_re_uv_per_mv = {slope.real * 1e6:.4g}")
    print(f"im2_slope_im_uv_per_mv = {slope.imag * 1e6:.4g}")
    print(f"model_im2_slope_uv_per_mv = {abs(model_slope) * 1e6:.4g}")
    # the model's phase counts from its own reference, so only the ratio of two of its phasors compares
    print(f"model_im2_slope_over_load = {(model_slope / model_im2['load']).real * 1e3:.4g}")
    print(f"im2_slope_over_load = {(slope / im2['load']).real * 1e3:.4g}")
    # the floor's IM2 taken from each step's shows whether the IM2 follows the offset in a line
    for case in ("step_up", "step_down", "load", "quad"):
        print(f"im2_{case}_less_floor_uv = {abs(im2[case] - im2['floor']) * 1e6:.4g}")


MODES = {"sample": sample, "controlled": controlled}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        raise measure.MeasureError(f"give one of {', '.join(MODES)}")
    MODES[arguments[0]](trim.environment())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model_bench.ModelError, trim.TrimError, measure.MeasureError, ValueError, np.linalg.LinAlgError) as error:
        print(f"iip2 run failed: {error}", file=sys.stderr)
        sys.exit(1)
