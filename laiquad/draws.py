"""Mismatch draws of one sample: the header that draws it, and its terms on the mixer load read back and set."""

from laiquad import measure, trim

# the kit's corner sections that have a mismatch variant of the same name
MISMATCH_SECTIONS = {f"mos_{corner}": f"mos_{corner}_mismatch" for corner in ("tt", "ss", "ff", "sf", "fs")}
MISMATCH_SECTIONS.update({f"{kind}_{corner}": f"{kind}_{corner}_mismatch" for kind in ("res", "cap", "hbt") for corner in ("typ", "bcs", "wcs")})

# the mixer load's devices outside the quad, with the terms a mismatch sample draws on each
LOAD_MOS = {"xsr": "pmos", "xgmr": "nmos", "xsa": "pmos", "xsb": "pmos", "xgma": "nmos", "xgmb": "nmos"}
LOAD_RESISTORS = ["xdegr", "xdega", "xdegb", "xrlp", "xrln"]
LOAD_CAPACITORS = ["xcifp", "xcifn"]
QUAD = ["xm1", "xm2", "xm3", "xm4"]


def mismatch_header(text, seed):
    """A corner's header with the kit's mismatch sections and the seed of one sample, as signoff draws sample n with seed n."""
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
        raise measure.MeasureError("the header names too few of the kit's corner sections")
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


def quad_terms():
    """ngspice's name of each term that a mismatch sample draws on the switching quad."""
    return {f"{device}_{term}": f"@n.xload.{device}.nsg13_lv_pmos[{term}]" for device in QUAD for term in trim.DRAW_TERMS}


def readback(name, terms=None):
    """Control lines that write the load's drawn terms to name.txt, as the trim bench writes the quad's."""
    terms = load_terms() if terms is None else terms
    return [f"let {label} = {term}" for label, term in terms.items()] + [f"print {' '.join(terms)} > {name}.txt"]


def load_draw(env, header, terms=None):
    """The terms that a sample's draw puts on the load, read from one operating point of the whole circuit."""
    sampled = dict(env, header=str(header), folder=env["folder"] / "load_draw")
    sampled["folder"].mkdir(exist_ok=True)
    trim.run(sampled, "load_draw", readback("load_terms", terms), record=[])
    return trim.read_values(sampled["folder"] / "load_terms.txt")


def load_prelude(draw):
    """Alters that put a sample's draw on the load of a run with nominal devices.

    The corner resistor models leave their mismatch switch off, so each resistor's switch goes on first.
    """
    lines = [f"alter @n.xload.{device}.nr1[sw_mman] = 1" for device in LOAD_RESISTORS]
    lines += [f"alter {term} = {draw[label]:.12g}" for label, term in load_terms().items()]
    return lines


def quad_prelude(draw):
    """Alters that put a sample's draw on the switching quad of a run with nominal devices."""
    return [f"alter {term} = {draw[label]:.12g}" for label, term in quad_terms().items()]


def same_load_draw(wanted, name, path):
    read = trim.read_values(path)
    for label, value in wanted.items():
        if label not in read or abs(read[label] - value) > 1e-9 * abs(value) + 1e-18:
            raise measure.MeasureError(f"{name}: the load's {label} reads {read.get(label)}, not {value}")
