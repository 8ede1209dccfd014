"""Trim of one mismatch sample on transistors: characterise, search, apply, measure.

Run by signoff as a command bench, once for each corner and sample, from the project root.
With --running it also measures each pair's offset with the LO running on the trimmed codes.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from laiquad import measure, model

ROOT = Path.cwd()
GATES = ["v(g1)", "v(g2)", "v(g3)", "v(g4)"]
DRAINS = ["i(v.xload.vd1)", "i(v.xload.vd2)", "i(v.xload.vd3)", "i(v.xload.vd4)"]
SWITCHES = ["xload.xm1", "xload.xm2", "xload.xm3", "xload.xm4"]
DRAW_TERMS = ["delvto", "factuo", "w", "l"]
CHARACTERISATION_CODES = [0] + [1 << bit for bit in range(model.BITS)] + [127, 63, 54, 96, 31, 110]
BALANCE_STEP = 4
REFINEMENTS = 2
LO_FREQUENCY = 1e9
LO_SETTLE = 50e-9
LO_RECORD = 6e-9
NUMBER = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class TrimError(RuntimeError):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except (KeyError, ValueError) as error:
        raise TrimError(f"signoff environment incomplete: {error}") from None


def deck(env, control):
    """Every run of a sample has this same netlist, so ngspice draws the same mismatch in each."""
    return "\n".join([
        "laiquad trim",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/laiquad.spice'}",
        f".include {ROOT / 'bench/mixer_load.spice'}",
        ".param code1=54 code2=54 code3=54 code4=54 lo_freq=1g lo_run=0 lo_skew=0",
        f".include {ROOT / 'bench/harness.spice'}",
        f".include {ROOT / 'bench/running_start.spice'}",
        "vdd vdd 0 {vdd}",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def set_codes(codes, vdd):
    lines = []
    for gate, code in enumerate(codes, start=1):
        for bit in range(model.BITS):
            lines.append(f"alter vc{gate}_{bit} dc={vdd * ((code >> bit) & 1):.6g}")
    return lines


def operating_point(codes, vdd, name):
    return set_codes(codes, vdd) + ["op", f"print {' '.join(GATES + DRAINS)} > {name}.txt"]


def reference(vdd):
    """First step of every run: the draw of the quad and the whole circuit at the untrimmed codes."""
    lines = operating_point([model.UNTRIMMED] * 4, vdd, "reference")
    names = []
    for device in SWITCHES:
        for term in DRAW_TERMS:
            name = f"{device.replace('.', '_')}_{term}"
            lines.append(f"let {name} = @n.{device}.nsg13_lv_pmos[{term}]")
            names.append(name)
    lines.append(f"print {' '.join(names)} > draw.txt")
    return lines


def read_values(path):
    if not path.exists():
        raise TrimError(f"{path.name} was not written")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = NUMBER.match(line)
        if not match:
            raise TrimError(f"{path.name}: cannot read '{line.strip()}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TrimError(f"{path.name}: '{match.group(2)}' is no number") from None
    if not values or not all(np.isfinite(list(values.values()))):
        raise TrimError(f"{path.name} holds no finite values")
    return values


def run(env, name, control):
    folder = env["folder"]
    (folder / f"{name}.sp").write_text(deck(env, reference(env["vdd"]) + control))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"(?i)error|simulation interrupted|timestep too small", result.stdout + result.stderr)
    if failed:
        raise TrimError(f"ngspice run {name} failed, see {folder / (name + '.log')}")
    runs.append({"reference": read_values(folder / "reference.txt"), "draw": read_values(folder / "draw.txt")})


def state(env, name):
    values = read_values(env["folder"] / f"{name}.txt")
    try:
        gates = np.array([values[gate] for gate in GATES])
        drains = np.array([values[drain] for drain in DRAINS])
    except KeyError as missing:
        raise TrimError(f"{name}.txt lacks {missing}") from None
    return gates, drains


def pair_currents(drains):
    # drain probes carry current from the switch into the load, so the sign follows the switch
    return drains[0] - drains[1], drains[2] - drains[3]


def characterise(env):
    vdd = env["vdd"]
    control = []
    for code in CHARACTERISATION_CODES:
        control += operating_point([code] * 4, vdd, f"char_{code}")
    balance_codes = [[model.UNTRIMMED] * 4]
    for step in (-BALANCE_STEP, BALANCE_STEP):
        balance_codes.append([model.UNTRIMMED + step, model.UNTRIMMED, model.UNTRIMMED, model.UNTRIMMED])
        balance_codes.append([model.UNTRIMMED, model.UNTRIMMED, model.UNTRIMMED + step, model.UNTRIMMED])
    for index, codes in enumerate(balance_codes):
        control += operating_point(codes, vdd, f"balance_{index}")
    run(env, "characterise", control)

    gates = np.array([state(env, f"char_{code}")[0] for code in CHARACTERISATION_CODES])
    generators = [model.Generator.fit(CHARACTERISATION_CODES, vdd - gates[:, k], env["temp"]) for k in range(4)]

    rows = [state(env, f"balance_{index}") for index in range(len(balance_codes))]
    da = [g[0] - g[1] for g, _ in rows]
    db = [g[2] - g[3] for g, _ in rows]
    ia, ib = zip(*(pair_currents(d) for _, d in rows))
    balance = model.PairBalance.fit(da, db, ia, ib)
    untrimmed = np.array([da[0], db[0]])
    return generators, balance, untrimmed


def neighbour(code):
    """The adjacent code that a sensitivity is stepped to: one up, or one down from the top code."""
    return code + 1 if code < model.CODES[-1] else code - 1


def stepped(codes):
    return (
        [neighbour(codes[0]), codes[1], codes[2], codes[3]],
        [codes[0], codes[1], neighbour(codes[2]), codes[3]],
    )


def apply(env, codes, name):
    vdd = env["vdd"]
    stepped_a, stepped_b = stepped(codes)
    control = operating_point(codes, vdd, f"{name}_0")
    control += operating_point(stepped_a, vdd, f"{name}_a") + operating_point(stepped_b, vdd, f"{name}_b")
    run(env, name, control)
    gates, drains = state(env, f"{name}_0")
    steps = np.array([state(env, f"{name}_a")[0][0] - gates[0], state(env, f"{name}_b")[0][2] - gates[2]])
    return gates, drains, steps


def lo_running(env, codes):
    """Each pair's LO-period-averaged differential drain current at codes and with code1 and code3 stepped."""
    vdd = env["vdd"]
    period = 1 / LO_FREQUENCY
    common = vdd - 0.15
    pulse = f"{period / 5:.6g} {period / 5:.6g} {0.3 * period:.6g} {period:.6g}"
    control = [
        f"alter @vlop[pulse] = [ {common - 0.15:.6g} {common + 0.15:.6g} 0 {pulse} ]",
        f"alter @vlon[pulse] = [ {common + 0.15:.6g} {common - 0.15:.6g} 0 {pulse} ]",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    stepped_a, stepped_b = stepped(codes)
    cases = {"run_0": codes, "run_a": stepped_a, "run_b": stepped_b}
    for name, case in cases.items():
        control += set_codes(case, vdd)
        control += [f"tran 5p {LO_SETTLE + LO_RECORD:.6g} {LO_SETTLE:.6g}", f"wrdata {name}.txt {' '.join(DRAINS)}", "destroy all"]
    run(env, "running", control)

    averages = {}
    for name in cases:
        table = measure.read_table(env["folder"] / f"{name}.txt", ["time"] + DRAINS)
        drains = []
        for drain in DRAINS:
            _, average = measure.period_average(table["time"], table[drain], period)
            if len(average) < 4:
                raise TrimError(f"{name}.txt holds {len(average)} LO periods, fewer than 4")
            drains.append(np.mean(average))
        averages[name] = np.array(pair_currents(drains))
    sensitivity = np.column_stack([averages["run_a"] - averages["run_0"], averages["run_b"] - averages["run_0"]])
    return np.linalg.solve(sensitivity, averages["run_0"])


def same_draw():
    """Every ngspice run of this sample saw the same devices: identical draw and reference point."""
    first = runs[0]
    for other in runs[1:]:
        for key in ("draw", "reference"):
            if first[key].keys() != other[key].keys():
                raise TrimError(f"runs disagree on the {key} terms")
            for term, value in first[key].items():
                if abs(other[key][term] - value) > 1e-9 * max(1.0, abs(value)):
                    raise TrimError(f"the mismatch draw differs between runs ({term})")
    return len(runs)


def main(arguments):
    unknown = [argument for argument in arguments if argument != "--running"]
    if unknown:
        raise TrimError(f"unknown arguments: {' '.join(unknown)}")
    env = environment()
    generators, balance, untrimmed = characterise(env)
    target = balance.balance()
    voff_before = untrimmed - target

    gates_model = np.array([env["vdd"] - generator.vsg(model.CODES) for generator in generators])
    aim = target.copy()
    codes = model.search_codes(gates_model, aim, balance.matrix)
    for attempt in range(REFINEMENTS + 1):
        gates, drains, steps = apply(env, codes, f"apply_{attempt}")
        residual = balance.residual(*pair_currents(drains))
        if attempt == REFINEMENTS or np.max(np.abs(residual)) < 0.25e-3:
            break
        # the currents say where balance lies from here, in the model's own terms
        predicted = np.array([gates_model[0][codes[0]] - gates_model[1][codes[1]], gates_model[2][codes[2]] - gates_model[3][codes[3]]])
        aim = predicted - residual
        codes = model.search_codes(gates_model, aim, balance.matrix)

    model_error = max(abs(gates[k] - gates_model[k][codes[k]]) for k in range(4))

    print(f"draw_runs = {same_draw()}")
    for gate, code in enumerate(codes, start=1):
        print(f"code{gate} = {code}")
    print(f"voff_before_a_mv = {voff_before[0] * 1e3:.5g}")
    print(f"voff_before_b_mv = {voff_before[1] * 1e3:.5g}")
    print(f"voff_before_mv = {np.max(np.abs(voff_before)) * 1e3:.5g}")
    print(f"residual_a_mv = {residual[0] * 1e3:.5g}")
    print(f"residual_b_mv = {residual[1] * 1e3:.5g}")
    print(f"residual_mv = {np.max(np.abs(residual)) * 1e3:.5g}")
    print(f"model_gate_error_mv = {model_error * 1e3:.5g}")

    if "--running" in arguments:
        voff_running = lo_running(env, codes) * steps
        print(f"voff_running_a_mv = {voff_running[0] * 1e3:.5g}")
        print(f"voff_running_b_mv = {voff_running[1] * 1e3:.5g}")
        print(f"voff_running_mv = {np.max(np.abs(voff_running)) * 1e3:.5g}")


runs = []

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TrimError, measure.MeasureError, ValueError, np.linalg.LinAlgError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
