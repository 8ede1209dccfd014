"""Two-tone IIP2 of the mixer load on transistors, before and after the trim of one mismatch sample.

Run by signoff as a command bench from the project root (make iip2), with the model's prediction for
the same offsets beside it.
"""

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


def deck(env, codes, sign):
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
        f"save {' '.join(OUTPUTS)}",
        f"tran {SAMPLE:g} {stop:.8g} {SETTLE - 2e-9:.8g} {SAMPLE:g}",
        f"linearize {' '.join(OUTPUTS)}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata if.txt {' '.join(OUTPUTS)}",
        ".endc",
        ".end",
        "",
    ])


def run_all(env, cases):
    """Each case in a folder of its own, JOBS ngspice runs at a time, one thread each."""
    waiting = list(cases.items())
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


def tone(times, values, frequency, window):
    """Amplitude at a frequency over the last window of the record, by the Fourier integral."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    start = times[-1] - window
    # the linearized record may stop a fraction of a sample short of the stop time
    if start < times[0] - (times[1] - times[0]):
        raise measure.MeasureError("the record is shorter than the window")
    inside = times > start
    t = np.concatenate([[start], times[inside]])
    v = np.concatenate([[np.interp(start, times, values)], values[inside]])
    phase = np.exp(-2j * math.pi * frequency * t)
    return float(2 * abs(np.trapezoid(v * phase, t)) / window)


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
    """IM2 from the even part of the two signs, the tones and IM3 from the odd part."""
    times, plus = read_if(env, f"{state}_plus")
    other, minus = read_if(env, f"{state}_minus")
    if len(times) != len(other) or np.max(np.abs(times - other)) > 1e-3 * SAMPLE:
        raise measure.MeasureError(f"{state}: the two records differ in time")
    centres, even = lo_average(times, (plus + minus) / 2, model_bench.LO_PERIOD)
    _, odd = lo_average(times, (plus - minus) / 2, model_bench.LO_PERIOD)
    spectrum = [tone(centres, even, k * IM2, RECORD) for k in range(1, 11)]
    tones = {frequency: tone(centres, odd, frequency, ODD_WINDOW) for frequency in (9.7e6, 10e6, 10.3e6, 10.6e6)}
    return spectrum, tones


def main():
    env = trim.environment()
    header = env["folder"] / "sample_header.spice"
    header.write_text(mismatch_header(open(env["header"]).read(), SAMPLE_SEED))
    env["header"] = str(header)
    result = trim.trim_sample(env, [])
    codes = {"before": [model.UNTRIMMED] * 4, "after": [int(code) for code in result["codes"]]}
    offsets = {"before": np.asarray(result["before"], dtype=float), "after": np.asarray(result["after"], dtype=float)}

    parameters = model_bench.mixer_parameters(env, model_bench.running_record(env))

    cases = {}
    for sign, label in ((1, "plus"), (-1, "minus")):
        for state in ("before", "after"):
            cases[f"{state}_{label}"] = deck(env, codes[state], sign)
    run_all(env, cases)

    print(f"tone_dbm = {available_dbm(AMPLITUDE):.4g}")
    for gate, code in enumerate(codes["after"], start=1):
        print(f"code{gate} = {code}")
    for state in ("before", "after"):
        spectrum, tones = measured(env, state)
        for pair, label in enumerate("ab"):
            print(f"voff_running_{state}_{label}_mv = {offsets[state][pair] * 1e3:.5g}")
        print(f"fundamental_{state}_mv = {tones[10e6] * 1e3:.5g}")
        print(f"second_tone_{state}_mv = {tones[10.3e6] * 1e3:.5g}")
        print(f"im3_{state}_dbc = {20 * math.log10(max(tones[9.7e6], tones[10.6e6]) / tones[10e6]):.4g}")
        for k, level in enumerate(spectrum, start=1):
            print(f"even_{state}_{k * 300}khz_uv = {level * 1e6:.4g}")
        print(f"iip2_{state}_dbm = {iip2_from_spectrum(tones[10e6], spectrum[0], AMPLITUDE):.4g}")
        print(f"model_iip2_{state}_dbm = {model.iip2_dbm(*offsets[state], parameters):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (model_bench.ModelError, trim.TrimError, measure.MeasureError, ValueError, np.linalg.LinAlgError) as error:
        print(f"iip2 run failed: {error}", file=sys.stderr)
        sys.exit(1)
