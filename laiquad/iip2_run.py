"""Two-tone IIP2 of the mixer load on transistors, with the model's prediction beside each run.

Run by signoff as a command bench from the project root (make iip2). The argument picks the runs:

sample      mismatch sample 1 whole, at the untrimmed codes and at the codes of its trim
controlled  nominal devices at the untrimmed codes (the floor), the same with pair A moved a known
            code step each way (the IM2 per volt of offset), and sample 1's mismatch on the
            transconductor, its folding sources and the IF loads alone (the residue's source)
"""

import concurrent.futures
import math
import os
import subprocess
import sys

# signoff runs the benches side by side on one core each, so blas is held to one thread before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from laiquad import measure, model, model_bench, trim

AMPLITUDE = 0.2
SETTLE = 0.5e-6
IM2 = model.TONES[1] - model.TONES[0]
RECORD = 1 / IM2
SAMPLE = 10e-12
ODD_WINDOW = 3.3e-6
OUTPUTS = ["v(xload.outp)", "v(xload.outn)"]
JOBS = int(os.environ.get("IIP2_JOBS", "2"))
SAMPLE_SEED = 1
# pair A's code step: about 0.45 mV a code on g1, so 7 codes move pair A about 3 mV
STEP_CODES = 7
# the mixer load's devices outside the quad, with the terms a mismatch sample draws on each
LOAD_MOS = {"xsr": "pmos", "xgmr": "nmos", "xsa": "pmos", "xsb": "pmos", "xgma": "nmos", "xgmb": "nmos"}
LOAD_RESISTORS = ["xdegr", "xdega", "xdegb", "xrlp", "xrln"]
LOAD_CAPACITORS = ["xcifp", "xcifn"]
MISMATCH_SECTIONS = {"mos_tt": "mos_tt_mismatch", "res_typ": "res_typ_mismatch", "cap_typ": "cap_typ_mismatch",
                     "hbt_typ": "hbt_typ_mismatch"}


def mismatch_header(text, seed):
    """The typical header with the kit's mismatch sections and the seed of one sample, as signoff draws sample n with seed n."""
    lines, switched = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == ".lib" and words[2] in MISMATCH_SECTIONS:
            line = f".lib {words[1]} {MISMATCH_SECTIONS[words[2]]}"
            switched += 1
        elif words and words[0] == ".option":
            if not any(word.startswith("seed=") for word in words):
                raise measure.MeasureError("the header sets no seed")
            line = " ".join(f"seed={seed}" if word.startswith("seed=") else word for word in words)
        lines.append(line)
    if switched < 3:
        raise measure.MeasureError("the header is not the typical corner's")
    return "\n".join(lines) + "\n"


def load_terms():
    """ngspice's name of each term that a mismatch sample draws on the mixer load outside the quad."""
    terms = {}
    for device, kind in LOAD_MOS.items():
        for term in trim.DRAW_TERMS:
            terms[f"{device}_{term}"] = f"@n.xload.{device}.nsg13_lv_{kind}[{term}]"
    for device in LOAD_RESISTORS:
        for term in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
            terms[f"{device}_{term}"] = f"@n.xload.{device}.nr1[{term}]"
    for device in LOAD_CAPACITORS:
        terms[f"{device}_scale"] = f"@c.xload.{device}.c1[scale]"
    return terms


def readback(name):
    """Control lines that write the load's drawn terms to name.txt, as the trim bench writes the quad's."""
    terms = load_terms()
    return [f"let {label} = {term}" for label, term in terms.items()] + [f"print {' '.join(terms)} > {name}.txt"]


def load_draw(env, header):
    """The terms that a sample's draw puts on the load, read from one operating point of the whole circuit."""
    sampled = dict(env, header=str(header), folder=env["folder"] / "load_draw")
    sampled["folder"].mkdir(exist_ok=True)
    trim.run(sampled, "load_draw", readback("load_terms"), record=[])
    return trim.read_values(sampled["folder"] / "load_terms.txt")


def load_prelude(draw):
    """Alters that put a sample's draw on the load of a run with nominal devices.

    The typical resistor model leaves its mismatch switch off, so each resistor's switch goes on first.
    """
    lines = [f"alter @n.xload.{device}.nr1[sw_mman] = 1" for device in LOAD_RESISTORS]
    lines += [f"alter {term} = {draw[label]:.12g}" for label, term in load_terms().items()]
    return lines


def same_load_draw(wanted, name, path):
    read = trim.read_values(path)
    for label, value in wanted.items():
        if label not in read or abs(read[label] - value) > 1e-9 * abs(value) + 1e-18:
            raise measure.MeasureError(f"{name}: the load's {label} reads {read.get(label)}, not {value}")


def deck(env, codes, sign, prelude=()):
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
        *readback("draw"),
        f"linearize {' '.join(OUTPUTS)}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata if.txt {' '.join(OUTPUTS)}",
        ".endc",
        ".end",
        "",
    ])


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
            log = open(folder / "iip2.log", "w")
            running.append((name, log, subprocess.Popen(["ngspice", "-b", "iip2.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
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
    """Two decks a state, the tones in one sign and then in the other."""
    return {f"{state}_{label}": (codes, sign, prelude) for state, (codes, prelude) in states.items() for sign, label in signs}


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
    predicted = model.iip2_dbm(*offsets, parameters)
    # the model's IM2 phasor, scaled to the measured fundamental as the intercept is a ratio
    fundamental, parts = model.mixer_terms(*offsets, parameters)
    model_im2 = sum(parts.values()) * AMPLITUDE * tones[10e6] / fundamental
    print(f"iip2_{state}_dbm = {iip2:.4g}")
    print(f"model_iip2_{state}_dbm = {predicted:.4g}")
    print(f"model_im2_{state}_uv = {abs(model_im2) * 1e6:.4g}")
    return im2, model_im2


def sample_header(env):
    header = env["folder"] / "sample_header.spice"
    header.write_text(mismatch_header(open(env["header"]).read(), SAMPLE_SEED))
    return header


def sample(env):
    """Mismatch sample 1 whole, at the untrimmed codes and at the codes of its trim on the offset in operation."""
    env["header"] = str(sample_header(env))
    result = trim.trim_sample(env, [])
    codes = {"before": [model.UNTRIMMED] * 4, "after": [int(code) for code in result["codes"]]}
    offsets = {"before": np.asarray(result["before"], dtype=float), "after": np.asarray(result["after"], dtype=float)}

    parameters = model_bench.mixer_parameters(env, model_bench.running_record(env))

    run_all(env, cases_of({state: (codes[state], ()) for state in ("before", "after")}))

    print(f"tone_dbm = {available_dbm(AMPLITUDE):.4g}")
    for gate, code in enumerate(codes["after"], start=1):
        print(f"code{gate} = {code}")
    for state in ("before", "after"):
        report(env, state, offsets[state], parameters)


def operation(env, name, codes_of_cases, prelude=()):
    """Offsets in operation at each case's codes, in a folder of its own.

    The trim on the sample gives the settled running state and the running sensitivity at the
    untrimmed codes; its codes are not used. Each other case runs from that state.
    """
    own = dict(env, folder=env["folder"] / name)
    own["folder"].mkdir(exist_ok=True)
    result = trim.trim_sample(own, prelude)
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
    """Nominal devices at the untrimmed codes and with pair A stepped each way, and sample 1's mismatch on the load alone."""
    draw = load_draw(env, sample_header(env))
    prelude = load_prelude(draw)
    untrimmed = [model.UNTRIMMED] * 4
    codes = {"floor": untrimmed,
             "step_up": [model.UNTRIMMED + STEP_CODES] + untrimmed[1:],
             "step_down": [model.UNTRIMMED - STEP_CODES] + untrimmed[1:],
             "load": untrimmed}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        nominal = pool.submit(operation, env, "nominal", {case: codes[case] for case in ("floor", "step_up", "step_down")})
        loaded = pool.submit(operation, env, "load", {"load": codes["load"]}, prelude)
        parameters = pool.submit(lambda: model_bench.mixer_parameters(env, model_bench.running_record(env)))
        offsets = {**nominal.result(), **loaded.result()}
        parameters = parameters.result()

    states = {case: (codes[case], prelude if case == "load" else ()) for case in codes}
    run_all(env, cases_of(states))
    for label in ("plus", "minus"):
        same_load_draw(draw, f"load_{label}", env["folder"] / f"load_{label}" / "draw.txt")

    print(f"tone_dbm = {available_dbm(AMPLITUDE):.4g}")
    print(f"step_codes = {STEP_CODES}")
    im2, model_im2 = {}, {}
    for case in codes:
        im2[case], model_im2[case] = report(env, case, offsets[case], parameters)
    moved = (offsets["step_up"][0] - offsets["step_down"][0]) * 1e3
    slope = (im2["step_up"] - im2["step_down"]) / moved
    print(f"im2_slope_uv_per_mv = {abs(slope) * 1e6:.4g}")
    print(f"im2_slope_re_uv_per_mv = {slope.real * 1e6:.4g}")
    print(f"im2_slope_im_uv_per_mv = {slope.imag * 1e6:.4g}")
    print(f"model_im2_slope_uv_per_mv = {abs(model_im2['step_up'] - model_im2['step_down']) / abs(moved) * 1e6:.4g}")
    # the floor's IM2 taken from each step's shows whether the IM2 follows the offset in a line
    for case in ("step_up", "step_down"):
        print(f"im2_{case}_less_floor_uv = {abs(im2[case] - im2['floor']) * 1e6:.4g}")
    print(f"im2_load_less_floor_uv = {abs(im2['load'] - im2['floor']) * 1e6:.4g}")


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
