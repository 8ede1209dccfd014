"""Readers for the folders that `signoff sim` and `signoff run` leave behind."""

import csv
import math
import re
import tomllib
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# a name may hold a decimal point, as in supply_3.16mhz_a_mv
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
WHERE = re.compile(r"^(\w+)(?: sample (\d+))?$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
# the labels the model bench prints for its supply sweep, two points a decade (the ".3g" of each)
SUPPLY_FREQUENCIES_MHZ = ("1", "3.16", "10", "31.6", "100")


class RunError(ValueError):
    pass


def read_values(path):
    """Rows of spec/values.csv, each with its corner and sample split out of 'where'."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: file not found")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    if len(lines) < 2:
        raise RunError(f"{path}: no values")

    values = []
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(cells)} cells, header has {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = cells
        corner, sample = split_where(where, f"{path}:{number}")
        values.append({
            "row": row,
            "corner": corner,
            "sample": sample,
            "value": number_of(value, f"{path}:{number}"),
            "unit": unit,
            "netlist": netlist,
        })
    return values


def split_where(where, place="where"):
    match = WHERE.match(where.strip())
    if not match:
        raise RunError(f"{place}: cannot read the corner of '{where}'")
    sample = int(match.group(2)) if match.group(2) else None
    return match.group(1), sample


def number_of(text, place):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{place}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise RunError(f"{place}: '{text}' is not finite")
    return value


def read_figures(path):
    """The 'name = number' lines a post script or a command bench printed, in order."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: file not found")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise RunError(f"{path}:{number}: cannot read '{line.strip()}'")
        name = match.group(1)
        if name in figures:
            raise RunError(f"{path}:{number}: {name} printed twice")
        figures[name] = number_of(match.group(2), f"{path}:{number}")
    if not figures:
        raise RunError(f"{path}: no figures")
    return figures


def sample_folders(bench_folder, corner):
    """Folders of a bench's mismatch samples at one corner, by sample number."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise RunError(f"{bench_folder}: folder not found")
    folders = {}
    for folder in bench_folder.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if match and match.group(1) == corner and folder.is_dir():
            folders[int(match.group(2))] = folder
    if not folders:
        raise RunError(f"{bench_folder}: no samples at {corner}")
    return dict(sorted(folders.items()))


def supply_points(figures):
    """Model points that the run printed, as (frequency in MHz, pair, mV); names not printed are left out."""
    points = []
    for frequency in SUPPLY_FREQUENCIES_MHZ:
        for pair in ("a", "b"):
            name = f"supply_{frequency}mhz_{pair}_mv"
            if name in figures:
                points.append((float(frequency), pair, figures[name]))
    return points


def load_config(path):
    """A configuration with its included files: name, corners and rows."""
    path = Path(path)
    data = _read_toml(path)
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        data = _merge(data, _read_toml(Path(name)))
    rows = data.get("spec", [])
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise RunError(f"{path}: a row name appears twice")
    return {
        "name": data.get("name", path.stem),
        "path": path,
        "corners": [corner["name"] for corner in data.get("corner", [])],
        "rows": rows,
    }


def read_pending(path):
    """Keys of signoff/pending with their reasons; comment lines and blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: file not found")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def _read_toml(path):
    if not path.is_file():
        raise RunError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def _merge(data, included):
    merged = dict(data)
    for key, value in included.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = value + merged[key]
        elif key not in merged:
            merged[key] = value
    return merged
