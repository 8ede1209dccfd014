import importlib.util
from collections import defaultdict
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "trim_array", Path(__file__).resolve().parents[1] / "layout" / "trim_array.py")
trim_array = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_array)


def fingers():
    """Each active finger as (row, index, device), where device is (generator, 'd' or bit)."""
    found = []
    for row in range(trim_array.ACTIVE_ROWS):
        contacts, gates = trim_array.row_nets(row)
        for index, gate in enumerate(gates):
            ends = {contacts[index], contacts[index + 1]}
            if ends == {gate}:
                continue
            drain = (ends - {"vdd"}).pop()
            assert ends == {drain, "vdd"}, (row, index)
            gen = int(drain[2:])
            if gate == drain:
                found.append((row, index, (gen, "d")))
            else:
                assert gate.startswith(f"t{gen}_"), (row, index, gate)
                found.append((row, index, (gen, int(gate.split("_")[1]))))
    return found


def test_every_generator_has_the_schematic_unit_count():
    count = defaultdict(int)
    for _, _, device in fingers():
        count[device] += 1
    for gen in range(1, 5):
        assert count[(gen, "d")] == 250
        for bit in range(7):
            assert count[(gen, bit)] == 2 ** bit


def test_dummies_are_shorted_and_line_the_row_ends():
    for row in [None] + list(range(trim_array.ACTIVE_ROWS)):
        contacts, gates = trim_array.row_nets(row)
        for index in (0, trim_array.FINGERS - 1):
            assert contacts[index] == gates[index] == contacts[index + 1]


@pytest.mark.parametrize("device", ["d", 6, 5, 4, 3, 2, 1])
def test_devices_share_the_array_centre(device):
    centre = ((trim_array.ACTIVE_ROWS - 1) / 2, (trim_array.FINGERS - 1) / 2)
    for gen in range(1, 5):
        places = [(row, index) for row, index, found in fingers() if found == (gen, device)]
        mean = tuple(sum(axis) / len(places) for axis in zip(*places))
        assert mean == pytest.approx(centre)


def test_generators_are_interleaved_in_every_row():
    for row in range(trim_array.ACTIVE_ROWS):
        gens = [gen for gen, _, _ in trim_array.pairs(row)]
        assert sorted(gens) == sorted([1, 2, 3, 4] * 4)
