"""Model of errors and noise fitted at one corner from block runs, and checked against the transistors.

Run by signoff as the model bench, once for each corner, from the project root.
"""

import copy
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# signoff runs the benches side by side on one core each, so blas is held to one thread before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from laiquad import draws, measure, model, trim

ROOT = Path.cwd()
PAIRS = ((0, 1), (2, 3))
RIPPLE_CODES = [0, 127, 127, 0]
SUPPLY_SWEEP = "dec 2 1e6 1e8"
NOISE_BAND = (1e4, 2e7)
NOISE_POINTS = 10
NOISE_SPOT = 1e6
STEP = 20e-3
PRESET = 4e-9
STEP_TIME = 2e-9
STEP_RECORD = 24e-9
TAIL_START = 5e-9
LO_PERIOD = 1 / model.LO_FREQUENCY
# the mismatch sample whose own draw the iip2 figures come from, as make iip2 draws it
IIP2_SAMPLE = 1
BOLTZMANN = 1.380649e-23
NUMBER = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"(?i)\berror\b|simulation interrupted|timestep too small|no such vector")


class ModelError(RuntimeError):
    pass


# decks and runs

def driver_deck(env, codes, control, lines=(), start=None):
    """The whole driver and its mixer load at the given codes, as every bench of the driver sees them."""
    code_parameters = " ".join(f"code{gate}={code}" for gate, code in enumerate(codes, start=1))
    return "\n".join([
        "laiquad model block",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/laiquad.spice'}",
        f".include {ROOT / 'bench/mixer_load.spice'}",
        f".param {code_parameters} lo_freq=1g lo_run=0 lo_skew=0 step=0",
        f".include {ROOT / 'bench/harness.spice'}",
        *([f".include {ROOT / start}"] if start else []),
        f"vdd vdd 0 dc {{vdd}} ac 0 pulse({{vdd}} {{vdd + step}} {STEP_TIME:.6g} 20p 20p 1 2)",
        *lines,
        ".control",
        "option noopiter",
        *control,
        ".endc",
        ".end",
        "",
    ])


def device_deck(env, lines, control):
    return "\n".join([
        "laiquad model device block",
        f".include {env['header']}",
        *lines,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def simulate(env, name, text, held=False):
    folder = env["folder"]
    (folder / f"{name}.sp").write_text(text)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    with open(folder / "run_times.txt", "a") as times:
        times.write(f"{name} {time.monotonic() - start:.1f} s\n")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise ModelError(f"ngspice run {name} failed, see {folder / (name + '.log')}")

    if held and trim.lost_initial_state(log):
        raise ModelError(f"ngspice run {name} lost its initial state, see {folder / (name + '.log')}")


def read_values(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = NUMBER.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path.name}: '{match.group(2)}' is no number") from None
    if not values or not all(np.isfinite(list(values.values()))):
        raise ModelError(f"{path.name} holds no finite values")
    return values


def read_complex(path):
    """Values that ngspice prints as 'name = re,im' or 'name = re'."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    values = {}
    for name, text in re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", path.read_text(), re.M):
        parts = text.split(",")
        try:
            values[name.lower()] = complex(float(parts[0]), float(parts[1]) if len(parts) > 1 else 0.0)
        except ValueError:
            raise ModelError(f"{path.name}: '{text}' is no number") from None
    if not values or not all(np.isfinite(list(values.values()))):
        raise ModelError(f"{path.name} holds no finite values")
    return values


def pick(values, names, path):
    try:
        return np.array([values[name.lower()] for name in names])
    except KeyError as missing:
        raise ModelError(f"{path} lacks {missing}") from None


def load_line(name):
    """An instance line of the mixer load, whose device sizes the model copies."""
    for line in (ROOT / "bench/mixer_load.spice").read_text().splitlines():
        if line.split() and line.split()[0] == name:
            return line.split(";")[0].strip()
    raise ModelError(f"bench/mixer_load.spice has no {name}")


def size_of(line, key):
    match = re.search(rf"\b{key}=([0-9.eE+-]+)([a-z]*)", line)
    if not match:
        raise ModelError(f"no {key}= in '{line}'")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}[match.group(2)]
    return float(match.group(1)) * scale


# generator law against every code

def law_check(env):
    control = []
    for code in model.CODES:
        control += trim.set_codes([int(code)] * 4, env["vdd"]) + ["op", f"print {' '.join(trim.GATES)} > code_{code}.txt"]
    simulate(env, "sweep", driver_deck(env, [model.UNTRIMMED] * 4, control))

    gates = np.array([pick(read_values(env["folder"] / f"code_{code}.txt"), trim.GATES, f"code_{code}.txt")
                      for code in model.CODES])
    vsg = env["vdd"] - gates
    fitted = trim.CHARACTERISATION_CODES
    errors = []
    for gate in range(4):
        generator = model.Generator.fit(fitted, vsg[fitted, gate], env["temp"], designed=True)
        errors.append(np.max(np.abs(generator.vsg(model.CODES) - vsg[:, gate])))
        print(f"bias_error_g{gate + 1}_mv = {errors[-1] * 1e3:.5g}")
    print(f"bias_error_mv = {max(errors) * 1e3:.5g}")


# mismatch

def subcircuits(text):
    """Instance lines of every subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    cells, name = {}, None
    for line in joined.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, cells[words[1]] = words[1], {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() == "x":
            cells[name]["lines"].append(words)
    return cells


def mos_leaves(cells, cell, path, nodes):
    """Every MOS under a cell with its instance path and its drain, gate and source nets in the cell's terms."""
    leaves = []
    for words in cells[cell]["lines"]:
        position = [word for word in words[1:] if "=" not in word]
        model_name, pins = position[-1], position[:-1]
        mapped = [nodes.get(pin, f"{path}.{pin}") for pin in pins]
        instance = f"{path}.{words[0].lower()}"
        if model_name in model.KIT_MISMATCH:
            line = " ".join(words)
            leaves.append({"path": instance, "kind": model_name, "nets": mapped[:3],
                           "w": size_of(line, "w"), "l": size_of(line, "l")})
        elif model_name in cells:
            leaves += mos_leaves(cells, model_name, instance, dict(zip(cells[model_name]["ports"], mapped)))
    return leaves


def generator_devices(env, code=model.UNTRIMMED):
    """Each generator's diode and the trim units that conduct at the code, from the simulated netlist."""
    cells = subcircuits(Path(env["netlist"]).read_text())
    if "laiquad_trim_array" not in cells:
        raise ModelError("the netlist holds no laiquad_trim_array")
    ports = cells["laiquad_trim_array"]["ports"]
    leaves = mos_leaves(cells, "laiquad_trim_array", "xdut.xtrim", {port: port for port in ports})
    devices = []
    for gate in range(1, 5):
        output = f"vb{gate}"
        diode = [leaf for leaf in leaves if leaf["nets"] == [output, output, "vdd"]]
        units = [leaf for leaf in leaves if leaf["nets"][0] == output and leaf["nets"][2] == "vdd"
                 and leaf["nets"][1] not in (output, "vdd")]
        if len(diode) != 1 or len(units) != model.BITS:
            raise ModelError(f"generator {gate}: found {len(diode)} diodes and {len(units)} trim units")
        smallest = min(unit["w"] for unit in units)
        for unit in units:
            unit["bit"] = int(round(math.log2(unit["w"] / smallest)))
            unit["gate"] = gate
        if sorted(unit["bit"] for unit in units) != list(range(model.BITS)):
            raise ModelError(f"generator {gate}: trim units are not binary weighted")
        diode[0]["gate"] = gate
        devices.append(diode[0])
        devices += [unit for unit in units if (code >> unit["bit"]) & 1]
    return devices


def fixed_devices():
    devices = []
    for name in ("xm1", "xm2", "xm3", "xm4"):
        line = load_line(name)
        devices.append({"path": f"xload.{name}", "kind": "sg13_lv_pmos", "w": size_of(line, "w"), "l": size_of(line, "l")})
    bias = subcircuits((ROOT / "spice/laiquad_bias.spice").read_text())["laiquad_bias"]["lines"]
    for words in bias:
        if words[0] in ("xk1", "xk2", "xk3", "xk4"):
            line = " ".join(words)
            devices.append({"path": f"xdut.xbias.{words[0]}", "kind": "sg13_lv_nmos", "w": size_of(line, "w"),
                            "l": size_of(line, "l"), "gate": int(words[0][-1])})
    return devices


def level_shift_resistors():
    bias = subcircuits((ROOT / "spice/laiquad_bias.spice").read_text())["laiquad_bias"]["lines"]
    names = [words[0] for words in bias if words[0].startswith(("xls", "xlh"))]
    if len(names) != 8:
        raise ModelError(f"expected eight level-shift resistors, found {len(names)}")
    return [f"xdut.xbias.{name}" for name in names]


def mismatch_steps(devices, resistors):
    """One alter and its undo a device and term, each moving the term by one sigma."""
    steps = []
    for device in devices:
        instance = f"@n.{device['path']}.n{device['kind']}"
        for term in ("delvto", "factuo", "dw", "dl"):
            sigma = model.device_sigma(device["kind"], term, device["w"], device["l"])
            parameter, nominal = {"delvto": ("delvto", 0.0), "factuo": ("factuo", 1.0),
                                  "dw": ("w", device["w"]), "dl": ("l", device["l"])}[term]
            steps.append({"name": f"{device['path']}:{term}", "term": term, "path": device["path"], "gate": device.get("gate"),
                          "apply": [f"alter {instance}[{parameter}] = {nominal + sigma:.9g}"],
                          "undo": [f"alter {instance}[{parameter}] = {nominal:.9g}"], "sigma": sigma})
    for path in resistors:
        instance = f"@n.{path}.nr1"
        for term in ("rsh", "w", "l"):
            # the kit's nominal resistor models carry the mismatch sigmas and leave sw_mman off
            others = [other for other in ("rsh", "w", "l") if other != term]
            steps.append({"name": f"{path}:{term}", "term": term, "path": path, "gate": int(path[-1]),
                          "apply": [f"alter {instance}[sw_mman] = 1", f"alter {instance}[nsmm_{term}] = 1"]
                                   + [f"alter {instance}[nsmm_{other}] = 0" for other in others],
                          "undo": [f"alter {instance}[sw_mman] = 0"] + [f"alter {instance}[nsmm_{name}] = 1" for name in ("rsh", "w", "l")]})
    return steps


def balance_cases():
    untrimmed = model.UNTRIMMED
    cases = [[untrimmed] * 4]
    for step in (-trim.BALANCE_STEP, trim.BALANCE_STEP):
        cases.append([untrimmed + step, untrimmed, untrimmed, untrimmed])
        cases.append([untrimmed, untrimmed, untrimmed + step, untrimmed])
    return cases


def generator_batches(steps):
    """Steps of the generators' chain, one of each gate a batch.

    A term of gate k's generator, sink or level shift moves vb_k alone at dc, so the four gates'
    terms can be applied in one operating point and read apart at the gates.
    """
    by_gate = {}
    for step in steps:
        if step["gate"] is not None:
            by_gate.setdefault(step["gate"], []).append(step)
    depth = max((len(group) for group in by_gate.values()), default=0)
    return [[group[index] for group in by_gate.values() if index < len(group)] for index in range(depth)]


def gate_shift(gate, change):
    """Both pairs' offset change when gate (1 to 4) alone moves by change."""
    shift = np.zeros(2)
    shift[(gate - 1) // 2] = change if gate % 2 else -change
    return shift


def mismatch(env):
    """Each pair's offset sigma from every kit mismatch term of the switches and the generators' chain."""
    devices = fixed_devices() + generator_devices(env)
    steps = mismatch_steps(devices, level_shift_resistors())
    switches = [step for step in steps if step["gate"] is None]
    batches = generator_batches(steps)
    vdd = env["vdd"]
    control = []
    for index, codes in enumerate(balance_cases()):
        control += trim.set_codes(codes, vdd) + ["op", f"print {' '.join(trim.GATES + trim.DRAINS)} > balance_{index}.txt"]
    control += trim.set_codes([model.UNTRIMMED] * 4, vdd)
    for index, step in enumerate(switches):
        control += step["apply"] + ["op", f"print {' '.join(trim.DRAINS)} > term_{index}.txt"] + step["undo"]
    for index, batch in enumerate(batches):
        control += [line for step in batch for line in step["apply"]] + ["op", f"print {' '.join(trim.GATES)} > batch_{index}.txt"]
        control += [line for step in batch for line in step["undo"]]
    simulate(env, "mismatch", driver_deck(env, [model.UNTRIMMED] * 4, control))

    rows = [read_state(env, f"balance_{index}.txt") for index in range(len(balance_cases()))]
    da = [gates[0] - gates[1] for gates, _ in rows]
    db = [gates[2] - gates[3] for gates, _ in rows]
    currents = [pair_currents(drains) for _, drains in rows]
    balance = model.PairBalance.fit(da, db, *zip(*currents))
    reference = currents[0]
    reference_gates = rows[0][0]

    found = {}
    for index, step in enumerate(switches):
        drains = pick(read_values(env["folder"] / f"term_{index}.txt"), trim.DRAINS, f"term_{index}.txt")
        found[step["name"]] = model.offset_shift(pair_currents(drains), reference, balance.matrix)
    for index, batch in enumerate(batches):
        gates = pick(read_values(env["folder"] / f"batch_{index}.txt"), trim.GATES, f"batch_{index}.txt")
        for step in batch:
            found[step["name"]] = gate_shift(step["gate"], gates[step["gate"] - 1] - reference_gates[step["gate"] - 1])
    shifts = np.array([found[step["name"]] for step in steps])
    sigma = model.offset_sigma(shifts)
    print(f"voff_sigma_a_mv = {sigma[0] * 1e3:.5g}")
    print(f"voff_sigma_b_mv = {sigma[1] * 1e3:.5g}")
    groups = {"switch": "xload.xm", "generator": "xdut.xtrim.", "sink": "xdut.xbias.xk", "shift": "xdut.xbias.xl"}
    for group, prefix in groups.items():
        part = model.offset_sigma(shifts[[step["path"].startswith(prefix) for step in steps]])
        print(f"voff_sigma_{group}_a_mv = {part[0] * 1e3:.5g}")
        print(f"voff_sigma_{group}_b_mv = {part[1] * 1e3:.5g}")
    for term in sorted({step["term"] for step in steps}):
        part = model.offset_sigma(shifts[[step["term"] == term for step in steps]])
        print(f"voff_sigma_{term}_mv = {np.max(part) * 1e3:.5g}")
    return sigma, {step["name"]: (step, shift) for step, shift in zip(steps, shifts)}


def read_state(env, name):
    values = read_values(env["folder"] / name)
    return pick(values, trim.GATES, name), pick(values, trim.DRAINS, name)


def pair_currents(drains):
    return np.array(trim.pair_currents(drains))




# supply coupling and lo noise at rest

DRIVES = ["v(xdut.xdrive.drvp)", "v(xdut.xdrive.drvn)"]
INPUTS = ["v(xdut.xdrive.inp)", "v(xdut.xdrive.inn)"]
INJECTIONS = ["iinjp xdut.xdrive.drvp 0 dc 0 ac 0", "iinjn xdut.xdrive.drvn 0 dc 0 ac 0"]
# one source from inn into inp drives the pair differentially
INPUT_INJECTION = "iinjin xdut.xdrive.inn xdut.xdrive.inp dc 0 ac 0"
PAIR_DEVICES = ["xdut.xdrive.xmp", "xdut.xdrive.xmn"]


def ac_control(sweep, prefix):
    """The gates' and drives' response to VDD, then to a current at each drive node, over one sweep."""
    names = trim.GATES + DRIVES
    control = ["set wr_singlescale", "set wr_vecnames"]
    for source, label in (("vdd", "vdd"), ("iinjp", "p"), ("iinjn", "n")):
        control += [f"alter @{source}[acmag] = 1", f"ac {sweep}",
                    f"wrdata {prefix}_{label}.txt {' '.join(f'real({n}) imag({n})' for n in names)}",
                    f"alter @{source}[acmag] = 0", "destroy all"]
    return control


def read_ac(env, prefix):
    """Per label, frequencies and the complex responses (gates then drives) to VDD and each injection."""
    names = trim.GATES + DRIVES
    columns = [f"{part}({name})" for name in names for part in ("real", "imag")]
    result = {}
    for label in ("vdd", "p", "n"):
        table = measure.read_table(env["folder"] / f"{prefix}_{label}.txt", ["frequency"] + columns)
        values = np.array([table[f"real({name})"] + 1j * table[f"imag({name})"] for name in names])
        result[label] = (table["frequency"], values)
    return result


def passive_path(responses):
    """Per frequency, the transfer (4 x 2) from drvp and drvn to the four gates."""
    gates = np.stack([responses["p"][1][:4], responses["n"][1][:4]], axis=-1)
    drives = np.stack([responses["p"][1][4:], responses["n"][1][4:]], axis=-1)
    return np.array([model.passive_transfer(gates[:, k], drives[:, k]) for k in range(gates.shape[1])])


# the tail gate and the drive's input level, behind filters of tens of ns
SLOW = ["v(xdut.xdrive.ntf)", "v(xdut.vcm)"]
RECORDED = trim.GATES + DRIVES + ["v(xload.a)", "v(xload.b)", "v(xload.outp)", "v(xload.outn)"] + INPUTS + SLOW


STATE = {"lo_p": "lo_p", "lo_n": "lo_n", "gp": "xdut.xbuf.gp", "gn": "xdut.xbuf.gn", "mn": "xdut.xbuf.mn", "mp": "xdut.xbuf.mp",
         "tail1": "xdut.xbuf.tail1", "tail2": "xdut.xbuf.tail2",
         "outp": "xdut.outp", "outn": "xdut.outn", "inp": "xdut.xdrive.inp", "inn": "xdut.xdrive.inn",
         "drvp": "xdut.xdrive.drvp", "drvn": "xdut.xdrive.drvn", "cs": "xdut.xdrive.cs",
         "g1": "g1", "g2": "g2", "g3": "g3", "g4": "g4",
         "f1": "xdut.xdrive.f1", "f2": "xdut.xdrive.f2", "f3": "xdut.xdrive.f3", "f4": "xdut.xdrive.f4",
         "load_a": "xload.a", "load_b": "xload.b", "load_outp": "xload.outp", "load_outn": "xload.outn"}


def step_control(steps=(("flat", 0.0), ("step", STEP))):
    """The LO at 1 GHz, without and then with a VDD step, both from the state a short preset run ends in.

    The operating point holds the LO at rest, where the AC-coupled buffer rests balanced, so its input
    and output capacitors start at their running charge and the preset run only brings the LO path
    into its cycle (bench/lo_state.spice).
    """
    control = ["set wr_singlescale", "set wr_vecnames", "op"]
    for parameter, node in STATE.items():
        control += [f"let value = v({node})", f"alterparam ic_{parameter} = $&value"]
    control += ["let value = (v(xdut.outp) + v(xdut.outn)) / 2", "alterparam ic_outp = $&value", "alterparam ic_outn = $&value"]
    control += ["destroy all", "alterparam lo_run = 1", "reset",
                f"tran 5p {PRESET:.6g} {PRESET - 2 * LO_PERIOD:.6g} 10p", "let last = length(time) - 1"]
    for parameter, node in STATE.items():
        control += [f"let value = v({node})[last]", f"alterparam ic_{parameter} = $&value"]
    control += ["destroy all"]
    stop = STEP_TIME + STEP_RECORD
    for label, step in steps:
        control += [f"alterparam step = {step:.6g}", "reset", f"tran 5p {stop:.6g} 0 10p",
                    "linearize " + " ".join(RECORDED), f"wrdata tran_{label}.txt {' '.join(RECORDED)}", "destroy all"]
    return control


def supply(env):
    """Each pair's differential gate-bias shift per 10 mV of VDD ripple against frequency, LO at 1 GHz."""
    control = ac_control(SUPPLY_SWEEP, "supply")
    control += ["alter @vdd[acmag] = 1", f"ac {SUPPLY_SWEEP}",
                f"wrdata supply_slow.txt {' '.join(f'real({n}) imag({n})' for n in SLOW)}", "alter @vdd[acmag] = 0"]
    simulate(env, "supply_ac", driver_deck(env, RIPPLE_CODES, control, INJECTIONS))
    simulate(env, "supply_step", driver_deck(env, RIPPLE_CODES, step_control(), start="bench/lo_state.spice"),
             held=True)

    responses = read_ac(env, "supply")
    frequencies = responses["vdd"][0]
    table = measure.read_table(env["folder"] / "supply_slow.txt", ["frequency"] + [f"{part}({name})" for name in SLOW for part in ("real", "imag")])
    if not np.allclose(table["frequency"], frequencies, rtol=1e-9):
        raise ModelError("the supply sweeps differ")
    slow_transfer = np.array([table[f"real({name})"] + 1j * table[f"imag({name})"] for name in SLOW])

    flat = read_transient(env, "tran_flat.txt")
    stepped = read_transient(env, "tran_step.txt")

    def step_response(name):
        centres, before = measure.period_average(flat["time"], flat[name], LO_PERIOD)
        _, after = measure.period_average(stepped["time"], stepped[name], LO_PERIOD)
        return centres, (after - before) / STEP

    # The tail current follows vdd through filters of 20 to 50 ns, which a short record cannot wait
    # out. The slow nodes' part of each drive mean is fitted against their own recorded responses and
    # taken from their ac transfer instead, with the lo at rest, as they carry no lo.
    slow = np.array([step_response(name)[1] for name in SLOW])
    drive_means = []
    for drive in DRIVES:
        centres, response = step_response(drive)
        weights, misfit = model.slow_split(centres, response, slow, STEP_TIME + TAIL_START)
        fast = model.step_transfer(centres, response - weights @ slow, STEP_TIME, frequencies)
        drive_means.append(fast + weights @ slow_transfer)
        print(f"supply_drive_misfit_{drive[-2]}_pct = {misfit * 100:.3g}")
    drive_means = np.array(drive_means)

    transfer = passive_path(responses)
    at_rest = responses["vdd"][1]
    shifts = {}
    for index, frequency in enumerate(frequencies):
        gates = model.running_supply_transfer(at_rest[:4, index], at_rest[4:, index], transfer[index], drive_means[:, index])
        label = f"{frequency / 1e6:.3g}mhz"
        for pair, (first, second) in zip("ab", PAIRS):
            shifts[label, pair] = model.pair_shift_mv(gates, first, second)
            print(f"supply_{label}_{pair}_mv = {shifts[label, pair]:.5g}")
    if ("10mhz", "a") not in shifts:
        raise ModelError(f"the supply sweep {SUPPLY_SWEEP} does not hold 10 MHz")
    print(f"supply_10mhz_mv = {max(shifts['10mhz', 'a'], shifts['10mhz', 'b']):.5g}")
    return flat


def read_transient(env, name):
    return measure.read_table(env["folder"] / name, ["time"] + RECORDED)


def running_record(env, codes=(model.UNTRIMMED,) * 4):
    """The LO at 1 GHz alone, for the mixer parameters."""
    simulate(env, "running_record", driver_deck(env, list(codes), step_control((("flat", 0.0),)), start="bench/lo_state.spice"),
             held=True)
    return read_transient(env, "tran_flat.txt")


NOISE_OUTPUTS = {"g1": "v(g1)", "g2": "v(g2)", "g3": "v(g3)", "g4": "v(g4)", "pair_a": "v(g1,g2)", "pair_b": "v(g3,g4)"}


def resistor_noise(env):
    """Thermal noise density of rhigh, rppd and rsil against 4kTR, each fed by a current."""
    kinds = {"rhigh": "w=1u l=2.6u", "rppd": "w=1u l=2.6u", "rsil": "w=1u l=26u"}
    lines, control = ["vin in 0 dc 0 ac 1"], ["op", "print v(n0) v(n1) v(n2) > resistance.txt"]
    for index, (kind, size) in enumerate(kinds.items()):
        lines += [f"i{index} 0 n{index} dc 1u", f"x{index} n{index} 0 0 {kind} {size}", f"r{index} n{index} in 1g"]
        control += [f"noise v(n{index}) vin lin 1 1e6 1e6", f"print onoise_spectrum > noise_{kind}.txt", "destroy all"]
    simulate(env, "resistor_noise", device_deck(env, lines, control))
    kelvin = env["temp"] + 273.15
    for index, kind in enumerate(kinds):
        resistance = read_values(env["folder"] / "resistance.txt")[f"v(n{index})"] / 1e-6
        density = read_values(env["folder"] / f"noise_{kind}.txt")["onoise_spectrum"]
        print(f"noise_thermal_{kind}_ratio = {density / math.sqrt(4 * BOLTZMANN * kelvin * resistance):.4g}")


def noise(env, record):
    """Gate-bias noise with the drive's pair held off, and an estimate of the drive's own noise at the gates."""
    low, high = NOISE_BAND
    sweep = f"dec {NOISE_POINTS} {low:g} {high:g}"
    control = ["set wr_singlescale", "set wr_vecnames", "alter @vdd[acmag] = 1",
               f"noise v(xdut.xdrive.drvp, xdut.xdrive.drvn) vdd {sweep}", "setplot noise1",
               "wrdata noise_drive.txt onoise_spectrum", "destroy all", "alter @vdd[acmag] = 0"]
    control += ac_control(sweep, "noise_ac")
    control += ["alter @iinjin[acmag] = 1", f"ac {sweep}",
                "let gain = mag((v(xdut.xdrive.drvp) - v(xdut.xdrive.drvn)) / (v(xdut.xdrive.inp) - v(xdut.xdrive.inn)))",
                "wrdata drive_gain.txt gain", "alter @iinjin[acmag] = 0", "destroy all"]

    # At rest the pair sits balanced and passes the noise of its input feeds on to the gates, which a
    # running stage does only at its crossings (the estimate below). Both pair devices are held off here
    # by a 1 V threshold shift, so the drives sit at vdd.
    control += [f"alter @n.{device}.nsg13_lv_nmos[delvto] = 1" for device in PAIR_DEVICES]
    control += ["op", f"print {' '.join(DRIVES)} > rail.txt", "destroy all", "alter @vdd[acmag] = 1"]
    for label, output in NOISE_OUTPUTS.items():
        control += [f"noise {output} vdd {sweep}", "setplot noise1", f"wrdata noise_{label}.txt onoise_spectrum", "destroy all"]
    simulate(env, "noise", driver_deck(env, [model.UNTRIMMED] * 4, control, INJECTIONS + [INPUT_INJECTION]))

    rail = pick(read_values(env["folder"] / "rail.txt"), DRIVES, "rail.txt")
    if np.min(rail) < env["vdd"] - 0.05:
        raise ModelError(f"the held drives sit at {rail} V, not at vdd")
    densities = {}
    for label in NOISE_OUTPUTS:
        table = measure.read_table(env["folder"] / f"noise_{label}.txt", ["frequency", "onoise_spectrum"])
        frequencies, densities[label] = table["frequency"], table["onoise_spectrum"]
        band = model.band_rms(frequencies, densities[label], low, high)
        spot = np.interp(math.log(NOISE_SPOT), np.log(frequencies), densities[label])
        unit, scale = ("uv", 1e6) if label.startswith("pair") else ("nv", 1e9)
        print(f"noise_{label}_{unit} = {band * scale:.5g}")
        print(f"noise_{label}_1mhz_nv_rthz = {spot * 1e9:.5g}")
    gates = [model.band_rms(frequencies, densities[f"g{k}"], low, high) for k in range(1, 5)]
    print(f"noise_gate_nv = {max(gates) * 1e9:.5g}")

    # drive estimate: the stage's differential output noise at rest, where it sits on its crossing,
    # referred to its input by its gain and turned into crossing shifts by the running input's slope
    responses = read_ac(env, "noise_ac")
    transfer = interpolate_complex(frequencies, responses["p"][0], passive_path(responses))
    output = measure.read_table(env["folder"] / "noise_drive.txt", ["frequency", "onoise_spectrum"])
    if not np.allclose(output["frequency"], frequencies, rtol=1e-9):
        raise ModelError("the noise sweeps differ")
    # ac spreads its points to end on the stop frequency and noise does not, so they differ by up to 0.3 %
    table = measure.read_table(env["folder"] / "drive_gain.txt", ["frequency", "gain"])
    if len(table["frequency"]) != len(frequencies) or not np.allclose(table["frequency"], frequencies, rtol=1e-2):
        raise ModelError("the drive's gain and noise sweeps differ")
    if not np.all(table["gain"] > 0):
        raise ModelError("the drive stage shows no gain")
    gain = np.interp(np.log(frequencies), np.log(table["frequency"]), table["gain"])
    input_noise = output["onoise_spectrum"] / gain
    slope = crossing_slope(record)
    swing = drive_swing(record)
    print(f"drive_input_noise_1mhz_nv_rthz = {np.interp(math.log(NOISE_SPOT), np.log(frequencies), input_noise) * 1e9:.5g}")
    print(f"drive_input_slope_v_per_ns = {slope * 1e-9:.4g}")
    print(f"drive_swing_v = {swing:.4g}")

    # an input offset moves drvp's mean one way and drvn's the other
    paths = {f"g{k + 1}": transfer[:, k, 0] - transfer[:, k, 1] for k in range(4)}
    paths["pair_a"] = paths["g1"] - paths["g2"]
    paths["pair_b"] = paths["g3"] - paths["g4"]
    estimate = {label: model.drive_noise_density(input_noise, slope, LO_PERIOD, swing, path) for label, path in paths.items()}
    gate_band = max(model.band_rms(frequencies, estimate[f"g{k}"], low, high) for k in range(1, 5))
    print(f"noise_drive_estimate_nv = {gate_band * 1e9:.5g}")
    for pair in "ab":
        print(f"noise_drive_estimate_pair_{pair}_uv = {model.band_rms(frequencies, estimate[f'pair_{pair}'], low, high) * 1e6:.5g}")
        spot = np.interp(math.log(NOISE_SPOT), np.log(frequencies), estimate[f"pair_{pair}"])
        print(f"noise_drive_estimate_pair_{pair}_1mhz_nv_rthz = {spot * 1e9:.5g}")


def interpolate_complex(frequencies, grid, values):
    """Values given on one sweep, at the frequencies of another, linear in log frequency."""
    if np.min(frequencies) < np.min(grid) * 0.99 or np.max(frequencies) > np.max(grid) * 1.01:
        raise ModelError("the sweeps do not cover each other")
    flat = values.reshape(len(grid), -1)
    x, xp = np.log(frequencies), np.log(grid)
    result = [np.interp(x, xp, column.real) + 1j * np.interp(x, xp, column.imag) for column in flat.T]
    return np.array(result).T.reshape((len(frequencies),) + values.shape[1:])


def last_periods(record, periods=3):
    time = np.asarray(record["time"], dtype=float)
    keep = time >= time[-1] - periods * LO_PERIOD
    if time[-1] - time[0] < periods * LO_PERIOD or np.count_nonzero(keep) < 20 * periods:
        raise ModelError("the running record is too short or too coarse for its last periods")
    return keep


def crossing_slope(record):
    """Mean slope of the drive's differential input at its zero crossings over the last LO periods (V/s)."""
    keep = last_periods(record)
    time = np.asarray(record["time"], dtype=float)[keep]
    difference = np.asarray(record[INPUTS[0]], dtype=float)[keep] - np.asarray(record[INPUTS[1]], dtype=float)[keep]
    crossings = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    if len(crossings) < 4:
        raise ModelError(f"the drive's input crosses zero {len(crossings)} times in its last periods")
    slopes = np.abs(difference[crossings + 1] - difference[crossings]) / (time[crossings + 1] - time[crossings])
    return float(np.mean(slopes))


def drive_swing(record):
    """Peak-to-peak of each drive node over the last LO periods, the mean of both (V)."""
    keep = last_periods(record)
    return float(np.mean([np.ptp(np.asarray(record[drive], dtype=float)[keep]) for drive in DRIVES]))


# iip2 parameters from block runs

def balanced_waveforms(table):
    """One LO period of a switch gate in the LO+ phase and of a pair's common source, averaged over the
    four gates and both pairs so that the model's pairs are balanced."""
    time = table["time"]
    period = LO_PERIOD
    count = 512
    start = time[-1] - 3 * period
    grid = start + period * np.arange(count) / count
    half = period / 2

    def at(name, shift=0.0):
        return np.interp(grid + shift, time, table[name])

    gate = (at("v(g1)") + at("v(g4)") + at("v(g2)", half) + at("v(g3)", half)) / 4
    node = (at("v(xload.a)") + at("v(xload.b)") + at("v(xload.a)", half) + at("v(xload.b)", half)) / 4
    drain = float(np.mean(at("v(xload.outp)") + at("v(xload.outn)")) / 2)
    return gate, node, drain


def switch_table(env, gate, node, drain):
    line = load_line("xm1").split()
    sizes = " ".join(word for word in line if "=" in word)
    source_range = (math.floor((node.min() - 0.05) * 100) / 100, math.ceil((node.max() + 0.05) * 100) / 100)
    gate_range = (math.floor((gate.min() - 0.05) * 50) / 50, math.ceil((gate.max() + 0.05) * 50) / 50)
    lines = ["vbulk bulk 0 {vdd}", "vs s 0 0.8", "vg g 0 0.3", f"vd d 0 {drain:.6g}",
             f"xsw d g s bulk sg13_lv_pmos {sizes}"]
    control = ["set wr_singlescale", "set wr_vecnames",
               f"dc vs {source_range[0]:g} {source_range[1]:g} 0.005 vg {gate_range[0]:g} {gate_range[1]:g} 0.02",
               "let current = -i(vs)", "wrdata switch.txt current"]
    simulate(env, "switch", device_deck(env, lines, control))
    sources = np.round(np.arange(source_range[0], source_range[1] + 0.0025, 0.005), 6)
    gates = np.round(np.arange(gate_range[0], gate_range[1] + 0.01, 0.02), 6)
    table = measure.read_table(env["folder"] / "switch.txt", ["v-sweep", "current"])
    if len(table["current"]) != len(sources) * len(gates):
        raise ModelError(f"switch.txt holds {len(table['current'])} points, not {len(sources) * len(gates)}")
    if not np.allclose(table["v-sweep"].reshape(len(gates), len(sources)), sources, atol=1e-6):
        raise ModelError("switch.txt does not hold the source sweep in order")
    return model.SwitchTable(gates, sources, table["current"].reshape(len(gates), len(sources)))


def transconductor_terms(env, gate_bias, node):
    """The transconductor's drain current coefficients by central differences on a 3 x 3 grid of gate and drain.

    Returns g1 = dI/dVg, g2 = (1/2) d2I/dVg2, the relative change of g1 per volt of drain and the
    change of g2 per volt of drain.
    """
    step = 0.01
    lines = [f"vdrain d 0 {node:.6g}", f"vg g 0 {gate_bias:.6g}",
             load_line("xgma").replace("xgma a vgm sa 0", "xgm d g sa 0"), load_line("xdega")]
    control = []
    for row in range(3):
        for column in range(3):
            control += [f"alter vg dc = {gate_bias + (row - 1) * step:.6g}", f"alter vdrain dc = {node + (column - 1) * step:.6g}",
                        "op", f"print -i(vdrain) > grid_{row}{column}.txt"]
    simulate(env, "transconductor", device_deck(env, lines, control))
    current = np.array([[next(iter(read_values(env["folder"] / f"grid_{row}{column}.txt").values())) for column in range(3)]
                        for row in range(3)])
    g1 = (current[2] - current[0]) / (2 * step)
    g2 = (current[2] - 2 * current[1] + current[0]) / (2 * step**2)
    return g1[1], g2[1], (g1[2] - g1[0]) / (2 * step * g1[1]), (g2[2] - g2[0]) / (2 * step)


def rf_block(env, gate, node):
    """Transconductor current and gate voltage per volt of source at the tones, the node's capacitance
    with one switch on and one off and the drains at ac ground, and the IF load, from the load with its
    rf input alone."""
    on, off = gate.min(), gate.max()
    lines = [f".include {ROOT / 'bench/mixer_load_rf.spice'}", "vddm vddm 0 {vdd}",
             f"vg1 g1 0 {on:.6g}", f"vg2 g2 0 {off:.6g}", f"vg3 g3 0 {off:.6g}", f"vg4 g4 0 {on:.6g}",
             "vrfp rfsp 0 dc 0 ac 0.5", "vrfn rfsn 0 dc 0 ac -0.5",
             f"rsp rfsp rf_p {model.SOURCE_RESISTANCE / 2:g}", f"rsn rfsn rf_n {model.SOURCE_RESISTANCE / 2:g}",
             "xload g1 g2 g3 g4 vddm mixer_load",
             "inode xload.a 0 dc 0 ac 0", "iload xload.outp 0 dc 0 ac 0",
             "cgroundp xload.outp 0 1e-18", "cgroundn xload.outn 0 1e-18"]
    control = ["op", "print v(xload.vgm) > bias.txt"]
    for index, tone in enumerate(model.TONES):
        control += [f"ac lin 1 {tone:.8g} {tone:.8g}", f"print i(v.xload.vta) v(xload.ina) > tone_{index}.txt", "destroy all"]
    # The drains go to ac ground for the node alone. Through the on switch the IF capacitor would
    # otherwise read as some 170 fF more at node A, which the model's grounded drains do not have.
    control += ["alter @vrfp[acmag] = 0", "alter @vrfn[acmag] = 0", "alter @inode[acmag] = 1",
                "alter cgroundp = 1", "alter cgroundn = 1",
                f"ac lin 1 {model.LO_FREQUENCY:g} {model.LO_FREQUENCY:g}", "print v(xload.a) > node.txt", "destroy all",
                "alter cgroundp = 1e-18", "alter cgroundn = 1e-18",
                "alter @inode[acmag] = 0", "alter @iload[acmag] = 1"]
    for index, frequency in enumerate((model.TONES[1] - model.TONES[0], model.TONES[0] - model.LO_FREQUENCY)):
        control += [f"ac lin 1 {frequency:.8g} {frequency:.8g}", f"print v(xload.outp) > load_{index}.txt", "destroy all"]
    simulate(env, "rf", device_deck(env, lines, control))
    folder = env["folder"]
    tone_values = [read_complex(folder / f"tone_{index}.txt") for index in range(2)]
    transconductance = np.array([values["i(v.xload.vta)"] for values in tone_values])
    gate_transfer = np.array([values["v(xload.ina)"] for values in tone_values])
    # a current source from a node to ground draws its current out of that node
    admittance = -1 / read_complex(folder / "node.txt")["v(xload.a)"]
    capacitance = admittance.imag / (2 * math.pi * model.LO_FREQUENCY)
    load = -np.array([read_complex(folder / f"load_{index}.txt")["v(xload.outp)"] for index in range(2)])
    bias = read_values(folder / "bias.txt")["v(xload.vgm)"]
    return transconductance, gate_transfer, capacitance, load, bias


def load_alone(gates):
    """Deck lines of the mixer load alone, its rf input at rest on the source resistance, with the given gate sources."""
    return [f".include {ROOT / 'bench/mixer_load_rf.spice'}", "vddm vddm 0 {vdd}", *gates,
            f"rsp rf_p 0 {model.SOURCE_RESISTANCE / 2:g}", f"rsn rf_n 0 {model.SOURCE_RESISTANCE / 2:g}",
            "xload g1 g2 g3 g4 vddm mixer_load"]


def periodic_source(name, node, samples, harmonics=40):
    """A B source that repeats one LO period of evenly spaced samples from t = 0, as their Fourier series."""
    coefficients = model.harmonics_of(samples, harmonics)[harmonics:]
    omega = 2 * math.pi * model.LO_FREQUENCY
    terms = [f"{coefficients[0].real:.9g}"]
    terms += [f"{2 * abs(c):.9g}*cos({n * omega:.12g}*time{np.angle(c):+.9g})" for n, c in enumerate(coefficients[1:], start=1)]
    return f"{name} {node} 0 v = " + " + ".join(terms)


def node_response(env, gate, step=3e-3, periods=10):
    """Change of nodes A and B over one LO period per volt of offset on g1.

    Two short runs of the load alone, its gates ideal in the balanced waveform and g1 moved by
    plus and minus step, its rf input at rest. The load settles within a few periods, and the
    last three are averaged.
    """
    count = len(gate)
    minus = np.roll(gate, count // 2)
    sample = LO_PERIOD / count
    grid = (periods - 3) * LO_PERIOD + sample * np.arange(3 * count)
    names = ["v(xload.a)", "v(xload.b)"]
    nodes = []
    for label, offset in (("up", step), ("down", -step)):
        lines = load_alone([periodic_source("bg1", "g1", gate + offset), periodic_source("bg2", "g2", minus),
                            periodic_source("bg3", "g3", minus), periodic_source("bg4", "g4", gate)])
        # the response is a difference of two runs, so reltol is tightened as in the two-tone run
        control = ["option reltol=3e-5", f"tran {sample:.6g} {periods * LO_PERIOD:.6g} 0 {sample:.6g}",
                   "set wr_singlescale", "set wr_vecnames", f"wrdata nodes_{label}.txt {' '.join(names)}"]
        simulate(env, f"nodes_{label}", device_deck(env, lines, control))
        record = measure.read_table(env["folder"] / f"nodes_{label}.txt", ["time"] + names)
        nodes.append([np.interp(grid, record["time"], record[name]).reshape(3, count).mean(axis=0) for name in names])
    return (np.array(nodes[0]) - np.array(nodes[1])) / (2 * step)


def mixer_parameters(env, table):
    gate, node, drain = balanced_waveforms(table)
    switch = switch_table(env, gate, node, drain)
    transconductance, gate_transfer, capacitance, load, bias = rf_block(env, gate, node)
    g1, g2, gm_slope, g2_slope = transconductor_terms(env, bias, float(np.mean(node)))
    response = node_response(env, gate)
    crossing = np.gradient(gate - np.roll(gate, len(gate) // 2), LO_PERIOD / len(gate))
    print(f"lo_slope_v_per_ns = {np.max(np.abs(crossing)) * 1e-9:.4g}")
    print(f"switch_gm_ms = {np.max(switch.at(switch.conductance, node, gate)) * 1e3:.4g}")
    print(f"source_cap_ff = {capacitance * 1e15:.4g}")
    print(f"transconductor_g1_ms = {g1 * 1e3:.4g}")
    print(f"transconductor_g2_ma_per_v2 = {g2 * 1e3:.4g}")
    print(f"transconductor_gm_slope_per_v = {gm_slope:.4g}")
    print(f"transconductor_g2_slope_ma_per_v3 = {g2_slope * 1e3:.4g}")
    print(f"transconductor_rf_ms = {abs(transconductance[0]) * 1e3:.4g}")
    print(f"load_ohm = {abs(load[1]):.4g}")
    print(f"node_follow = {np.max(response[0]):.4g}")
    print(f"node_cross = {np.max(np.abs(response[1])):.4g}")
    return model.MixerParameters(gate, node, switch, capacitance, transconductance, gate_transfer, g2, load,
                                 response, gm_slope, g2_slope)


# iip2 of one sample from its own draw

def load_mismatch(env, draw, parameters):
    """The difference of the two IF loads' impedances at the IM2 (ohm, out+ less out-) with a sample's draw on the load.

    The gates sit at the bottom of their swing, so every switch is on and each load sees its own
    switches' drains as in operation.
    """
    on = float(parameters.gate.min())
    lines = load_alone([f"vg{gate} g{gate} 0 {on:.6g}" for gate in range(1, 5)])
    lines += ["ip xload.outp 0 dc 0 ac 1", "in xload.outn 0 dc 0 ac 0"]
    frequency = model.TONES[1] - model.TONES[0]
    control = [*draws.load_prelude(draw), "op", *draws.readback("load_mismatch_draw"),
               f"ac lin 1 {frequency:.8g} {frequency:.8g}", "print v(xload.outp) > load_p.txt", "destroy all",
               "alter @ip[acmag] = 0", "alter @in[acmag] = 1",
               f"ac lin 1 {frequency:.8g} {frequency:.8g}", "print v(xload.outn) > load_n.txt", "destroy all"]
    simulate(env, "load_mismatch", device_deck(env, lines, control))
    draws.same_load_draw(draw, "load_mismatch", env["folder"] / "load_mismatch_draw.txt")
    # a current source from a node to ground draws its current out of that node
    plus = -read_complex(env["folder"] / "load_p.txt")["v(xload.outp)"]
    minus = -read_complex(env["folder"] / "load_n.txt")["v(xload.outn)"]
    print(f"load_mismatch_ohm = {(plus - minus).real:.4g}")
    print(f"load_mismatch_percent = {((plus - minus) / ((plus + minus) / 2)).real * 100:.4g}")
    return plus - minus


def iip2(env, parameters):
    """IIP2 of mismatch sample 1 at this corner, untrimmed and on both trims, from the sample's own draw.

    The trim bench finds the offsets in operation on transistors, and the model adds the IM2 of the
    sample's IF load mismatch to the IM2 those offsets leave.
    """
    sampled = dict(env, folder=env["folder"] / "sample")
    sampled["folder"].mkdir(exist_ok=True)
    header = sampled["folder"] / "sample_header.spice"
    header.write_text(draws.mismatch_header(open(env["header"]).read(), IIP2_SAMPLE))
    sampled["header"] = str(header)
    draw = draws.load_draw(env, header)
    own = copy.copy(parameters)
    own.load_mismatch = load_mismatch(env, draw, parameters)

    start = time.monotonic()
    result = trim.trim_sample(sampled)
    target = model.im2_target(own)
    im2_trim = trim.retrim(sampled, result, target, name="im2")
    with open(env["folder"] / "run_times.txt", "a") as times:
        times.write(f"trim_sample {time.monotonic() - start:.1f} s\n")

    states = {"before": result["before"], "after": result["after"], "after_im2": im2_trim["after"]}
    for gate, (code, code_im2) in enumerate(zip(result["codes"], im2_trim["codes"]), start=1):
        print(f"trim_code{gate} = {code}")
        print(f"im2_trim_code{gate} = {code_im2}")
    for pair, label in enumerate("ab"):
        print(f"im2_target_{label}_mv = {target[pair] * 1e3:.5g}")
        for state, offsets in states.items():
            print(f"voff_running_{state}_{label}_mv = {offsets[pair] * 1e3:.5g}")
    levels = {}
    for state, offsets in states.items():
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (2,) or not np.all(np.isfinite(offsets)):
            raise ModelError(f"the trim's offsets in operation {state} are not two finite values")
        for mechanism, level in model.mechanism_iip2_dbm(*offsets, own).items():
            print(f"iip2_{state}_{mechanism}_dbm = {level:.4g}")
        levels[state] = model.sample_iip2_dbm(*offsets, own)
        print(f"iip2_{state}_dbm = {levels[state]:.4g}")
    fundamental, parts = model.sample_terms(0.0, 0.0, own)
    print(f"iip2_load_dbm = {model.intercept_dbm(fundamental, parts['load']):.4g}")
    print(f"iip2_offset_trim_gain_db = {levels['after'] - levels['before']:.4g}")
    print(f"iip2_gain_db = {levels['after_im2'] - levels['before']:.4g}")


def main():
    env = trim.environment()
    law_check(env)
    mismatch(env)
    flat = supply(env)
    resistor_noise(env)
    noise(env, flat)
    parameters = mixer_parameters(env, flat)
    iip2(env, parameters)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, trim.TrimError, measure.MeasureError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
