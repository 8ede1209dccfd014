"""Trim of one mismatch sample on transistors, on the offset in operation with the LO at 1 GHz.

Run by signoff as a command bench, once for each corner and sample, from the project root.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

# signoff runs the benches side by side on one core each, so blas is held to one thread before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from laiquad import measure, model

ROOT = Path.cwd()
GATES = ["v(g1)", "v(g2)", "v(g3)", "v(g4)"]
DRAINS = ["i(v.xload.vd1)", "i(v.xload.vd2)", "i(v.xload.vd3)", "i(v.xload.vd4)"]
SWITCHES = ["xload.xm1", "xload.xm2", "xload.xm3", "xload.xm4"]
DRAW_TERMS = ["delvto", "factuo", "w", "l"]
CHARACTERISATION_CODES = [0] + [1 << bit for bit in range(model.BITS)] + [127, 63, 54, 96, 31, 110]
BALANCE_STEP = 4
NUMBER = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# running state
# every node that holds charge in the lo path, and the bias nodes behind each feed
BUFFER = ["xdut.xbuf.gp", "xdut.xbuf.gn", "xdut.xbuf.mn", "xdut.xbuf.mp", "xdut.xbuf.tail1", "xdut.xbuf.tail2",
          "xdut.outp", "xdut.outn"]
INPUTS = ["xdut.xdrive.inp", "xdut.xdrive.inn"]
INPUT_LEVEL = "xdut.vcm"
DRIVE = INPUTS + ["xdut.xdrive.drvp", "xdut.xdrive.drvn", "xdut.xdrive.cs", "xdut.xdrive.ntf"]
LOAD = ["xload.a", "xload.b", "xload.outp", "xload.outn", "xload.vpsrc", "xload.vgm", "xload.sa", "xload.sb", "xload.sr"]
# the beta multiplier's own nodes are left to the operating point, which stalls at ff_hot when they are held
REFERENCES = ["lo_p", "lo_n", "xdut.nbias", INPUT_LEVEL, "xdut.xbias.nsink", "xdut.xbias.ngf"]
FEEDS = [f"xdut.xdrive.f{k}" for k in range(1, 5)]
GATE_NODES = ["g1", "g2", "g3", "g4"]
BIAS = [f"xdut.vb{k}" for k in range(1, 5)] + [f"xdut.xbias.vm{k}" for k in range(1, 5)] + [f"xdut.vd{k}" for k in range(1, 5)]
# slow nodes whose mean settles on its static level, the buffer's and the drive's inputs on vcm's because no
# mean current flows through their bias resistors
LEVELS = ["xdut.xbuf.gp", "xdut.xbuf.gn"] + INPUTS + [INPUT_LEVEL, "xdut.xdrive.ntf", "xdut.nbias"]
HELD = REFERENCES + BUFFER + DRIVE + LOAD + FEEDS + GATE_NODES + BIAS
PROBES = DRAINS + [f"v({node})" for node in HELD]

LO_FREQUENCY = 1e9
PERIOD = 1 / LO_FREQUENCY
STEP = 5e-12
# the first from the dc state, each later one from the corrected end of the one before
SETTLE_PERIODS = [4, 12, 12, 8]
LEAD_PERIODS = 3
RECORD_PERIODS = 4
APPLIES = 3
# five R_iso C_dec at ss_cold with wcs parts
LONG_PERIODS = 455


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


def deck(env, control, initial=None):
    """Every run of a sample has this same netlist and devices, so ngspice draws the same mismatch in each."""
    lines = [
        "laiquad trim",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/laiquad.spice'}",
        f".include {ROOT / 'bench/mixer_load.spice'}",
        ".param code1=54 code2=54 code3=54 code4=54 lo_freq=1g lo_run=0 lo_skew=0",
        f".include {ROOT / 'bench/harness.spice'}",
        "vdd vdd 0 {vdd}",
        # itl1 bounds the plain newton runs and itl2 every gmin and source step. With the default 50 a
        # step, stepping gave up on some held states at ss_cold and ngspice fell back to a transient op
        # that drops every .ic, so both are raised to 400.
        ".option itl1=400 itl2=400",
    ]
    if initial:
        lines += [f".ic v({node})={value:.12g}" for node, value in initial.items()]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def set_codes(codes, vdd):
    lines = []
    for gate, code in enumerate(codes, start=1):
        for bit in range(model.BITS):
            lines.append(f"alter vc{gate}_{bit} dc={vdd * ((code >> bit) & 1):.6g}")
    return lines


def operating_point(codes, vdd, name, probes=GATES + DRAINS):
    return set_codes(codes, vdd) + ["op", f"print {' '.join(probes)} > {name}.txt"]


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


def lost_initial_state(log):
    """ngspice falls back to a transient operating point when stepping fails, and that one drops every .ic."""
    return "Transient op started" in log


def run(env, name, control, prelude=(), initial=None, record=None):
    folder = env["folder"]
    # a run that dies before its readback must not leave the one before to be read as its own
    for stale in ("reference", "draw"):
        (folder / f"{stale}.txt").unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck(env, [*prelude, *reference(env["vdd"]), *control], initial))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"(?i)error|simulation interrupted|timestep too small", result.stdout + result.stderr)
    if failed:
        raise TrimError(f"ngspice run {name} failed, see {folder / (name + '.log')}")

    if initial and lost_initial_state(result.stdout + result.stderr):
        raise TrimError(f"ngspice run {name} lost its initial state, see {folder / (name + '.log')}")
    (runs if record is None else record).append(
        {"reference": read_values(folder / "reference.txt"), "draw": read_values(folder / "draw.txt")}
    )


def state(env, name):
    values = read_values(env["folder"] / f"{name}.txt")
    try:
        gates = np.array([values[gate] for gate in GATES])
        drains = np.array([values[drain] for drain in DRAINS])
    except KeyError as missing:
        raise TrimError(f"{name}.txt lacks {missing}") from None
    return gates, drains


def static_nodes(env, name):
    """Every held node of a static operating point, by node name."""
    values = read_values(env["folder"] / f"{name}.txt")
    try:
        return {node: values[f"v({node})"] for node in HELD}
    except KeyError as missing:
        raise TrimError(f"{name}.txt lacks {missing}") from None


def pair_currents(drains):
    # drain probes carry current from the switch into the load, so the sign follows the switch
    return drains[0] - drains[1], drains[2] - drains[3]


def pair_differences(gates):
    return np.array([gates[0] - gates[1], gates[2] - gates[3]])


def characterise(env, prelude=(), record=None):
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

    # the static points that the sensitivity records restart from
    steps = dict(zip(("running_a", "running_b"), stepped([model.UNTRIMMED] * 4)))
    for label, codes in steps.items():
        control += operating_point(codes, vdd, f"{label}_probe", PROBES)
    run(env, "characterise", control, prelude, record=record)

    gates = np.array([state(env, f"char_{code}")[0] for code in CHARACTERISATION_CODES])
    generators = [model.Generator.fit(CHARACTERISATION_CODES, vdd - gates[:, k], env["temp"]) for k in range(4)]

    rows = [state(env, f"balance_{index}") for index in range(len(balance_codes))]
    da = [g[0] - g[1] for g, _ in rows]
    db = [g[2] - g[3] for g, _ in rows]
    ia, ib = zip(*(pair_currents(d) for _, d in rows))
    balance = model.PairBalance.fit(da, db, ia, ib)
    untrimmed = np.array([da[0], db[0]])
    probes = {label: static_nodes(env, f"{label}_probe") for label in steps}
    return generators, balance, untrimmed, probes


def neighbour(code):
    """The adjacent code that a sensitivity is stepped to: one up, or one down from the top code."""
    return code + 1 if code < model.CODES[-1] else code - 1


def stepped(codes):
    return (
        [neighbour(codes[0]), codes[1], codes[2], codes[3]],
        [codes[0], codes[1], neighbour(codes[2]), codes[3]],
    )


# lo running

def lo_source(vdd):
    """The harness's own source set running, in place of its rest levels."""
    common = vdd - 0.15
    # as in the harness, each leg starts half way up its first edge
    timing = f"{-PERIOD / 10:.6g} {PERIOD / 5:.6g} {PERIOD / 5:.6g} {0.3 * PERIOD:.6g} {PERIOD:.6g}"
    return [
        f"alter @vlop[pulse] = [ {common - 0.15:.6g} {common + 0.15:.6g} {timing} ]",
        f"alter @vlon[pulse] = [ {common + 0.15:.6g} {common - 0.15:.6g} {timing} ]",
    ]


def transient(env, name, codes, periods, kept, nodes=HELD, prelude=(), initial=None, record=None):
    """A static operating point at codes, then the lo running from initial for whole periods.

    The table holds the last kept periods of nodes and the drain currents, and ends on a period
    boundary. It returns with the static point's gates and drains and its held nodes.
    """
    vdd = env["vdd"]
    stop = periods * PERIOD
    first = stop - kept * PERIOD
    voltages = [f"v({node})" for node in nodes]
    control = operating_point(codes, vdd, f"{name}_static", PROBES)
    control += lo_source(vdd)
    control += [
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(nodes)} {' '.join(drain[2:-1] + '#branch' for drain in DRAINS)}",
        # ngspice puts its first point a tenth of a step after a nonzero start, so the table starts a step early
        f"tran {STEP:.6g} {stop:.6g} {max(first - STEP, 0):.6g} {STEP:.6g}",
        f"wrdata {name}.txt {' '.join(voltages + DRAINS)}",
    ]
    run(env, name, control, prelude, initial, record)
    table = measure.read_table(env["folder"] / f"{name}.txt", ["time"] + voltages + DRAINS)
    if table["time"][-1] < stop * (1 - 1e-9) or table["time"][0] > first + 1e-15:
        raise TrimError(f"{name}.txt does not span its {kept} periods")
    return table, state(env, f"{name}_static"), static_nodes(env, f"{name}_static")


def period_means(table, column):
    _, means = measure.period_average(table["time"], table[column], PERIOD)
    return means


def pair_records(table, periods):
    """Each pair's differential drain current averaged over each of the last whole lo periods (2 x periods)."""
    records = []
    for first, second in ((0, 1), (2, 3)):
        means = period_means(table, DRAINS[first]) - period_means(table, DRAINS[second])
        if len(means) < periods:
            raise TrimError(f"the record holds {len(means)} lo periods, fewer than {periods}")
        records.append(means[-periods:])
    return np.array(records)


def end_state(table):
    return {node: float(table[f"v({node})"][-1]) for node in HELD}


def settle_shifts(table, static, levels=True):
    """Moves of the held nodes at the end of a settling run.

    The diode chains go to their static levels. Each feed and its gate move by as much as puts their
    means over the last period on the static bias node, because no mean current flows through R_iso
    or R_feed. With levels, the drive inputs, vcm, nbias and the tail gate move the same way onto their
    static levels.
    """
    missing = [node for node in HELD if f"v({node})" not in table]
    if missing:
        raise TrimError(f"the settling record lacks {', '.join(missing)}")
    state_now = end_state(table)
    shifts = {}
    if levels:
        for node in LEVELS:
            shifts[node] = static[node] - period_means(table, f"v({node})")[-1]
    for node in BIAS:
        shifts[node] = static[node] - state_now[node]
    for gate in range(4):
        for node in (FEEDS[gate], GATE_NODES[gate]):
            shifts[node] = static[BIAS[gate]] - period_means(table, f"v({node})")[-1]
    return shifts


def shifted(values, shifts):
    moved = dict(values)
    for node, shift in shifts.items():
        moved[node] += shift
    return moved


def settle(env, prelude=(), record=None):
    """Running state at the untrimmed codes on an lo period boundary, with the slow nodes where they settle.

    The drive inputs settle with about 15 ns, vcm with 52 ns, the tail gate with 33 ns and the feeds
    with 60 to 100 ns. The first run starts from the dc state, and each run after it from the state
    the run before ended in, moved by settle_shifts.
    """
    codes = [model.UNTRIMMED] * 4
    initial = None
    for index, periods in enumerate(SETTLE_PERIODS):
        table, _, static = transient(env, f"settle_{index}", codes, periods, periods, HELD, prelude, initial, record)
        initial = shifted(end_state(table), settle_shifts(table, static))
    return initial, static


def restart_shifts(start_static, static):
    """Moves of the settled state for other codes: the diode chains, feeds and gates by their static change."""
    return {node: static[node] - start_static[node] for node in BIAS + FEEDS + GATE_NODES}


def running(env, name, codes, start, start_static, static=None, periods=LEAD_PERIODS + RECORD_PERIODS, prelude=(), record=None):
    """Both pairs' lo-period-averaged differential drain currents at codes, from the settled state.

    static holds the static point at codes where the characterisation already took it, and a run
    of its own takes it otherwise.
    """
    if static is None:
        run(env, f"{name}_probe", operating_point(codes, env["vdd"], f"{name}_probe", PROBES), prelude, record=record)
        static = static_nodes(env, f"{name}_probe")
    initial = shifted(start, restart_shifts(start_static, static))
    table, (gates, drains), _ = transient(
        env, name, codes, periods, RECORD_PERIODS, GATE_NODES + FEEDS, prelude, initial, record
    )
    currents = pair_records(table, RECORD_PERIODS)
    return {
        "codes": list(codes),
        "gates": gates,
        "drains": drains,
        "current": currents.mean(axis=1),
        "drift": currents[:, -1] - currents[:, 0],
    }


def sensitivity(base, step_a, step_b):
    """Amps of both pairs' averaged currents per volt of each pair's static gate difference."""
    columns = []
    for measured, pair in ((step_a, 0), (step_b, 1)):
        moved = pair_differences(measured["gates"])[pair] - pair_differences(base["gates"])[pair]
        if not abs(moved) > 0:
            raise TrimError(f"a code step did not move pair {'ab'[pair]}")
        columns.append((np.asarray(measured["current"]) - np.asarray(base["current"])) / moved)
    matrix = np.column_stack(columns)
    if not np.all(np.isfinite(matrix)) or abs(np.linalg.det(matrix)) < 1e-6 * np.max(np.abs(matrix)) ** 2:
        raise TrimError("running sensitivity is singular")
    return matrix


def offsets(matrix, current):
    """Each pair's offset in operation as a gate voltage: the averaged currents over the sensitivity."""
    return np.linalg.solve(matrix, np.asarray(current, dtype=float))


def worse(pair):
    """The worse pair's offset, unsigned."""
    pair = np.asarray(pair, dtype=float)
    if pair.shape != (2,) or not np.all(np.isfinite(pair)):
        raise TrimError("an offset needs two finite pair values")
    return float(np.max(np.abs(pair)))


def closest(measured, matrix, target=(0.0, 0.0)):
    """The measured case whose worse pair is nearest its target."""
    if not measured:
        raise TrimError("no codes were applied")
    return min(measured, key=lambda case: worse(offsets(matrix, case["current"]) - np.asarray(target, dtype=float)))


def same_draw(record):
    """Every ngspice run of this sample saw the same devices: identical draw and reference point."""
    if not record:
        raise TrimError("no run was recorded")
    # the reference point converges a few nanovolts apart in runs that carry .ic lines, while
    # another draw would move it by millivolts
    first = record[0]
    for other in record[1:]:
        for key, tolerance in (("draw", 1e-9), ("reference", 1e-6)):
            if first[key].keys() != other[key].keys():
                raise TrimError(f"runs disagree on the {key} terms")
            for term, value in first[key].items():
                if abs(other[key][term] - value) > tolerance * abs(value) + 1e-15:
                    raise TrimError(f"the mismatch draw differs between runs ({term})")
    return len(record)


def search(env, gates_model, matrix, before, start, start_static, target, prelude, record, name="apply"):
    """Apply codes until both pairs' offsets in operation sit on target (volts), and the case nearest it.

    The sensitivity at the untrimmed codes serves every search.
    """

    def predicted(codes):
        return pair_differences([gates_model[k][codes[k]] for k in range(4)])

    target = np.asarray(target, dtype=float)
    codes = [model.UNTRIMMED] * 4
    applied = []
    aim = predicted(codes) - before + target
    for attempt in range(APPLIES):
        codes = model.search_codes_near(gates_model, aim, matrix)
        if any(codes == case["codes"] for case in applied):
            break
        applied.append(running(env, f"{name}_{attempt}", codes, start, start_static, prelude=prelude, record=record))
        aim = predicted(codes) - offsets(matrix, applied[-1]["current"]) + target
    return closest(applied, matrix, target), applied


def trim_sample(env, prelude=()):
    """Characterise, measure with the lo running, search, apply and search again, on one sample.

    The result keeps what retrim needs to search again for another target.
    """
    record = []
    prelude = list(prelude)
    vdd = env["vdd"]
    generators, balance, untrimmed, probes = characterise(env, prelude, record)
    gates_model = np.array([vdd - generator.vsg(model.CODES) for generator in generators])

    start, start_static = settle(env, prelude, record)
    codes = [model.UNTRIMMED] * 4
    step_a, step_b = stepped(codes)
    base = running(env, "running_0", codes, start, start_static, start_static, prelude=prelude, record=record)
    matrix = sensitivity(
        base,
        running(env, "running_a", step_a, start, start_static, probes["running_a"], prelude=prelude, record=record),
        running(env, "running_b", step_b, start, start_static, probes["running_b"], prelude=prelude, record=record),
    )
    before = offsets(matrix, base["current"])
    best, applied = search(env, gates_model, matrix, before, start, start_static, (0.0, 0.0), prelude, record)

    return {
        "codes": best["codes"],
        "before": before,
        "after": offsets(matrix, best["current"]),
        "before_static": untrimmed - balance.balance(),
        "after_static": balance.residual(*pair_currents(best["drains"])),
        "sensitivity": matrix,
        "model_gate_error": max(abs(best["gates"][k] - gates_model[k][best["codes"][k]]) for k in range(4)),
        "drift": max(worse(offsets(matrix, case["drift"])) for case in [base] + applied),
        "draw_runs": same_draw(record),
        "start": start,
        "start_static": start_static,
        "gates_model": gates_model,
        "record": record,
    }


def retrim(env, result, target, prelude=(), name="retrim"):
    """The search of a trimmed sample once more, for another target, from its characterisation and running state."""
    best, _ = search(env, result["gates_model"], result["sensitivity"], result["before"], result["start"],
                     result["start_static"], target, list(prelude), result["record"], name)
    same_draw(result["record"])
    return {"codes": best["codes"], "after": offsets(result["sensitivity"], best["current"])}


def long_record(env, result, prelude=()):
    """The trimmed codes once more from the same state, recorded at the end of a run of LONG_PERIODS."""
    case = running(
        env, "long", result["codes"], result["start"], result["start_static"], None, LONG_PERIODS, prelude, result["record"]
    )
    return offsets(result["sensitivity"], case["current"]), same_draw(result["record"])


def main(arguments):
    unknown = [argument for argument in arguments if argument != "--long"]
    if unknown:
        raise TrimError(f"unknown arguments: {' '.join(unknown)}")
    env = environment()
    result = trim_sample(env)
    figures = {
        "voff_before": result["before"],
        "residual": result["after"],
        "voff_before_static": result["before_static"],
        "residual_static": result["after_static"],
    }
    if "--long" in arguments:
        figures["residual_long"], result["draw_runs"] = long_record(env, result)

    print(f"draw_runs = {result['draw_runs']}")
    for gate, code in enumerate(result["codes"], start=1):
        print(f"code{gate} = {code}")
    for name, pair in figures.items():
        print(f"{name}_a_mv = {pair[0] * 1e3:.5g}")
        print(f"{name}_b_mv = {pair[1] * 1e3:.5g}")
        print(f"{name}_mv = {worse(pair) * 1e3:.5g}")
    matrix = result["sensitivity"]
    for row in range(2):
        for column in range(2):
            print(f"sensitivity_{'ab'[row]}{'ab'[column]}_ma_per_v = {matrix[row, column] * 1e3:.5g}")
    print(f"record_drift_mv = {result['drift'] * 1e3:.5g}")
    print(f"model_gate_error_mv = {result['model_gate_error'] * 1e3:.5g}")


runs = []

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TrimError, measure.MeasureError, ValueError, np.linalg.LinAlgError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
